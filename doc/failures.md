# Design failures

Each entry is a failure met while building snocycle, with its cause and its fix.

## OTA gain 58 dB in the first cut
The NMOS cascode bias diode (1u/1u) set vbnc to 1.02 V, so the sinks sat at 0.15 V in triode.
The diode was lengthened to 1u/3u, which puts about 0.46 V across the sinks.

## OTA gain 66 dB at ss_hot with 1 V differential output
The PMOS cascode had 0.36 V across it at 2.15 V output with a 3.0 V supply.
The cascodes were widened from 80u to 120u, and the vbpc diode was resized to leave about 0.4 V across the folding sources.

## Loop bench operating point with a floating capacitor
In the P2 and P3 configurations a capacitor with neither plate switched made the operating point fail (gmin and source stepping).
ngspice then fell back to a transient estimate that stopped far from DC because of the 1 GH bench inductors, and the output common mode read 2.4 to 3.1 V.
The loop bench keeps one plate of the floating capacitor switched (ch b to vcm in P2, c2 b to sum in P3).
The other plate still floats, so only its bottom plate reaches out or sum, and the P3 feedback factor moves by about 2%.

## Transmission gate on-resistance at ss_cold
A 4u/8u gate measured 550 to 1280 Ω from 1.15 to 2.15 V at ss_cold (3.0 V, -40 C), against 400 Ω.
The gate was widened to 10u/30u (380 Ω worst), with the PMOS three times the NMOS because the hv PMOS has a third of the mobility.

## Comparator bench voided after a reset
The second run of the bench used a measure taken in the first run, whose vectors are gone after `reset`, so the measure failed and voided the run.
Crossings are now found with vector expressions, which give a large figure instead of a missing one when a transition is absent.

## Phase bench ran for more than 12 minutes
`tran 10p` capped the time step at 10 ps.
The bench now lets the step grow to 0.5 ns and interpolates to 10 ps for its measurements.

## Strobe fired at the start of P4
The strobe was first a NOR of the clock and the strobe request on the slow node of the clock level shifter.
The request arrived before that node rose, so a short strobe fired at the start of P4.
The strobe is now a NAND of the slow strobe-request node and the fast clock-low node, which removes the race.

## Phase generator delay of 6.3 ns at tt
With 1u/2u drivers and 90u of rhigh in the turn-on path, the clock edge to switch gate delay was 6.3 ns at tt against 6 ns at ss_cold.
Wider drivers and a 42u pull-up resistor brought it to 3.9 ns at tt and 4.9 ns at ss_cold.

## Early lead of 0.22 ns at ss_hot
The early groups led the normal ones by 0.53 ns at tt and 0.63 ns at ff_cold, where the budget is stated, but by only 0.22 ns at ss_hot, because the rhigh delay shrinks at 95 C while the drivers slow down.
A narrower pull-down alone was no cure, because the pull-down current with a DVDD gate varies five times over the corners (23 µA/µm at ss_hot with 1.08 V, 114 µA/µm at ff_cold with 1.32 V), so a lead sized for ff_cold grew to about 2 ns at ss.
The early lead now comes from an rppd in the normal groups' pull-down (31 kΩ then, 24 kΩ since the non-overlap fix below), which moves far less with corner and temperature than rhigh. The phase bench gave 0.61 to 0.68 ns at the four corners and at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V.

## Switch gates driven straight from the level shifter
A first cut of the smaller phase generator drove the switch gates from the level-shifter node, with the turn-on delay in a pull-up resistor or a long pull-up PMOS.
The gates then rose as an RC tail, at half swing in 2 to 4 ns but at 90 % only after 5 to 13 ns. A cross-coupled shifter cannot make a node that rises fast and falls late, because its pull-down must beat its own pull-up.
Each group keeps two inverters after its shifter, and the phase bench also prints the delay to 90 % swing (`delay_full_ns`).

## Early-lead resistor against an unlimited pull-up
With the early-lead resistor in series with the pull-down and a 1.5u PMOS pull-up, the pull-up current across the resistor stalled the node, and a normal turn-off took 4.6 ns at ss_cold.
Every pull-up now has its own resistor, which limits the current that the pull-down must overcome.

## Strobe ends after the clock edge
The clk-gated NMOS of the strobe conducts only near the top of the 1 ns clock edge at -40 C, so the strobe ends 0.3 to 0.57 ns after the clock crosses half supply at the end of P4 (`strobe_late_ns`).
The comparators hold their decision in the SR latch and the logic registers it at that edge, so the overlap does no harm, and it is left as it is.

## Whole-converter operating point
In four of the eight convert runs the operating point failed ("Transient op failed, timestep too small").
At time zero the summing nodes, the capacitor plates and the CMFB capacitors of every open switch had no DC path, and gmin and source stepping did not recover.
The whole-converter decks now set `.option rshunt=1e12`. A 1 TΩ shunt on a 1 pF node has a time constant of 1 s, so it does not disturb a conversion.

## Node names in control-section expressions
The settle bench first probed `xconverter.xloop.outp`, which does not exist because the loop's outputs are the converter's own nets `xconverter.outp` and `xconverter.outn`.
ngspice reported the failed expression only as an invalid right-hand side.

## Reset test counted an unknown at time zero
rst_n started at 0, so Icarus never saw it fall and the flip-flops stayed unknown until the first clock.
The test now leaves rst_n undriven at time zero and asserts it at 0.5 ns, as at power-up.

## CPU time of one conversion
One conversion at 500 kS/s took 103.5 s at tt, against 90 s, and the convert bench 910 s a corner, against 900 s. These are ngspice's analysis times in a `signoff sim` run of convert at tt, with eight simulations on the eight cores.
The converter has about 450 PSP instances, 250 of them in the phase generator and the request buffers, and ngspice spends about 7 ms a time point.
The first run took 324 s. A 1 ns print step in place of 0.2 ns brought it to 260 s, and `reltol=1e-3` in place of 1e-4 to 128 s.
The codes and supply current at 1e-3 matched those at 1e-4 at tt only. At ss_hot the full-scale inputs gave 27 and 977 at 1e-3 against 16 and 987 at 1e-4, so convert and startup now run at the configuration's `reltol=1e-4`, and settle no longer uses KLU.
KLU took 205 s at `reltol=1e-4`, but together with `reltol=1e-3` its operating point failed, so convert does not use it.
A profile of one conversion at tt and `reltol=1e-4` (264 s of CPU) showed 24,000 accepted and 8,500 rejected time points with 4.6 iterations each, and 78 % of the time in device evaluation, most of the time points in the first few nanoseconds after each clock edge.
The phase generator then went from 184 to 146 transistors and the b-plate switches lost their PMOS, and a conversion on the schematic took 235 s at tt with two at once.
The drawn loop added more than it saved: the extraction gives every finger of the OTA a device of its own (about 140 in place of 14) and about 830 coupling capacitors, and a conversion took 340 to 440 s of CPU in the whole run at the four corners, against the 120 s aim. Merging the fingers back for simulation, or drawing multi-finger devices, is the next step.

## Analysis time is not CPU time
ngspice's "Total analysis time" is elapsed time. In the whole run, with sixteen simulations on eight cores, it read 213 to 258 s a conversion, and a small deck read 0.34 s alone and 1.09 s beside twelve busy loops while its CPU time stayed at 0.32 s.
Every bench now prints the CPU time of its own ngspice process from `ps`, with Icarus included because d_cosim runs it in the same process.
In the whole `signoff run` with that change, one conversion took 107 to 131 s of CPU and convert 945 to 1118 s a corner, over the four corners.

## Slow-corner codes from an unsettled common mode
At ss_hot the full-scale inputs converted 12 LSB short, and the codes moved with the solver setting.
The operating point fails at time zero with every switch open, so the CMFB capacitors started from whatever charge the transient estimate left, and the output common mode was still 0.2 to 0.5 V high when the first conversion sampled. With the high output near 2.6 V at AVDD 3.0 V the OTA left saturation.
The logic now presets the CMFB in C11 P1 and P2 and throughout reset, with refresh and sense on together, which ties each output to vcm and cmc to vbcm, so the sense capacitors start every conversion with their steady-state charge.
A `signoff sim` run of convert at ss_hot on the two full-scale inputs then gave 15 and 989 against ideal codes of 15 and 988.

## Summing-node capacitance
The summing node carried about 0.9 pF, mostly the four full transmission gates that reach it, and the P4 time constant was 3.66 ns at ss_hot against 3 ns.
Every switch on a b plate or on the summing node sees only the vcm level, so each became a single 10u/0.45u NMOS without its PMOS, and the output short of the idle group was removed.
The model bench's block run at ss_hot then read 0.67 pF and a P4 time constant of 2.83 ns.

## Gain reading blind to a held auxiliary gate
The ac benches held the auto-zero inputs at vcm through 1 GH, which ties them at 1 Hz, where the gain was read.
A held auxiliary gate is tied only by its 0.5 pF above about 11 Hz, and any coupling from the output onto it lowers the gain, so the ota and model benches now read the gain at 100 Hz, still far below the dominant pole.

## Output common mode 20 to 55 mV low after the auto-zero pair
The auxiliary pair takes 14 µA from each folding node, so the cascodes and sinks carry 126 µA, while the CMFB level still set the sinks for 140 µA at vbcm.
The CMFB then settled with cmc below vbcm, and the output common mode sat 21 mV low in the ota bench at tt and 51 to 86 mV low just before the C0 P4 strobe in the whole converter.
The vbcm diode was widened from 5u to 5.6u, so that a sink unit carries 126 µA at vbcm. The ota bench then read 1.645 to 1.647 V at tt, ss_hot and ff_cold, and convert at tt read 4 mV low before the C0 P4 strobe.

## Operating point of a mismatch sample
Three of eight mismatch samples of the offset bench stopped at time zero with "Transient op failed, timestep too small", after gmin and source stepping had failed, while the other five converted to the ideal codes.
The whole-converter decks now ramp both supplies from zero in the first 40 ns of reset, so the operating point is found with the supplies off. One of the failed samples then converted to its ideal code.

## Drawn OTA gain of 67.6 dB
The first drawn switched_caps coupled 1.26 fF from outp onto the held auxiliary input azp, from neighbouring legs of the two az switches, and the gain fell from 82.4 to 67.6 dB at tt.
The az switches were reordered, azp and azn run on the outermost tracks behind a vss track, 12 µm away from the c1 bottom-plate connection, and the p-side capacitor tabs are mirrored. The coupling is 0.05 fF or less and the drawn gain 81.3 dB.

## Coupling from out to the summing node in the first drawn switched_caps
The n half was not mirrored finger by finger, so a summing-node leg faced an output leg (1.17 fF), and output legs of the c1 and c2 gates faced b-plate legs (1.4 to 3.9 fF).
The n half is now mirrored finger by finger and those gates are flipped, which brought the out-to-b-plate coupling to 0.47 fF a side.

## Drawing rules met on the way
Contacts of the body-tie strips ran to the end of their Metal1 (M1.c1), so Metal1 now runs 0.1 µm past them.
The TopMetal1 tab of a capacitor's top plate stopped at the TopVia1 centre and overhung the Vmim edge (TV1.d, TM1.a), so the tab now runs 1 µm past the via and ends flush with the Vmim.
The 30 µm PMOS switch fingers lay more than 20 µm from their n-well tie (LU.a), so PMOS rows get a second tie above the gates.

## Magic timestamp message
`make layout` printed "writing out-of-date timestamp" for a generator cell that two drawn cells share in about one run in four, because each cell rewrote every generator cell. The script now writes all cells once, after the last.

## Loop bench operating point at the slow, cold, high-supply crossing
At slow process, -40 C and AVDD 3.6 V the P2 operating point of the loop bench failed (gmin and source stepping, then the transient estimate), with the ch bottom plate floating.
The bench now sets `.option rshunt=1e12`, as the ota bench does, and gave 76.3° and 88.0° of differential and common-mode margin there.

## Gain error of 0.3 % from neighbouring capacitor plates
On the first drawn switched_caps the whole converter at tt read 17, 195, 379, 532, 650, 986, 99 and 792 against 15, 194, 378, 532, 650, 988, 97 and 793, a gain error of about 0.3 %, which the schematic did not show.
The extraction had 3.2 fF from c1's a plate to ch's b plate and 3.3 fF from c2's a plate to c1's b plate, from switch legs 1 µm apart and metal4 spines 3.4 µm apart over about 97 µm. When ch is flipped in C0 P4, c1's a plate sits at the output and ch's b plate on the summing node, so the coupling acts as a fixed capacitor from out to sum, and V0 = Vin·C/(C + 3.2 fF).
The b-plate and summing-node switches now sit at the outer end of their row, the capacitors are 8 µm apart, and the a-plate spines are kept away from the b-plate ones. Every such coupling is now under 0.1 fF, and a `signoff sim` run of convert at tt gave the ideal code on all eight inputs.

## Whole run stopped by bench time-outs
The first whole `signoff run` of the drawn loop on a clean clone ended SIGNOFF FAIL after 45 minutes, because convert, settle and startup had not finished within their 30, 20 and 10 minutes.
Those limits are wall time, and in a whole run every corner's convert, settle, startup and offset bench shares the eight cores, so a conversion of about 400 s of CPU took three to four times that in wall time.
signoff/snocycle.toml now sets `patience = 3` and 30 minutes on each whole-converter bench, and convert and settle run four simulations at once instead of two.

## Non-overlap at the fast, hot, low-supply crossing
The phase bench at fast process, 95 C, AVDD 3.0 V and DVDD 1.32 V gave 0.47 ns of non-overlap, against 1.0 ns budgeted at ff_cold and 1.22 ns there, because the rhigh turn-on delay shrinks when hot while the fast pull-downs turn the early groups off sooner. No switch pair overlapped.
The rhigh turn-on resistors lose about a quarter of their value from -40 C to 95 C and another quarter at bcs, while the rppd turn-off delay barely moves.
Every turn-on resistor is now rppd, the early channel's first inverter has its PMOS three times its NMOS so that it switches near half of AVDD, where the rise of its input varies least over the corners, and refresh and sense have drivers sized to their own light load, so that they no longer switch about 0.1 ns ahead of the heavy groups.
The phase bench then gave 1.26 ns of non-overlap at that crossing, 1.29 ns with 0.74 ns of early lead at ff_cold, and 4.98 ns from the clk pin to the switch gates at ss_cold against 6.48 ns before, with 173 devices as before (`signoff sim` of phase at each corner and crossing).

## Cost of a conversion on the drawn loop
Magic gave every finger of the drawn cells a device of its own (146 in the ota where its schematic has 14), and ngspice lowered the truncation tolerance from 7 to 1 because the logic's xspice devices are present ("Reducing trtol to 1 for xspice 'A' devices").
`make layout` now merges the fingers of signoff's extraction (`layout/merge_fingers.tcl`: same four nets up to a drain-source swap, same model and length, `ng` set to the count, w, ad, as, pd and ps summed, every capacitor kept) into build/merged, which each drawn cell's `extracted` key names, so that the ota has 15 devices and the bias 17. The whole-converter decks set `xtrtol=7 klu`.
On the two full-scale inputs at ss_hot (`signoff sim ... convert`, with other simulations on the machine), a conversion took 300 s of CPU from plain extraction at the configuration's settings, 196 s from the merged netlist, 128 s with `xtrtol=7` and 108 s with `klu` as well. At ff_cold it took 386 s plain and 141 s merged with `xtrtol=7 klu`.

## Solver check misses its residue bound
`make solver-check` compares convert on the full-scale inputs at ss_hot and ff_cold, from the merged netlist with a solver setting, against plain Magic extraction at the configuration's settings alone.
Its last run, on the circuits of this landing with `SOLVER="xtrtol=7 klu"`, gave the same codes (15 and 988 at both corners), supply power within 0.013 % and fractional codes within 0.005 LSB at ss_hot and 0.017 LSB at ff_cold. The differential output just before the strobes differed by up to 8.1 mV at ss_hot and 33 mV at ff_cold, against 0.2 mV, which is 0.31 and 0.034 mV once the difference before the strobe of Cn is divided by 2^n. Two conversions took 594 s of CPU plain and 219 s with the setting at ss_hot, and 643 and 261 s at ff_cold.
An earlier run, before the phase generator change, gave the same picture with `xtrtol=7` alone. The difference is below 0.15 mV before the C0 to C2 strobes at ff_cold and then about doubles each cycle, because the loop doubles the residue. At ss_hot the merged netlist alone, without `xtrtol`, already differed from plain extraction by 3.2 mV before the C10 strobe, and `xtrtol=7` by 0.4 mV before the C0 strobe, which falls while the output is still settling.
The merged netlist with `xtrtol=7 klu` stays in use, because codes, power and the held residue referred to the input agree. The residue bound is listed in signoff/pending (`solver_residue`).
With and without `klu` the settle bench gave 0.0219 and 0.0218 mV at ff_cold, and the startup bench 42.32 and 42.28 mV at ss_hot and 40.46 and 40.27 mV at ff_cold.

## Output common mode in C11
The startup bench read 42.3 mV at ss_hot at the end of C11 P3, the first auto-zero phase, with 8.6 mV before the C0 P4 strobe of the first conversion after the ramp and at most 7.7 mV at the phase ends of C1 to C10.
A run of the same deck at ss_hot that wrote the common mode at every phase end showed the cause. In the CMFB preset (C11 P1 and P2) the refresh and sense switches hold cmc at vbcm, but at ss_hot the OTA needs cmc about 5 mV lower, so its sinks pull the outputs 25 to 30 mV below vcm against the on-resistance of those switches. The sense capacitors keep that charge when the preset ends, so the common mode falls to -42 mV in C11 P3 and then returns by about half at each refresh.
The summing nodes stayed within 0.1 mV of vcm throughout, so the single NMOS summing-node switches do not cause it. It costs no output swing, because no residue is held in C11, so it is left as it is.

## Gate-level reset test
The reset test on the routed netlist counted 14 unknown outputs, all 0.6 to 1.0 ns after rst_n fell at power-up, because it checked from 0.1 ns and the reset takes up to about 1 ns through the cells.
The test now checks from 2 ns after rst_n falls, which changes nothing on the RTL, and the routed netlist then gives none.

## Settle bench cost
The settle bench ran fourteen simulations a corner, one for each input and one for each of the six held phases of each input, each from time zero, and took 611 s of CPU at ss_hot with the merged netlist and `xtrtol=7`.
Each input now runs once with all six measured phases held 400 ns, so that one run gives both the output 35 ns into a phase and its final value. The phase after a held one then starts from a settled output instead of one 41.7 ns in.
At ss_hot the worst error was 0.5912 mV against 0.5933 mV from the fourteen runs, every phase within 0.002 mV of its old figure, in 143 s of CPU.

## CPU budget of a whole run
The whole run of signoff/snocycle.toml in `.ci/run` on a clean clone with eight cores printed 12,261 s of `cpu_s` over its benches and planted faults (convert 5,896 s, model 2,495 s, startup 1,288 s, offset 1,007 s, the faults 932 s, settle 497 s, flow 125 s), 204 CPU-minutes against 200, and `.ci/run` took 30.5 minutes against 30. One conversion at tt took 129 s of CPU alone against 120 s, and 141 to 155 s in the whole run.
Most of a conversion's CPU is device evaluation (78 % in a profile at tt), and the phase generator and the request buffers hold about 220 of its transistors. The model bench takes 180 to 250 s a run against the 3 minutes planned, 70 to 95 s of it in its run of the comparator deck, and convert runs it once more at each corner for the model's codes.
A second clean-clone run, of commit e6e5c6f, printed 223 CPU-minutes and took 33.4 minutes, with 155 to 166 s a conversion, so the figures move by about 9 % from run to run with the load.
Neither figure was met then. With the request drivers of two transistors each, the strobe request without its current path, and the model's comparator run at 1 ns steps without its delay rerun (sections below), one conversion took 94 s alone at tt, and the whole run of commit 55005b9 in `.ci/run` on a clean clone printed 8,627 s of `cpu_s` (144 CPU-minutes: convert 4,054 s, model 1,798 s, startup 860 s, offset 755 s, faults 569 s, settle 471 s, flow 100 s) and took 21.1 minutes on eight cores, so both budgets are met.

## Strobe request held low through the strobe's pull-down
The phase generator's strobe had a pass device from strobe_req to strobe, gate on DVDD, that pulled strobe down while the request was low.
While clk was high, xsclk held strobe low, so a high strobe_req drove current through that device and xsclk to ground. The sg13g2_buf_2 that drove each request in the benches held strobe_req up, but the output stage of the sg13g2_buf_1 that the stock flow put on every port let it fall below half of DVDD, and the phase bench counted no strobe at any of the four corners. The same path took about 40 µW from DVDD at tt.
The requests change only while clk is high, when xsclk has already pulled strobe low, so the pass device did nothing that xsclk does not; it is removed, and strobe_req now drives one gate.
The phase bench then gave 11 strobes at every corner again, strobe timing within 0.1 ns of its old figures, and 5.0 µW from DVDD at tt instead of 44.6 µW, with the drivers below (`signoff sim` of phase at the four corners and the four crossings).

## Request drivers of the benches and of the flow
The benches drove each request from the logic's bridge through an sg13g2_buf_2, while the stock flow put an sg13g2_buf_1 on every port and was told that each request pin loads 10 fF.
A request pin of the phase generator is 16 fF at a high request and 74 to 79 fF at a low one (ac at 1 MHz, tt), because the level shifter's pass device then joins its output node to the pin. Driven by an sg13g2_inv_2 to half of DVDD, it behaves like 13 fF on a falling edge and 24 to 28 fF on a rising one.
With the output stage of sg13g2_buf_1 driving each request (the same two devices as sg13g2_inv_1), the phase bench gave 0.69 ns of early lead at ff_cold against the 0.7 ns budget, since an early channel's level shifter discharges through that driver. With sg13g2_buf_1 and 85 fF the flow spread the requests over 0.243 ns against 0.2.
The flow now buffers every port with sg13g2_buf_2 (`BUFFER_PORTS_ARGS`) and loads each request with 35 fF; it gave 0.968 ns for the latest request and 0.161 ns of spread, slack 0.297 and 0.125 ns, no route violation, and no failure or unknown in the gate-level runs (`make flow`).
The benches drive each request with the output stage of sg13g2_buf_2, the two devices of sg13g2_inv_2, from an inverting bridge with 100 ps edges in place of the buffer's first stage (benches/drivers.inc), with the logic's delay set to 1.41 ns so that the requests still reach their pins about 1.5 ns after the clk pin (1.51 ns at tt).
That is 36 transistors fewer in every whole-converter deck. One conversion at tt then took 94 s of CPU alone instead of 102 s on the same machine, with the same code and supply power within 0.02 %; the phase bench gave 1.29 ns of non-overlap and 0.74 ns of early lead at ff_cold as before.

## Comparator deck step and the model's comparator run
The comparator deck ran its threshold ramp with a step of at most 0.2 ns. At 1 ns it gave the same thresholds (to 0.001 mV), kickback within 0.002 mV and power within 0.05 % at tt, ss_cold, ss_hot and ff_cold, in 51 to 55 s of CPU instead of 68 to 75 s (`signoff sim` of comparator at the four corners, before and after).
The model takes the thresholds alone, so its run of the comparator deck now ends before the delay rerun, which took about 30 s: the model's comparator run took 35 s at tt instead of 71 s, and the model bench 147 s instead of 178 s.

## Model against transistors on the fractional code
convert holds the worst difference between the fractional codes of the model and the transistors on its eight DC inputs (`residue_diff_lsb`) to 0.02 LSB, the bound that the model's own error analysis gave at the second landing. Three attempts, each at tt on the same circuits:
1. The model's transfer runs drove the switch gates from pwl sources through 50 Ω, timed after the phase bench at tt (early groups open first, the others 0.76 ns later, gates open in 0.1 ns and close in 0.5 ns). The whole runs of abefa88 and e6e5c6f gave 0.031 to 0.099 LSB over the corners, and convert at tt on the circuits with the new request drivers 0.060 LSB; the transistors' fractional codes had a gain about 100 ppm smaller than the model's at tt and 190 ppm at ff_cold.
2. The transfer runs drove the switches through the phase generator and the request drivers of the conversion benches, with every request 1.5 ns after the clock and the comparators strobing. At tt the difference fell to 0.025 LSB (at the input -0.620), but the bit-cycle fit now left 52 µV against 14 µV, worst at the largest |V(n-1)|, and odd in V(n-1).
3. The same with a cubic term in V(n-1) in the bit-cycle transfer (`INPUT_CUBIC`, -132 µV at 1 V with the phase generator's drive, 8 µV with the pwl drive): the fit left 8 µV and `make residue-check` gave 0.0139 LSB at tt, with `residue_bound_lsb` 0.0066; its command at ff_cold, the corner of the worst figure in attempt 1, gave 0.0175 LSB.
The third attempt meets the row at both corners, but the phase generator's 172 transistors and the drivers double the transfer runs' time points and triple their cost a point, so a model run took 325 s of CPU instead of about 140 s. The model runs twenty times in a whole run (twelve in the model bench, four in convert, four in the bias fault), so the whole run would grow by about 60 CPU-minutes, past its budget of 200. CI keeps the pwl drive, now with the cubic term, and the row stays open with its best figure from `make residue-check`.

## Solver check on the circuits with the new request drivers
`make solver-check` (default `xtrtol=7 klu`) gave the same codes at ss_hot and ff_cold, supply power within 0.016 %, fractional codes within 0.0043 LSB at ss_hot and 0.0164 LSB at ff_cold, and residues before the strobes within 8.0 mV at ss_hot and 32.8 mV at ff_cold against 0.2 mV (0.30 and 0.036 mV once divided by 2^n). Two conversions took 487 s of CPU plain and 171 s with the setting at ss_hot, and 533 and 204 s at ff_cold.
Plain extraction with `klu` alone, against the same plain reference, kept every residue before a strobe within 0.152 mV at ss_hot but gave 0.421 and 0.534 mV before the C10 strobe at ff_cold, with equal codes, power within 0.001 % and fractional codes within 0.0003 LSB. There a change in nothing but the linear solver's rounding is below 1 µV before the first strobes and doubles every cycle, so no setting that changes the arithmetic at all can be expected to hold 0.2 mV before the late strobes; the merged fingers, which are needed for the CPU budget and alone differed by 3.2 mV before the C10 strobe at ss_hot in the earlier run above, and `xtrtol=7` add to it. The setting stays, and the bound stays open in signoff/pending after three attempts: `xtrtol=7`, `xtrtol=7 klu` and the merged netlist alone.

## Wire loads between the leaves and inside the phase generator
The whole-converter decks had no wire load on the 29 switch-gate nets, the bias levels, the outputs or inside the phase generator, while the phase bench loaded every gate with 20 fF. snocycle.sp now carries 20 fF on each switch gate, 10 fF on each bias level and on the slow select, and 15 fF on each output towards the comparators; loop.sp 5 fF on each summing node and az line and 10 fF on each output; the level shifter 5 fF on each of its nodes and each channel 5 fF on its driver's input. The phase bench loads az with its real gates, four 8u NMOS and two 1u PMOS, in place of one 8u NMOS.
With these loads the phase bench gave at tt, ss_cold, ss_hot and ff_cold a non-overlap of 1.71, 1.77, 2.09 and 1.44 ns (was 1.52, 1.54, 1.81 and 1.29), an early lead of 0.87, 0.86, 0.82 and 0.83 ns (was 0.76, 0.76, 0.73 and 0.74), a delay from the clk pin to half swing of 4.97, 5.42, 5.85 and 4.39 ns (was 4.44, 4.82, 5.19 and 3.96), and avdd power of 424, 278, 270 and 679 µW (was 380, 250, 242 and 607), since the loaded nodes slow the rppd delays of turn-on more than the turn-off edges. The settle bench at ss_hot gave 0.667 mV (was 0.533 mV), and one conversion at tt code 988 with 2.775 mW (was 2.706 mW) in 102 s of CPU.

## Thresholds at the first conversion
With the references and inputs ramped with avdd in 40 ns, the threshold taps lag their ladder through 2 pF each, and at the first C0 P4 strobe of convert at tt the threshold (taph − tapl) was 49.3 mV short of Vref/4; the code was still 988, since the redundancy allows 125 mV. convert prints this figure for the first conversion of each input (`threshold_error_mv`), and the startup bench gives the time after which the thresholds first come within 10 mV (`powerup_us`).
## False valid after a dip of en
A dip of en for one clock at a P4 edge sent the sequence to C11 with `pending` set. If en was high again at C11 P1, the logic raised valid with only the decisions made so far, 2 to 38 clocks after the sample.
valid now follows only the add of the decision of C10 (`last_pending`). The self-checking bench drives 2000 random en windows from a fixed seed, one to four clocks low and up to 240 high, and checks every valid against the input that the model sampled and against its latency of 42 clocks. On the logic of commit e03ba48 it counted 1295 failures (259 false valids in each of the five threshold configurations among 2713 valids), and none after the repair (2454 valid codes checked).

## Shared and inverted request flip-flops
Synthesis merged the track and idle requests into one flip-flop and the ch_out and c1_out requests into another, and mapped each request that is high at reset to a clear flip-flop with an inverter after it. Those requests arrived last, and the spread was 0.168 ns at the slow corner on commit e03ba48 (latest 1.057 ns).
Every request now has its own flip-flop, kept through synthesis. A request that is low at reset comes from Q of an sg13g2_dfrbpq_1, and one that is high at reset stores its complement in an sg13g2_dfrbp_1 and comes from Q_N, so no gate lies between any request flip-flop and its port buffer. The flow then gave a spread of 0.127 ns and 1.004 ns for the latest request.

## Reset arcs missing from the gate-level delays
OpenSTA leaves the asynchronous clear and preset arcs out of its timing by default, and the SDF that the flow wrote for the gate-level runs gave them zero delay. The reset test therefore saw rst_n reach the requests in the delay of the synchroniser and the port buffers alone (0.93 ns at the slow corner).
flow/report.tcl enables the arcs before it writes the SDF of each corner, and only then, since in the timing report the clear paths from rst_n would take the requests' output delay on top of their max_delay. The reset test runs with the slow and the fast corner's delays. It counts an unknown output from 3 ns after rst_n first falls, and a request away from its reset value when rst_n rises again, and it asserts reset at ten points of a conversion so that every request leaves its reset value before one of them. rst_n falling to the last request at its reset value took 1.898 ns at the slow corner and 0.773 ns at the fast one.
Icarus takes a dot in an SDF instance name for a level of hierarchy even when it is escaped, so flow/run.tcl replaces the dots in the names of the request flip-flops (`request[7].high.flop`) in both the netlist and the SDF.
## Fractional code with the switch timing of the same corner
The model's transfer runs now take their lead, non-overlap and gate edges from a short run of the phase bench's circuit at the same corner, with the requests from pwl sources in place of the logic (0.769 ns, 1.519 ns, 0.186 and 0.368 ns at tt, 0.742 ns, 1.294 ns, 0.159 and 0.295 ns at ff_cold, against 0.74 and 1.29 ns from the phase bench at ff_cold). The inputs at 62.5 kS/s are modelled from transfer runs at the slow speed.
convert at ff_cold then gave 0.1166 LSB on the fractional code (input 0.930664), 0.044 to 0.117 LSB on the six fast inputs and 0.0082 and 0.0275 LSB on the two slow ones. The same model run with the phase-driven transfer gave 0.0038 to 0.0276 LSB on every input but 0.040039, where it gave 0.1092 LSB, in 751 s of CPU instead of 202 s.
At 0.040039 the transistors decided d0 = +1 on a held V0 of 40 mV, so the first conversion's high threshold sat below 40 mV instead of near 250 mV, while the model, with settled thresholds, decided 0. Both give code 532, but through other decisions, so their fractional codes carry different residue errors. The row stays open, since neither drive meets it on convert's inputs at ff_cold, and the pwl drive is kept for its cost.
## PMOS cascode headroom at ±1 V output
At +1 V differential output and 3.0 V the PMOS side of the OTA has 0.86 V for the folding source and its cascode together. The cascode level came from a weak diode, which left 0.39 V across the sources at ss_cold and 0.50 V at ss_hot, so at ss_hot the cascode kept 0.358 V against a saturation voltage of 0.251 V and the extracted gain fell to 72.3 dB there, against 81.1 dB at zero output.
A sweep of the cascode gate with an ideal source (schematic, ss_hot, +1 V out) showed that even the best level gave only 76.3 dB with the 120u/1u cascodes, while 180u/1.2u gave 78.9 dB with the sources between 0.36 and 0.43 V.
The cascodes are now 180u/1.2u, and the level comes from a cascode finger at the same current density over a 2u/1.2u device in triode with the same gate, whose drop grows with the saturation voltage. It holds the sources at 0.29 V at ss_cold (vdsat 0.21 V) and 0.37 V at ss_hot (vdsat 0.27 V). Every bias level now has a MIM capacitor to its rail. The source unit of the vbp diode now sits under a cascode finger on vbpc as well, so it sees the sources' drain voltage.

The lower fold voltage first cost the startup bench its common-mode margin: cm_error_mv rose from 33.6 to 56.2 mV at tt and 77.8 mV at ss_hot, worst at the end of C11 P4, the first phase after the CMFB preset. The input pair is short (0.6u), so with its drains 0.12 V higher it takes about 2 µA more of each fold, the sinks need cmc 8.8 mV below vbcm instead of 4.8 mV, and the sense capacitors' attenuation of about 0.3 turns that into tens of millivolts at the output until the refresh has removed it. Runs of the same bench with the new decoupling capacitors removed, and with the old cascode size, gave 56.1 and 64.9 mV, while the old vbpc level alone gave 31.7 mV. The vbcm diode is therefore 5.85u instead of 5.6u, which leaves cmc within 2.9 mV of vbcm at the four corners at 500 kS/s and within 6.8 mV at 62.5 kS/s (operating point of the ota bench circuit on the schematic). At 6u it overshot, and the startup bench gave +41.3 mV at tt.
With 5.85u the startup bench gives 24.7 mV at tt and 20.6 mV at ss_hot. The extracted gain at ±1 V, the lower of both speeds, is 78.1 dB at ss_hot and at least 80.3 dB at the other corners, and the gain at zero output is at least 80.8 dB (`signoff sim` of ota and startup).

## Common mode at the first conversion after a 40 ns supply ramp
With the references, inputs and bias source ramped with avdd and every bias level decoupled, one conversion at ss_hot (input 0.930664) gave its ideal code 988, but the output common mode just before the C0 P4 strobe was -79.7 mV (`cm_c0_mv_0`), against 17.5 mV or less in the last whole run, because the first conversion starts about 0.3 µs after the 40 ns ramp, before the decoupled bias levels have settled. No row holds this figure; the startup bench, whose supply ramps in 1 µs, gave 8.2 mV before its first C0 P4 strobe at ss_hot. The datasheet's power-up time covers the thresholds alone, and a power-up time for the bias is not measured yet.

## CPU budget of the whole run after the power-down and review repairs
The whole run of commit f6b4f18 printed 15,105 s of `cpu_s`, 252 CPU-minutes against 200, and `.ci/run` took 36.5 minutes on eight cores against 30. Against the run of 55005b9 (8,627 s): convert 6,882 s against 4,054, startup 2,091 against 860, model 2,654 against 1,798, phase 638 (new rows at four corners), flow 189 against 100.
One conversion now takes 165 to 193 s in the whole run against 98 to 116 s before. The circuit behind it changed little (about 101 s alone at tt on a loaded machine, `signoff sim` of convert on one input), so most of the rise is the heavier sharing of eight cores: the phase bench at four corners, a startup run twice as long, and model runs about 50 s longer (a timing run of the phase generator, slow-speed transfer runs in convert's model run) all now run beside convert. The startup bench's pd and wake add 4.2 µs of simulated time a corner (about 70 s alone).
Next steps, not made: run the phase generator's timing once per corner and share it between the phase bench and the model (about 40 s a model run and the whole phase bench), stop the startup run 1 µs after the wake's valid instead of at a fixed 9.3 µs, and cut the phase bench to one conversion with a coarser linearize step.

## Solver check on settled residues
`make solver-check` now compares the settled residue at the end of every P4, divided by 2^n, within 0.2 mV, and the fractional codes within 0.02 LSB. On the circuits of commit f6b4f18 it gave equal codes, power within 0.006 % and fractional codes within 0.0149 LSB, and settled residues within 0.014 mV at the input on both inputs at ss_hot and on -0.969727 at ff_cold. On 0.930664 at ff_cold the residues agreed within 0.029 mV at the input up to C8, whose held residue was 175.0 mV plain and 182.4 mV with `xtrtol=7 klu`; the C8 decision then differed, and the C9 residues were 349.8 and -634.8 mV, 1.92 mV apart at the input. The redundancy gives both the same code and fractional codes 0.0149 LSB apart. A residue difference after two runs decide differently is not an error of either, but the bound as stated counts it; the row stays open as `solver_residue`. Comparing only up to the first differing decision, or running the check on a conversion that starts with settled thresholds, would be the next attempt.

## CPU savings after the run of f6b4f18
A model run at tt (`signoff sim` of model, machine otherwise lightly loaded) took 185 s of CPU, of which the block decks took 99 s and the Icarus run of the noise-free ramp 84 s: 65,536 conversions of the model and the logic at 1.3 ms each. The ramp now runs in a Verilator build of the same sources with the same parameters, which took 10 s to build and 2.3 s to run, and gave the same 65,536 codes as Icarus at tt; the sine, the over-range inputs and convert's inputs stay in Icarus. `make test` builds both on 400 inputs with every term of the model set and finds the same codes and decisions, and held residues within 1 nV (one residue differs in its tenth digit). The model run took 128 s.
The model's copy of the comparator deck then took 39 s for its two threshold ramps of 130 phases at 2 mV a phase. Its ramps now move 4 mV a phase over the same ±130 mV, so that a threshold anywhere in its budget is still found: 21,487 time points instead of 37,888 and 23 s instead of 39 s, and the thresholds are found within 2 mV instead of 1 mV. At tt the copy gave 251.81 and -252.15 mV against 249.90 and -250.07 mV from the comparator bench's own 2 mV ramps, SNDR 60.497 dB against 60.501, INL 0.0163 against 0.0167 LSB and the same DNL. The model run took 106 s. The comparator bench itself keeps 2 mV a phase and gave the same figures as before at tt.
The two conversions at 62.5 kS/s took 1 ns as their largest step over 19 µs, which forced about 19,000 of their 30,000 time points. With 4 ns they took 16,575 to 18,580 points. At ss_hot and ff_cold (`signoff sim` of convert on the two slow inputs, old and new step side by side) the codes were equal (97 and 793), power equal to 0.1 µW, fractional codes within 0.0011 LSB, common mode before the first strobe within 0.04 mV, and the settled residues at the end of every P4 within 0.0021 mV at the input; CPU fell from 212 to 247 s to 156 to 188 s a conversion.
convert ran four conversions at a time in each of its four corners while signoff counts a command bench as one core, so a whole run put up to sixteen of its ngspice runs on eight cores beside the other benches; it now runs two at a time.
Tried and not taken: a largest step of 1 ns instead of 0.5 ns in the phase bench gave the same figures at ss_hot and ff_cold with 6 % fewer time points and 3 % less CPU. Not made: sharing the phase generator's timing run between the phase bench and the model, since benches share no results; and stopping the startup run earlier, since its run then could not measure a wake as long as the row's 4 µs.
The whole run of commit 88dca3e, with these savings, printed 12,948 s of `cpu_s`, 216 CPU-minutes against 200 (convert 5,812 s, startup 1,985 s, model 1,805 s, offset 1,158 s, settle 701 s, phase 668 s, faults 571 s, flow 193 s), and `.ci/run` took 30.4 minutes against 30. The model bench fell from 2,283 s to 1,805 s and the faults from 878 s to 571 s, but convert rose from 5,429 to 5,812 s: its conversions took 118 to 210 s each and its model runs 216 to 238 s, which have no ramp.
A profile of one conversion at tt (`rusage all` after the transient, 111 s) gave 91 s of matrix load, that is device evaluation, 9.7 s of factoring and 2.5 s of solving, over 19,029 time points of which 4,551 were rejected, and 64,709 iterations. Run alone, a transfer run of the model took 22 s, four at once 26 s each, eight 25.8 s and sixteen 27.4 s, so running fewer at a time would save little.
Third attempt: the largest step of the fast conversions from 1 ns to 2 ns. On the full-scale inputs at ss_hot and ff_cold the codes were equal (15 and 988), power within 0.1 µW, fractional codes within 0.0010 LSB and the settled residues within 0.019 mV at the input, with 5 % fewer time points and 3 to 4 % less CPU; one conversion alone at tt took 108 s. The same change in the startup bench saved 2 to 3 % and moved no figure by more than 0.2 mV or 0.1 nA, and 1 ns instead of 0.5 ns in the settle bench saved 16 % but moved its worst error at ss_hot from 0.6147 to 0.5928 mV, so neither was taken. What is left is device evaluation in every whole-converter run: 32 conversions in convert, 8 in offset and about 13 conversions' worth in startup, which the rows fix, at about 130 to 150 s each in a whole run.
The whole run of commit 43d10aa, with the 2 ns step, printed 11,037 s of `cpu_s`, 184 CPU-minutes (convert 4,866 s, startup 1,736 s, model 1,516 s, offset 926 s, settle 648 s, phase 594 s, faults 530 s, flow 169 s), and `.ci/run` took 26.1 minutes, so both budgets are met in that run. Its startup and offset runs, which are the same in both commits, took 12 to 20 % less CPU than in the run of 88dca3e, so most of the fall from 216 CPU-minutes is the load of the machine and not the change; the margin under 200 CPU-minutes is about as large as that spread.
`make solver-check` on commit 43d10aa, with the 2 ns step, gave the same picture: equal codes, power within 0.006 %, fractional codes within 0.0142 LSB, settled residues within 0.014 mV at the input on three conversions, and on 0.930664 at ff_cold within 0.028 mV up to C8 (held 175.1 mV plain, 182.1 mV with the setting), then a different C8 decision and 1.92 mV at the input.

## Rail input leaf
The divider's turn-off device with its gate on rail first took its source from the rail pin, as the level shifters do with their requests, and then drew 106 µA from the rail pin with pd and rail both high, because pd held the shifter's other side low. Its gate now comes from the avdd-level selector drive, so with avdd down only pd holds the divider off, and pd must be high whenever avdd is absent.
With every divider unit 3u wide the tap settled to 0.686 mV at ss_hot against 0.49 mV, mostly through the substrate capacitance of the units next to the tap. The four units next to the tap are now 2u wide at the same resistance, and the tap settles to 0.477 mV, with a time constant of about 44 ns against the 40 ns budgeted, since part of the 0.65 V kick is shared with the tap's own capacitance. The divider current at ff_cold is then 37.75 µA against 38 µA, so the window between current and settling is nearly used up. The ratio's mismatch (about 0.094 % at 3σ from the kit's rppd mismatch figure scaled with area) is an estimate, not a simulation.

## Rail select in the logic
The first rail stage of the self-checking bench checked each valid code against the input that rail_sel had held from the start of tracking to the last strobe. The model keeps its sample once tracking ends, so a copy of the logic that did not drop a conversion on a rail change failed only one of those checks in a short run (+windows=50 +pulses=10 +changes=200), on a conversion sampled before the stage began.
A valid code in the rail stage now also needs rail steady at the pin from two edges before tracking, for the two synchroniser flip-flops, to four edges before valid, and the sensor input is set one conversion ahead of the stage. The same copy then failed 770 checks, and a copy in which rail_sel took the synchronised rail at every edge failed 500, on the check that rail_sel changes only with the C11 P1 requests.
With the rail_sel pin on the top edge, outside the request group, the flow placed its port buffer beside those of the requests and gave 0.151 ns of request spread. On the right edge it gave 0.137 ns with the group in the same place (the flow bench on commit 6e36a0f), so the pin is placed there.

## Rail terms of the model
The model takes three rail terms from a run of benches/rail_input.sp at the same corner and in the same sample: the settled ratio (a fit through zero of the tap at 3.6, 3.3 and 3.0 V), the share of a 0.65 V join still left one track time (7 phases, 291.67 ns) after ch joins the tap from below and from above, averaged, and the share of the tap's level missing one track time after the divider turns on with ch already joined, as in the first conversion after rail_sel rises. At tt the shares were 174.7 and 23.9 ppm, at ss_hot 736.9 and 95.9 ppm (`signoff sim` of model on commit 9104bc0).
The bench first read each join from ngspice's measured levels, which carry seven digits, so a step left 18 µV from its settled level at ff_cold was found only to about 1 µV. Each step is now measured against its own settled level. The join measured at the seven-phase time instead of 292 ns left 0.481 mV at ss_hot against 0.477 mV.
A whole conversion at ss_hot with rail high from reset and vrail 3.6 V (convert's deck with the rail logic, run by hand) put the p plate 0.263 mV below its later settled level just before ch sampled, against 0.283 mV from the model's two shares, and the sampled input 75 µV above the model's. Its held V0 was 149.542 mV against the model's 149.319 mV, because the sampling error and offset are fitted on the sensor path (−160 µV in all at ss_hot), while behind the tap's 30 kΩ the bottom-plate switch's charge splits otherwise and the transistors lost only 12 µV. The fractional codes were 588.574 and 588.428, the codes 588 both. At tt the same conversion gave 588.729 against the model's 588.664. No fix is made: a sampling term of the rail path would need a transfer run through the tap.
The selector in the transfer runs adds its 30 devices and 8 rppd units to every run. The middle transfer run at tt took 10.9 s of CPU with it and 9.7 s without, with the same time points.

## Rail bench and rail rows
The rail bench first held the sensor pins at a quarter of full scale below vcm, so that a leak through the selector would move the code. ch tracks the sensor pins until rail_sel rises at the start of C11, though, so they set the level from which the first rail sample joins the tap, and the model's rail cases start from vcm. The sensor pins now sit at vcm in the rail bench as in the model.
The row rail_model first carried `samples = 8`, which signoff judges in the mismatch samples alone, so the model's rail readings at the four corners were printed but judged by no row (the whole run of 00633a8). It is now two rows, rail_model at every corner and rail_model_mismatch over the samples, as the locked file does for DNL and SNDR.

## CPU budget with the rail range
The whole run of commit 00633a8, the first with the rail range, printed 13,689 s of `cpu_s` (228 CPU-minutes against 200: convert 5,513 s, startup 1,979 s, model 1,692 s, rail 1,229 s, offset 1,105 s, faults 669 s, phase 625 s, settle 597 s, flow 210 s), and `.ci/run` took 32.3 minutes on eight cores against 30.
Two causes add up. The rail bench itself took 1,229 s (six conversions and four model runs), and the selector sits in every whole-converter deck: one conversion alone at tt took 115 and 124 s in two runs on an idle machine (signoff sim of convert on 0.930664 on commit 146a127, whose circuits are those of 00633a8) against 108 s before, and each transfer run of the model about 13 % more. The rest is the load of the machine: the conversions in convert took 130 to 173 s in that run against 109 to 137 s in the run of 43d10aa.
The run is CPU-bound (13,689 s on eight cores is 28.5 minutes before the layout, tests and flow), so the two budgets are missed together.
First attempt: that run, as first built.
Second attempt (commit c63b1c8): settle and the model's block runs went one ngspice run at a time, since signoff counts a command bench as one core, and the planted bias fault was judged on a row at tt alone (`sndr_typical`), which cut the fault's model runs from four to one. The fault took 187 s instead of 669 s, but the whole run printed 14,187 s (236 CPU-minutes) and took 37.1 minutes, because the unchanged convert and startup runs took 11 and 15 % more CPU, and the rail bench, started near the end of the run and running one conversion at a time, ended it.
Third attempt (commit dca0724): the rail rows first among the project's own rows, so that signoff starts the rail bench earlier, and its conversions two at a time again. The run printed 14,325 s (239 CPU-minutes) and took 34.9 minutes, with every figure the same. Most of the spread between the three runs is the load of the machine, since the same conversions took 130 to 173 s in the first and 155 to 183 s in the third.
The whole run of commit 537f43e with the same benches printed 13,106 s (218 CPU-minutes) and took 32.5 minutes, the best so far and still over both budgets.
The whole run of commit 3cfc910, whose circuits and benches are the same again, printed 15,605 s (260 CPU-minutes) and took 37.7 minutes, with every figure of the datasheet's tables the same; its conversions took 159 to 184 s (the worst of each corner), so the run moved by 42 CPU-minutes with nothing changed but documents.
The whole run of commit 3c31c30, again with documents changed only, printed 15,247 s (254 CPU-minutes) and took 37.1 minutes, with the same figures.
What would meet the budget is less simulation, not less parallel work: the whole-converter runs (convert, offset, startup, rail) are fixed by their rows, and the model's block runs repeat in every bench that compares with the model, since benches share no results. The budget stays missed, `ci_cost` stands in signoff/pending.

## Solver check with the rail selector
`make solver-check`, run from commit 3640889 into 9e752ae (which changes only where the benches read vcm and Vref), with the selector in front of the loop, passed: equal codes, power within 0.006 %, fractional codes within 0.0133 LSB and settled residues within 0.026 mV at the input on both full-scale inputs at ss_hot and ff_cold. The C8 decision of 0.930664 at ff_cold that had differed on commit 43d10aa was the same in both runs this time, so its residue stayed within the bound; the decision sits near the threshold of a first conversion whose taps are still settling, and a small change to the circuit can move it to either side. The solver_residue row has left signoff/pending.

