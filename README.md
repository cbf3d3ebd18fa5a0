# snocycle

snocycle is a 10-bit algorithmic ADC on IHP SG13G2, the housekeeping converter of an optical-transceiver chip.
It converts at 500 kS/s from a 3.3 V analog supply, or at 62.5 kS/s with the slow pin high, over -40 to 95 C.
One recirculating loop samples the input once and then doubles the held residue and subtracts plus, minus or zero reference in every bit cycle.
The hold capacitor is flipped around the OTA to sample, and the doubling hands one capacitor's charge back onto itself, so neither step depends on a capacitor ratio.
Two comparators at plus and minus Vref/4 give 1.5 bits a cycle, and a shift-and-add in the logic corrects the redundant digits into the code.
Before each conversion an auxiliary input pair of the OTA stores the voltage that cancels the OTA's offset, and the common-mode feedback is preset, so the first conversion after reset, after en rises or after a power-down is right on its own (doc/architecture.rst).
A static pin, pd, switches the bias off and holds the phase generator still, so that the converter draws only leakage between housekeeping readings while clk runs or is stopped high.
A second static pin, rail, selects a third input, vrail, which an on-chip divider halves, so that the same loop reads a 3.3 V supply rail within ±0.5 % untrimmed.
The analog blocks are hand-written SPICE on sg13_hv devices and cap_cmim, the residue loop and its bias are drawn in Magic from the kit's device generators, and the logic is SystemVerilog that runs inside the same ngspice run through d_cosim and Icarus.

```
                         vrefp vrefn vcm                       ibias   slow
                            |    |    |                          |       |
 vinp  --+------------+  +--+----+----+-------------------+   +--+--+    |
 vinn  --| rail_input |--| switched_caps (ch, c1, c2, caz)|   | bias|    |
 vrail --| (divider,  |  |   sump/sumn  azp/azn outp/outn |   +--+--+    |
         |  selector) |  |     +-----[ ota ]-----+        |      | vb*   |
         +-----+------+  |     |       cmc       |        |<-----+       |
               |         |     |    [ cmfb ]-----+        |              |
               |         +-----+-----------------+--------+              |
               | rail_sel                        |  outp/outn            |
               |        thresholds --> [comparator hi] --cmp_hi--+--> snocycle_control --> code[9:0], valid
               |        (taph, tapl)   [comparator lo] --cmp_lo--+    (d_cosim, Icarus)
               |                             ^ strobe                      | requests (DVDD)
               +-----------------------------|-----------------------------+ rail_sel
                                             |                             v
                              phase_generator (level shifters, non-overlap, strobe = req and clk low) <-- clk
```

![layout of ota, cmfb, bias and switched_caps](doc/loop_layout.png)

The picture shows, from left to right, the drawn ota, cmfb, bias and switched_caps (`make layout-png` writes it from the cells that `make layout` draws).

## Results

The residue loop (ota, cmfb, switched_caps) and bias are simulated from signoff's extraction of their layouts (capacitance only) with the fingers merged, and the comparators, thresholds, phase generator and rail_input from their schematics with estimated wire loads between and inside them.
The corner figures come from the whole `signoff run signoff/snocycle.toml` in `.ci/run` on a clean clone of commit dca0724 with eight cores (corners tt, ss_cold, ss_hot and ff_cold, eight fixed-seed mismatch samples at tt). signoff labels the figures of its command benches (convert, offset, model, settle, rail) and of startup "on the schematic", while their netlists hold the extracted loop and bias.
That run ended SIGNOFF PASS for signoff/loop.toml and SIGNOFF OPEN for signoff/snocycle.toml, open only on the project's own row for the fractional code (below). The runs of commits 00633a8, c63b1c8, 537f43e and 3cfc910, whose circuits and benches are the same, gave every figure of the table the same.

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| codes from ideal, eight DC inputs | ≤ 3 LSB | 0 | 0 | 0 | 0 | transistors, convert |
| analog power, 500 kS/s | ≤ 4.5 mW | 2.768 | | | | transistors, convert |
| analog power, 62.5 kS/s (stretch) | ≤ 1.0 mW | 0.366 | | | | transistors, convert |
| OTA DC gain | ≥ 76 dB | 81.69 | 81.46 | 80.84 | 82.31 | extracted, ota |
| OTA gain at ±1 V output, both speeds (project row) | ≥ 76 dB | 80.68 | 80.27 | 78.13 | 81.30 | extracted, ota |
| settling 35 ns into each transfer phase | ≤ 1 mV | 0.009 | 0.063 | 0.618 | 0.011 | extracted, settle |
| phase margin, gain-of-two loop | ≥ 55° | 66.4 | 64.6 | 64.0 | 63.0 | extracted, loop |
| phase margin, common-mode loop | ≥ 45° | 88.8 | 89.8 | 90.4 | 88.5 | extracted, loop |
| output common mode after start-up | ≤ 50 mV | 24.9 | 37.4 | 22.1 | 46.8 | transistors, startup |
| avdd current in power-down (project row) | ≤ 1 µA | 0.011 | 0.007 | 0.009 | 0.013 | transistors, startup |
| dvdd current in power-down, clk stopped (project row) | ≤ 1 µA | 0.0013 | 0.0001 | 0.0022 | 0.0013 | transistors, startup |
| pd low to the first valid code (project row) | ≤ 4 µs | 3.22 | 3.22 | 3.22 | 3.22 | transistors, startup |
| first code after wake from ideal (project row) | ≤ 3 LSB | 0 | 0 | 0 | 0 | transistors, startup |
| non-overlap (project row) | ≥ 1.2 ns | 1.71 | 1.77 | 2.09 | 1.44 | schematic, phase |
| early lead (project row) | ≥ 0.7 ns | 0.87 | 0.86 | 0.82 | 0.83 | schematic, phase |
| DNL | ≤ 0.8 LSB | 0.016 | 0.031 | 0.031 | 0.016 | model |
| INL (stretch) | ≤ 1 LSB | 0.021 | 0.032 | 0.035 | 0.025 | model |
| SNDR, 248.9 kHz at -0.5 dBFS | ≥ 57 dB | 60.53 | 60.50 | 60.05 | 60.79 | model |
| DNL, eight mismatch samples at tt | ≤ 0.8 LSB | 0.016 in every sample | | | | model |
| SNDR, eight mismatch samples at tt | ≥ 57 dB | 60.45 to 60.56 | | | | model |
| codes from ideal, eight mismatch samples at tt, input 0.930664 | ≤ 3 LSB | 0 in every sample | | | | transistors, offset |
| model against transistors, codes | ≤ 1 LSB | 0 | 0 | 0 | 0 | model and convert |
| model against transistors, fractional codes (project row) | ≤ 0.02 LSB | 0.080 (missed) | 0.094 (missed) | 0.127 (missed) | 0.100 (missed) | model and convert |
| rail codes from ideal, 3.3 V, and 3.0 and 3.6 V at tt (project row) | ≤ 4 LSB | 1 | 1 | 1 | 0 | transistors, rail |
| rail codes from ideal, 3.0, 3.3 and 3.6 V (project row) | ≤ 4 LSB | 0 | 1 | 1 | 0 | model |
| rail codes from ideal, eight mismatch samples at tt (project row) | ≤ 4 LSB | 1 in every sample | | | | model |
| model against transistors, rail codes (project row) | ≤ 1 LSB | 1 | 0 | 0 | 0 | model and rail |
| divider current, rail high, vrail 3.6 V (project row) | ≤ 38 µA | 33.66 | 30.89 | 30.20 | 37.74 | transistors, rail |
| vrail and pin current, rail low or pd high, vrail 3.63 V (project row) | ≤ 0.1 µA | 0.0007 | 0.0005 | 0.0014 | 0.0009 | transistors, rail |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| gate-level failures, reset unknowns, slow and fast delays (project rows) | 0, 0 | 0, 0 | | | | Icarus, routed netlist |
| route violations, slack at slow and fast | 0, ≥ 0, ≥ 0 ns | 0, 0.265, 0.112 | | | | stock flow |
| request spread (project row) | ≤ 0.2 ns | 0.137 | | | | stock flow |
| drawn OTA gain (signoff/loop.toml) | ≥ 76 dB | 81.69 | 81.46 | 80.84 | 82.31 | extracted, ota |

DNL and INL come from a ramp of 64 points a code, so 0.016 LSB is the ramp's resolution, not a measured error.
Every one of the eight DC inputs converted to its ideal code at all four corners, and the model gave the same codes.
The fractional code, (Σ d_i·2^(10−i) + 2·V10/Vref + 2048)/4 with V10 the residue held at the end of C10 P4, is printed by convert for the transistors and for the model, and their worst difference (`residue_diff_lsb`) is held to 0.02 LSB. It is missed by up to 0.127 LSB. The transfer runs take the switch timing of the phase generator at the same corner and run at the slow speed for the slow inputs. In the whole run the two slow inputs agree within 0.034 LSB at every corner, while the fast inputs differ by up to 0.127 LSB, most at the input 0.040039, where the transistors decide d0 = +1 on a held V0 of 40 mV, so that small differences of V0 take the two residues along different paths to the same code. The row stands in signoff/pending after its attempts (doc/failures.md).
The model takes from block runs at the same corner on the extracted loop the static transfer of every step from transients of the real P4 transfer through the rail selector's sensor path (gain error, reference term, offsets, and cubic terms in the output and in the cycle's input residue), the slew rate and the output swing, the settling time constant, the switch timing of the phase generator, the thresholds with their offsets in each mismatch sample (from the comparator deck with its ramps at 4 mV a phase, so within 2 mV), the divider's ratio and the tap's settling from the rail_input bench, and its noise terms, and prints each with its corner. Its noise-free ramp of 65,536 conversions runs in a Verilator build of the model and the logic, the other model runs in Icarus; both builds give the same codes (doc/failures.md).
The noise in the SNDR run is an estimate from .noise, because ngspice has no periodic noise analysis: the P4 loop's noise, the sampled kT/C of ch, three stored noise samples a bit cycle as the switch table gives them, and the sample that the auto-zero stores, taken from a .noise of the auto-zero loop and applied as an offset of the OTA input for the whole conversion. The model bench prints each term with its corner.
Every block deck draws its own mismatch, so in a mismatch sample the model's comparator thresholds and divider ratio come from draws that are independent of the loop's and of the transfer runs'.
Each conversion is the first after power-up and reset, so it starts from the CMFB preset and the first auto-zero, with the references and inputs ramped with avdd.
The requests reach the phase generator about 1.5 ns after the clk pin in convert (`request_delay_ns`), each driven by the output stage of the sg13g2_buf_2 that the flow puts on every port; in the routed logic every request comes from a flip-flop of its own, the latest 1.014 ns after the clk pin at the slow corner with 35 fF on each request.
In power-down the converter draws at most 0.013 µA from avdd and 0.0022 µA from dvdd in the startup bench of the whole run of commit dca0724, where pd rises while clk runs and clk then stops in a low half: the avdd figure is the larger of its averages over 0.2 µs with clk running and over 0.09 to 0.29 µs after clk stops, and the dvdd figure is the latter alone. These figures hold only while clk runs or is stopped high (datasheet, Power-down and power-up). In power-down the bias source's own 10 µA flows into the grounded ibias pin and is the source's. The first conversion after pd falls gives its ideal code 3.22 µs later.
The datasheet (doc/datasheet.rst) gives the supply power of both supplies and speeds at every corner (doc/corners.rst), the power-up time, the reset-to-output delay, the area and the rail-monitor range.

### Rail-monitor range

With rail high the selector in rail_input passes the divider's tap and vcm to the sampling network instead of vinp and vinn, and the code is floor(512·(1 + (vrail/2 − vcm)/Vref)), so 3.0, 3.3 and 3.6 V read 435, 512 and 588 with vcm at 1.65 V and Vref at 1.0 V.
The logic applies rail only at the start of C11 and drops a conversion in flight when rail changes, so the self-checking bench's 500 random rail changes gave no valid code that mixed the two inputs.
Each transistor reading of the rail bench is the first conversion after reset, in which the divider turns on as C11 starts: at tt the fractional codes were 511.79, 435.07 and 588.73 at 3.3, 3.0 and 3.6 V, and 511.60 to 512.24 at 3.3 V over the corners.
3.3 V lies exactly on the ideal transition into 512, and the logic's transitions lie 1/8 LSB lower, so a reading 0.2 LSB low gives 511, which is where the 1 LSB figures above come from.
The divider's ratio was within 132 ppm of one half over the corners and from −745 to +193 ppm in the eight mismatch samples at tt (the rail_input bench inside the model bench), against the 0.1 % budget.

### Cost

The clean-clone `.ci/run` of commit 3cfc910 (later commits change documents only) printed 15,605 s of `cpu_s` in all, 260 CPU-minutes against the 200 budgeted (convert 6,611 s, startup 2,374 s, model 1,986 s, offset 1,369 s, rail 1,357 s, phase 681 s, settle 649 s, flow 260 s, faults 214 s, logic, loop and ota 104 s), and took 37.7 minutes on eight cores against 30, so both budgets are missed (`ci_cost` in signoff/pending). Its longest bench was convert at ff_cold, 1,764 s of CPU, and a conversion took 159 to 184 s at 500 kS/s (`cpu_conversion_s`, the worst of each corner). Its circuits and benches are those of 537f43e, and every figure of the datasheet's two tables came out the same (`make characteristics` and `make corners` on its logs), yet convert, startup, model, offset and rail took 13 to 49 % more CPU than in the run of 537f43e.
The clean-clone `.ci/run` of commit 3c31c30, which changes documents only against 3cfc910, printed 15,247 s of `cpu_s`, 254 CPU-minutes (convert 6,490 s, startup 2,393 s, model 1,819 s, rail 1,464 s, offset 1,187 s, phase 744 s, settle 625 s, flow 244 s, faults 192 s, logic, loop and ota 90 s), and took 37.1 minutes on eight cores, so both budgets are missed again; its longest bench was convert at ff_cold, 1,741 s of CPU, and every figure of the datasheet's two tables came out the same.
The best whole run with the rail range, of commit 537f43e, printed 13,106 s of `cpu_s` in all, 218 CPU-minutes (convert 5,524 s, startup 2,011 s, model 1,689 s, rail 1,200 s, offset 921 s, settle 648 s, phase 640 s, faults 216 s, flow 198 s, logic, loop and ota 60 s), and took 32.5 minutes on eight cores, still over both budgets. Its longest bench was convert at ff_cold, 1,483 s of CPU, and its conversions took 148 to 169 s at 500 kS/s.
The benches and planted faults of the whole run of dca0724, whose figures the table carries, printed 14,325 s of `cpu_s` in all, 239 CPU-minutes against the 200 budgeted (convert 6,158 s, startup 2,256 s, model 1,836 s, rail 1,278 s, offset 1,120 s, phase 645 s, settle 555 s, flow 208 s, faults 188 s, logic, loop and ota 82 s), and `.ci/run` took 34.9 minutes on eight cores against 30, so both budgets are missed (`ci_cost` in signoff/pending, doc/failures.md).
A conversion took 155 to 183 s at 500 kS/s in that run (`cpu_conversion_s`, the worst of each corner), and one conversion at 500 kS/s took 115 and 124 s of CPU alone at tt in two runs against 120 s (`signoff sim` of convert on the input 0.930664 with the machine otherwise idle, commit 146a127, whose circuits are those of the run).
The whole runs of commits 00633a8 (228 CPU-minutes, 32.3 minutes) and c63b1c8 (236 CPU-minutes, 37.1 minutes) gave the same figures. The rail bench adds about 21 CPU-minutes, and the selector in front of the loop adds 7 to 15 % to a conversion alone (108 s before it); the longest bench was convert at ff_cold, 1,636 s of CPU (eight conversions and its model run).
The runs before the rail range printed 166 to 216 CPU-minutes with the same benches, so the load of the machine moves the figure by about as much as the rail range adds.

## Crossings

`make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (studies/crossings.toml, outside CI), one conversion at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V, the inputs at 1.1 of full scale at tt, and the rail bench at every crossing.
Its ota, loop and comparator benches were run on commit 43d10aa, whose blocks are those of the whole run above; its phase bench and its conversions were run again on commit 9ae66db, with the selector in front of the loop, and its rail runs on commit e84b59f, whose circuits and benches are those of the whole run. The phase generator gave the same figures as on 43d10aa.

| bench | ss, -40 C, AVDD 3.6 V, DVDD 1.08 V | ff, 95 C, AVDD 3.0 V | ff devices, wcs passives | ss devices, bcs passives |
|---|---|---|---|---|
| ota gain, dB (at ±1 V output), both speeds | 82.18 (81.13) | 80.88 (78.58) | 81.90 (80.89) | 81.47 (80.47) |
| loop margin, differential and common mode | 67.9°, 88.2° | 64.4°, 89.7° | 67.2°, 88.6° | 65.3°, 89.0° |
| auto-zero loop margin, both speeds | 81.5°, 84.6° | 78.1°, 84.1° | 80.6°, 84.7° | 79.5°, 84.1° |
| comparator threshold error, mV, and delay, ns | 0.10, 0.50 | 0.10, 0.69 | 0.10, 0.51 | 0.10, 0.66 |
| comparator kickback, differential and common mode, mV | 0.78, 2.4 | 0.74, 2.6 | 0.76, 2.7 | 0.75, 2.3 |
| phase generator non-overlap, lead, delay from the clk pin, ns | 1.87, 0.77, 5.47 | 1.47, 0.87, 4.64 | 1.83, 1.00, 5.12 | 1.63, 0.72, 4.87 |
| one conversion, input 0.930664 | code 988 (ideal 988), model 988 | | | |
| rail code at 3.3 V (fractional code), model | 512 (511.86), 511 (511.85) | 512 (511.97), 512 (511.89) | 512 (512.02), 512 (511.93) | 511 (511.70), 511 (511.75) |
| divider current on at 3.6 V, µA, and off at 3.63 V, nA | 30.89, 0.48 | 36.90, 8.63 | 30.61, 1.58 | 37.38, 0.61 |

Every block met its budget at the four crossings, and the rail readings were within 1 LSB of ideal and of the model. At ss, -40 C, AVDD 3.6 V the fractional codes of model and transistors differed by 0.427 LSB (988.86 and 988.43), and the first threshold was 90.8 mV short of Vref/4.
At tt the inputs at +1.1 and -1.1 of full scale converted on transistors to 1023 and 0 (fractional codes 1025.10 and -1.10), and so did the model (1025.11 and -1.11), which gives the same codes at every corner and in every mismatch sample in CI (`overrange_error_lsb`).

`make pause` (the target's command, on commit 43d10aa) converted 0.930664 at ss_hot, after en had been low for 100 µs, to code 988 (ideal 988, fractional code 988.37, output common mode -11.6 mV before the C0 P4 strobe), in 2828 s of CPU.

`make solver-check` (SOLVER="xtrtol=7 klu"), run from commit 3640889 into 9e752ae (which changes only where the benches read vcm and Vref) with the selector in front of the loop, compares the merged netlists with that setting against plain Magic extraction at the configuration's settings, on the full-scale inputs at ss_hot and ff_cold. Codes were equal, supply power within 0.006 %, fractional codes within 0.0133 LSB, and the settled residues at the end of every P4, divided by 2^n, within 0.026 mV at the input against the 0.2 mV bound, so the check passed. On commit 43d10aa, before the selector, 0.930664 at ff_cold had taken a different C8 decision on a residue near the threshold of a first conversion whose taps are still settling and missed the bound (doc/failures.md). The two conversions of a corner took 802 and 879 s of CPU together plain, and 278 and 295 s with the setting, at ss_hot and ff_cold.

`make residue-check` runs convert at tt with the model's transfer runs driven through the phase generator and the request drivers (`SNOCYCLE_TRANSFER=phase`); the fractional codes of model and transistors then agree within 0.0139 LSB, against 0.02, at 325 s of CPU for the model run.

## Blocks

| block | file | contents |
|---|---|---|
| ota | cells/ota.sp | NMOS-input folded cascode with an auto-zero input pair at a tenth of the main gm, common-mode control on the output sinks |
| cmfb | cells/cmfb.sp | switched-capacitor common-mode feedback, refresh in P1 and P3, sense in P2 and P4, both in the preset |
| switched_caps | cells/switched_caps.sp | ch, c1 and c2 of 1.0 pF a side, single NMOS switches on the b plates and summing nodes, transmission gates (cells/transmission_gate.sp) on the a plates, 0.5 pF auto-zero hold capacitors behind T-switches |
| comparator | cells/comparator.sp | StrongARM latch with a signal and a threshold pair, SR latch at DVDD |
| thresholds | cells/thresholds.sp | rhigh ladder with taps at vcm ± Vref/8, 2 pF on each tap |
| bias | cells/bias.sp | mirrors and cascode levels from the 10 µA pin, a PMOS cascode level that tracks the sources' saturation voltage, every level decoupled, 8:1 cut when slow, all off with the pin pulled to vss in power-down |
| phase_generator | cells/phase_generator.sp | a four-transistor level shifter (cells/level_shifter.sp) and two inverters for every switch group, rppd delays for non-overlap and early lead, strobe gated by clk, static level shifters for slow and pd; each request pin wants a driver at least as strong as sg13g2_buf_2 |
| rail_input | cells/rail_input.sp | rppd divider from vrail to vss, tap at half of vrail, switched at its top by a PMOS with its well and driver on vrail and off in power-down, and a static selector in front of switched_caps that passes vinp and vinn or the tap and vcm |
| loop, snocycle | cells/loop.sp, cells/snocycle.sp | wiring only |
| layout | layout/loop.tcl, layout/merge_fingers.tcl | Magic script that draws ota, cmfb, bias and switched_caps from the kit's device generators, with device sizes and nets read from the schematics, and the script that merges the fingers of signoff's extraction into one device each for simulation |
| logic | rtl/snocycle_control.sv | switch-group sequence with the CMFB preset and auto-zero, raw decisions registered at the edge that ends P4 and added one clock later, code = (acc + 2048) >> 2 and valid once the decision of C10 is added, every request from a flip-flop of its own, pd synchronised and followed by a wake count of 24 clocks, rail synchronised and passed to rail_sel only at the start of C11, a change of rail dropping the conversion in flight |
| flow | flow/config.mk, flow/constraint.sdc, flow/run.tcl | the logic through the kit's stock OpenROAD flow at 41.67 ns, slow and fast corners with a 5 % derate, every port buffered with sg13g2_buf_2, and its routed netlist in the self-checking bench and the reset test |
| benches | benches/*.sp, benches/*.tcl, benches/*.inc | plain decks and command benches; the whole-converter benches run the logic through d_cosim and drive each request with the output stage of the flow's port buffer (benches/drivers.inc) |
| model | model/snocycle_model.sv, benches/model.tcl | real-number model of the loop and comparators around the same logic, with its static transfer, slew rate, swing, settling, thresholds and noise taken from block runs at the same corner (scripts/model_decks.tcl, scripts/model_fit.tcl), and of rail_input with the divider's ratio and the tap's settling from the rail_input bench |

The drawn cells are judged in signoff/loop.toml (DRC, LVS, extraction and the gain of the drawn OTA), and the same extractions replace their schematics in signoff/snocycle.toml.

## Use

Two commands do the whole set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `make convert` | builds the logic, the model and the layout and runs the whole converter at the typical corner on the eight DC inputs of tests/cases/convert_inputs.txt, printing each code, its fractional code and the worst error |
| `make check` | builds the logic, the model and the layout, runs the measurement tests (`tclsh tests/run.tcl`) and then `signoff run` on signoff/loop.toml and signoff/snocycle.toml |

`.ci/run` installs the Debian packages that these use and calls `make check`.
The other targets run outside CI.

| target | what it does |
|---|---|
| `make layout` | draws the cells into build/layout, extracts them with `signoff extract` and merges their fingers into build/merged |
| `make flow` | the logic through the stock OpenROAD flow (flow/run.tcl), as the flow bench runs it |
| `make crossings` | the shortest bench of each block at the crossings of the ranges (studies/crossings.toml), one conversion at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V, the inputs at 1.1 of full scale at tt, and the rail bench at every crossing |
| `make pause` | one conversion after en has been low for 100 µs, at ss_hot |
| `make residue-check` | convert at tt with the model's transfer runs driven through the phase generator (`SNOCYCLE_TRANSFER=phase`) |
| `make solver-check` | convert on the full-scale inputs at ss_hot and ff_cold from the merged netlists with `SOLVER` (default `xtrtol=7 klu`, the decks' own setting) against plain Magic extraction (studies/plain.toml) at the configuration's settings alone |
| `make plots` | the datasheet's plots in doc/ (generated files, drawn by gnuplot from the benches that scripts/plots.tcl runs) |
| `make characteristics` | doc/characteristics.rst (a generated file) from the spec/values.csv of a whole run |
| `make corners` | doc/corners.rst (a generated file), the datasheet's figures at each corner, from the bench logs of the same run |
| `make layout-png` | doc/loop_layout.png (a generated file) |
| `make rail-input` | the rail_input leaf on its own bench (studies/rail_input.toml) at the four corners |

## Sign-off

snocycle needs the sign-off command `signoff`, which is installed on this machine kind.
`signoff run signoff/snocycle.toml` runs every bench with a row at the corners of the locked limits (tt, ss_cold, ss_hot, ff_cold), the mismatch samples and the planted faults, and holds each figure to the specification and to the project's own rows (the fractional code, the OTA gain at ±1 V output, the phase generator's non-overlap and lead, the power-down currents, the wake and its first code, the rail readings, their agreement with the model and the divider's currents, the gate-level runs and the request spread). `signoff run signoff/loop.toml` does the same for the drawn loop.
CI runs `signoff run` on every configuration in signoff/; the configurations of `make crossings` and of `make solver-check`'s reference, which run outside CI, are in studies/.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every row, part and fault not built or not met yet, with its reason.

The planted faults are patches that signoff applies to a copy: a one-side cascode gate in the drawn OTA (caught on ota_gain), a swapped slow select in the bias, which leaves the OTA at an eighth of its current at 500 kS/s (caught on sndr through the model), a decision added one cycle late in the logic (caught on logic_bench), and a slow unit drawn too narrow in the bias (caught by LVS in signoff/loop.toml).

## Open items

signoff/pending lists each open item with its reason. In short:

| item | state |
|---|---|
| model against transistors on the fractional code | 0.080 to 0.129 LSB against 0.02 LSB in the whole run of 43d10aa; 0.0139 and 0.0175 LSB at tt and ff_cold with the phase generator's drive, at more CPU than the whole run can afford |
| CPU budget of the whole run | 218 CPU-minutes and 32.5 minutes on eight cores against 200 and 30 in the whole run of 537f43e, the best (228 to 260 and 32.3 to 37.7 in those of 00633a8, c63b1c8, dca0724, 3cfc910 and 3c31c30), with the rail bench and the selector in every whole-converter run (`ci_cost`); one conversion alone at tt 115 to 124 s against 120 s |
