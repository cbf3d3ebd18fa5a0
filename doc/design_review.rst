Design review
=============

The plan of snocycle was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through the plan and reported only faults that they could show.
A second review of the plan added cases S1 to S6.
The runs of the first landing at ss_hot added cases L1 to L5, and a review of the offset cancellation (``doc/architecture.rst``), made with only the specification and that text, added cases A1 to A7.
Runs on the second landing added M1 and M2, and a review of the plan's third part, made with only the specification and the plan, added T1 to T4.
Runs of the third part with the routed logic's own port buffer added N1 and N2.
The table keeps each finding, its severity, the fix, and the run that covers it.
"Open" means the case stands in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The strobe had no clock. It fired one phase-generator delay into C0 P4 while ch was being flipped, so d0 was 0 for every input and 0.93 of full scale converted to 767 instead of 988.
     - breaks the function
     - clk enters the phase generator, which gates the strobe request with the low half of the level-shifted clock.
     - phase bench (``strobe_start_ns``), convert bench at the 0.930664 input (code 988 ± 3)
   * - R2
     - A 20 mV differential kick at the strobe, 21 to 27 ns into P4, is still 1.4 mV at 35 ns with a 3 ns time constant.
     - breaks the settling row at ss_cold
     - Differential kickback at the OTA output is budgeted at 3 mV (common mode 20 mV), and the settle bench keeps both comparators strobing.
     - comparator bench (``kick_diff_mv``, ``kick_cm_mv``, against a 1 kΩ and 2 pF stand-in for the OTA), settle bench with the real loop
   * - R3
     - The input -0.26 lay 0.005 LSB from a code edge, so any error of either sign moved the code.
     - degrades margin
     - The eight test inputs lie at code centres, 3/8 LSB from the nearest edge of the logic's transfer.
     - ``tests/cases/convert_inputs.txt``, convert bench
   * - R4
     - Ladder taps of about 234 kΩ moved about 60 mV per strobe through the comparator's gate capacitance, a third of the threshold budget.
     - degrades margin
     - 2 pF of MIM on each tap and a ladder of at least 1.6 MΩ.
     - comparator bench (``th_hi_mv``, ``th_lo_mv``, ``tap_step_mv``, ``ladder_ua``)
   * - R5
     - With 16 ramp points a code, noise alone gave 0.34 LSB of DNL and the DNL budget summed to 0.89 LSB.
     - breaks the DNL rows
     - DNL and INL come from the transition levels of a noise-free ramp of 64 points a code, and noise is applied in the SNDR run alone.
     - model bench (open: the model is not built)
   * - R6
     - Convert, startup, settle and the model over corners and seeds came to about 305 core-minutes against 240.
     - breaks the CI requirement
     - A 1 µs supply ramp, convert at most 15 minutes a corner, a model run of at most 3 minutes, and planted faults on short benches.
     - every bench prints ``cpu_s``, convert prints ``cpu_conversion_s``
   * - R7
     - The settling budget booked 3 ns of switch turn-on against a 6 ns phase generator at ss_cold, and a slew rate that 0.6 mA could not reach.
     - breaks the settling row
     - Turn-on 6 ns with non-overlap, slewing 4 ns, then 6.4 time constants of 3 ns from 0.57 V, 29 ns in all. Slew is budgeted at 150 V/µs differential.
     - settle bench at every corner
   * - R8
     - Holding the switched-capacitor nodes through 1e15 Ω left the OTA output common mode at a rail in the ac benches.
     - breaks ota_gain, phase_margin, cm_phase_margin
     - The ac benches set DC through 1 GH bench inductors, drive ac through 1 F, and probe loop gain with a Tian probe.
     - ota and loop benches (``out_cm_v``)
   * - R9
     - With the input near full scale, P4 stepped only 10 to 20 mV, so the bench understated P4 settling.
     - false pass of the settling row
     - The bench sets the decisions and adds an input that steps P4 by most of full scale.
     - settle bench (``step_*_mv`` for each measured phase)
   * - S1
     - An OTA input offset s reaches the code as about 4.3 s (2.3 s at the C0 P4 flip, 2 s more from the doubling), with no cancellation, budget or row. A 3 mV offset moves every code by 6.6 LSB.
     - breaks the codes row in silicon
     - An auxiliary input pair of a tenth of the main gm, auto-zeroed in C11 P3 to C0 P2 onto 0.5 pF, divides the offset by about 1000 (``doc/architecture.rst``).
     - ``codes_mismatch`` (offset bench, eight fixed-seed samples of the whole converter at tt)
   * - S2
     - The level shifters were budgeted only at ss_cold, where AVDD and DVDD are both low. At slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V the pull-ups are stronger while the pull-downs keep 1.08 V of gate drive.
     - can break the switch order
     - The phase generator's delay, non-overlap and early lead are budgeted at that crossing as well, and the phase bench is run there.
     - phase bench at ss_cold with AVDD 3.6 V (outside CI); one conversion there is open
   * - S3
     - A fixed wire capacitance from out to sum on one side is never switched, so the ratio-independent scheme does not cancel it. 4 fF gives 0.51 LSB of DNL at the d0 transition, and no extracted row sees it.
     - breaks the DNL row after layout
     - The drawn switched_caps keeps every a plate at least 8 µm from another capacitor's b plate and runs no a-plate wire beside a b-plate or summing wire. Extracted, out couples 0.12 fF to sum and the b plates together on each side, and the largest coupling from one capacitor's a plate to another's b plate is 0.1 fF.
     - convert on the extracted loop (codes at every corner); the model's static loop error is open (``model_loop``)
   * - S4
     - With the 0.27 input and d0 = +1, P4 steps 0.73 V, while a threshold at the edge of its budget allows 0.87 V from 0.13.
     - false pass of the settling row
     - The settle bench uses 0.13 of full scale with d0 = +1 in place of 0.27.
     - settle bench (``step_1_c1_p4_mv``)
   * - S5
     - The enable input had no defined behaviour. Halting the phases would also stop the CMFB, and the first conversion after a long pause could be wrong while valid is asserted.
     - wrong code after a pause
     - While en is low the converter stays in the idle configuration with refresh and sense alternating, and a conversion starts with a whole C11 once en rises.
     - logic (``rtl/snocycle_control.sv``); a conversion after a long pause is open
   * - S6
     - Skew between requests from routed logic can cancel the 0.5 ns early lead and lose bottom-plate sampling.
     - breaks the switch order after routing
     - Every request comes directly from its own flip-flop. The flow's request-to-request skew limit is open with the flow.
     - logic; open (``flow`` in ``signoff/pending``)
   * - L1
     - The full-scale inputs converted 12 LSB short at ss_hot, and the codes moved with the solver setting, because the CMFB capacitors started from the charge of a failed operating point and the output common mode was 0.2 to 0.5 V high at the first sample.
     - breaks the codes row at the slow corners
     - The logic presets the CMFB in C11 P1 and P2 and during reset (refresh and sense on together), and convert, startup and settle run at the configuration's tolerance.
     - convert at every corner (``code_error_lsb``, ``cm_c0_worst_mv``), startup (``cm_first_c0_mv``); ``make solver-check`` guards any faster solver setting and has not been run, since convert uses none
   * - L2
     - One conversion took 421 to 487 s of CPU at ``reltol=1e-4`` at ss_hot, so convert at four corners no longer fitted a 30-minute CI.
     - breaks the CI requirement
     - The phase generator went from 184 to 146 transistors, and the b-plate and summing-node switches lost their PMOS. Extraction then split every finger of the OTA into a device of its own, so a conversion still costs about three times the budget (doc/failures.md).
     - ``cpu_conversion_s`` of convert at every corner (open)
   * - L3
     - Settling missed at ss_hot (1.98 mV), with about 0.9 pF on the summing node.
     - breaks the settling row
     - Every b-plate and summing-node switch is a single NMOS, and the idle output short is gone.
     - settle at every corner, model bench (``sum_parasitic_pf``, ``tau_ns``)
   * - L4
     - The early lead fell to 0.22 ns at ss_hot, because the rhigh delay shrinks when hot.
     - can break bottom-plate sampling
     - The normal groups take their early lead from a 31 kΩ rppd in the level-shifter pull-down, which moves far less with temperature than rhigh.
     - phase bench at every corner and at the level-shifter crossing (``lead_ns``)
   * - L5
     - The model's static loop error is a fixed zero and it has no offset, slewing or swing limit.
     - the agreement row cannot catch a large-signal fault
     - The model's block runs now use the extracted loop. Its static loop error is still a fixed zero, and the offset left after the auto-zero is not modelled.
     - agreement at every corner; open (``model_loop`` in ``signoff/pending``)
   * - A1
     - A coupling of 0.1 fF from an output onto a held auxiliary gate closes a local auxiliary loop and costs about 4 dB of OTA gain at 0.2 pF of hold capacitance.
     - breaks the OTA gain row after layout
     - The az switch is a T-switch whose middle node a PMOS ties to vcm while az is low, the hold capacitors are 0.5 pF, and the gain is read at 100 Hz, where a held gate is tied only by its capacitor.
     - ota bench (``gain_db``), extracted in ``signoff/loop.toml``
   * - A2
     - In an ac bench the auxiliary gates have no DC path, so a few mV on them puts the output at a rail.
     - breaks the ac benches
     - The ac benches hold the auxiliary gates at vcm through 1 GH bench inductors and read the gain above their corner.
     - ota, loop and model benches (``out_cm_v``)
   * - A3
     - The charge of the az switch follows the held level, which is about ten times the offset, so the offset is over-cancelled by about 1.8 % (0.2 LSB at 5 mV).
     - degrades margin
     - Accepted. The mismatch run of the whole converter measures what remains.
     - ``codes_mismatch``
   * - A4
     - The auto-zero stores a sample of the OTA's own noise and of the idle switches' noise for the whole conversion (47 to 86 µV rms at the input), which the noise estimate did not count.
     - degrades the SNDR margin by 0.5 to 1.6 dB
     - The hold capacitors are 0.5 pF. The model's noise estimate does not include the stored sample yet.
     - open; the model's SNDR margin is about 3.4 dB
   * - A5
     - A single NMOS on a summing-node switch is over 5 kΩ at vcm + 0.2 V at ss and 3.0 V, and the summing node steps about 0.38 V when ch flips.
     - can degrade settling at ss
     - Kept as single NMOS devices, because a transmission gate puts back the summing-node capacitance. The OTA tail went from 280 to 336 µA for settling margin at ss_hot.
     - settle at every corner on the extracted loop
   * - A6
     - A comparator kick shortly before az opens would be stored on the hold capacitors.
     - would break the codes row
     - No strobe occurs between C10 P4 and C0 P4, so none falls inside the auto-zero.
     - logic (``rtl/snocycle_control.sv``), self-checking bench (az only while idle)
   * - A7
     - The text gave the auxiliary current as 17 µA a device against a 28 µA tail.
     - cosmetic
     - Corrected to 14 µA a device.
     - ``doc/architecture.rst``
   * - M1
     - One conversion cost 261 s of CPU at ss_hot on the extracted loop, and the benches of a whole run 422 CPU-minutes, so CI on two cores would run for about 3.5 hours.
     - breaks the CI requirement
     - ``make layout`` merges the fingers of signoff's extraction into one device each (``layout/merge_fingers.tcl``), the whole-converter decks set ``xtrtol=7 klu``, and the settle bench holds all its measured phases in one run per input.
     - ``cpu_conversion_s`` and the summed ``cpu_s`` of the whole run in the README, ``make solver-check`` (doc/failures.md)
   * - M2
     - The phase generator's non-overlap was 0.47 ns at fast process, 95 C and AVDD 3.0 V, against 1.0 ns.
     - can break the codes row at that crossing
     - An rppd turn-on delay in place of rhigh.
     - phase bench at the four corners and in ``make crossings``
   * - T1
     - A DC sweep of the gain-of-two step under the ac benches' 1 GH inductors runs the OTA as a follower and shows 1/2.3 of the gain error, and code agreement alone cannot see it, since a code-centre input allows 1.375 LSB before a code moves.
     - hides a model error
     - The model takes the static transfer from a transient of the real P4 transfer, and convert compares the fractional codes of model and transistors (``residue_diff_lsb``).
     - model bench (printed parameters), convert (``residue_diff_lsb``, a row of ``signoff/snocycle.toml``)
   * - T2
     - An input delay of 22.5 ns for cmp_hi and cmp_lo is 14.5 ns earlier than the budgets allow, and an adder between those pins and the edge that ends P4 would fail at the slow corner unseen.
     - would break the slack row in silicon
     - Input delay 37 ns maximum and 21 ns minimum, and the raw decisions are registered before the accumulator adds them one clock later.
     - flow bench (``slow_slack_ns``), logic bench
   * - T3
     - The phase generator's lead and non-overlap assumed that every request changes at once, and the benches' request delay was copied from a flow report.
     - degrades margin
     - A request budget of 1.5 ns from the clk pin, as the flow's output delay on every request and as the request delay of the benches (``request_delay_ns`` in convert), the request spread bounded at 0.2 ns, and phase budgets at ff_cold of 0.7 ns lead and 1.2 ns non-overlap.
     - flow bench (``slow_slack_ns``, ``request_spread_ns``), convert, phase bench
   * - T4
     - A conversion under a whole run's load costs 1.3 to 1.8 times its CPU alone, so 97 s alone would have been over the 120 s budget in CI.
     - breaks the CI requirement
     - One budget of 120 s alone at tt for a conversion and 200 CPU-minutes for the benches of a whole run.
     - ``cpu_conversion_s`` and the summed ``cpu_s`` in the README
   * - N1
     - The strobe's pass device from strobe_req to strobe conducted while clk held strobe low, so the request pin fed xsclk; the output stage of the flow's sg13g2_buf_1 could not hold the request high, and no strobe fired.
     - breaks the function
     - The pass device is removed: requests change only while clk is high, when strobe is already low.
     - phase bench (``strobes``) at the four corners and in ``make crossings``
   * - N2
     - The benches drove the requests with an sg13g2_buf_2 where the flow placed sg13g2_buf_1 into a 10 fF load, while a request pin loads its driver like 13 to 28 fF and joins the level shifter's node to the pin when low; with sg13g2_buf_1 the early lead fell to 0.69 ns at ff_cold.
     - degrades margin
     - The flow buffers every port with sg13g2_buf_2 into 35 fF, and the benches drive each request with that cell's output stage (``benches/drivers.inc``).
     - flow bench (``request_spread_ns``, ``slow_slack_ns``), phase bench (``early_lead_ns``), convert (``request_delay_ns``)
