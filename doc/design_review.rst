Design review
=============

The plan was reviewed before design work, and again before each part that changed it, by reviewers who had no part in it and who got only the requirements and the plan.
They worked concrete cases through it and reported only faults that they could show.
Runs on each landing added cases of their own.
Each row gives the failing case, its severity, the fix, and the test or run that covers it.
A row whose fix is not built names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 36 12 29 18

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The strobe had no clock, so it fired while ch was flipped in C0 P4 and 0.93 of full scale converted to 767.
     - breaks the function
     - The phase generator gates the strobe request with the low half of the level-shifted clk.
     - convert (input 0.930664), phase (``strobe_*_ns``)
   * - R2
     - A 20 mV kick at the strobe is still 1.4 mV at 35 ns with τ = 3 ns.
     - breaks settling at ss_cold
     - Kickback budget 3 mV differential, 20 mV common mode; settle keeps both comparators strobing.
     - comparator (``kick_diff_mv``), settle
   * - R3
     - A test input 0.005 LSB from a code edge.
     - degrades margin
     - All eight inputs at code centres.
     - ``tests/cases/convert_inputs.txt``
   * - R4
     - Ladder taps moved about 60 mV per strobe through the comparators' gates.
     - degrades margin
     - 2 pF on each tap, ladder of at least 1.6 MΩ at tt.
     - comparator (``tap_step_mv``, ``ladder_ua``)
   * - R5
     - Noise in a 16-point histogram gave 0.34 LSB of DNL.
     - breaks the DNL rows
     - DNL and INL from the transition levels of a noise-free ramp of 64 points a code.
     - model (``dnl_lsb``), ``tests/linearity.test.tcl``
   * - R6
     - The first plan's benches came to about 305 core-minutes against 240.
     - breaks the CI time
     - 1 µs supply ramp, short model runs, faults on short benches.
     - summed ``cpu_s`` of the whole run (README)
   * - R7
     - The settling budget booked 3 ns of switch turn-on against 6 ns, and an unreachable slew rate.
     - breaks settling
     - 6 ns turn-on, 4 ns slewing, 6.4τ of 3 ns.
     - settle at every corner
   * - R8
     - 1e15 Ω holding resistors left the ac benches' output at a rail.
     - breaks the ac rows
     - DC through 1 GH bench inductors, Tian probe for loop gain.
     - ota, loop
   * - R9
     - The settle bench never stepped P4 by more than 20 mV.
     - false pass of settling
     - The bench sets the decisions so that C1 P4 steps most of full scale.
     - settle (``step_*_mv``)
   * - S1
     - An OTA offset reaches the code about 4.3 times; 3 mV moves every code by 6.6 LSB.
     - breaks the codes row in silicon
     - Auto-zero through an auxiliary pair at a tenth of the main gm.
     - ``codes_mismatch`` (offset, eight samples)
   * - S2
     - The level shifters were budgeted only at ss_cold, not at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V.
     - can break the switch order
     - The phase bench and one conversion run at that crossing.
     - ``make crossings``
   * - S3
     - A fixed wire capacitance from out to sum is not cancelled by the ratio-independent scheme (4 fF gives 0.51 LSB of DNL).
     - breaks DNL after layout
     - The drawn switched_caps keeps a plates 8 µm from other b plates; extracted coupling is at most 0.12 fF.
     - convert and model on the extracted loop (``transfer_residual_uv``, ``first_offset_uv``)
   * - S4
     - The 0.27 input steps P4 0.73 V where a threshold at its budget edge allows 0.87 V.
     - false pass of settling
     - settle uses 0.13 of full scale with d0 = +1.
     - settle (``step_1_c1_p4_mv``)
   * - S5
     - en had no defined behaviour, so a conversion after a long pause could be wrong with valid high.
     - wrong code after a pause
     - en low keeps C11 with refresh and sense alternating; a conversion starts with a whole C11.
     - logic bench, ``make pause`` (code 988 after 100 µs at ss_hot, commit 43d10aa)
   * - S6
     - Skew between routed requests can cancel the early lead.
     - breaks the switch order after routing
     - Every request from its own flip-flop, spread at most 0.2 ns.
     - flow (``request_spread_ns``)
   * - L1
     - The full-scale inputs converted 12 LSB short at ss_hot, because the CMFB started from a failed operating point.
     - breaks the codes row
     - CMFB preset in C11 P1 and P2 and during reset.
     - convert (``cm_c0_worst_mv``), startup
   * - L2
     - One conversion took 421 to 487 s of CPU.
     - breaks the CI time
     - Smaller phase generator, single NMOS b-plate switches, then merged fingers and ``xtrtol=7 klu`` (M1).
     - ``cpu_conversion_s``
   * - L3
     - Settling missed at ss_hot with 0.9 pF on the summing node.
     - breaks settling
     - Single NMOS switches on the b plates and summing nodes.
     - settle at every corner
   * - L4
     - The early lead fell to 0.22 ns at ss_hot, as rhigh delays shrink when hot.
     - can break bottom-plate sampling
     - rppd delays in the level shifters.
     - phase, row ``early_lead``
   * - L5
     - The model's static loop error was zero, with no offset, slewing or swing limit.
     - hides large-signal faults
     - Static transfer from transients of the real P4 transfer, slew, swing and offsets from block runs.
     - model (printed terms), ``agreement``, ``residue_agreement``
   * - A1
     - 0.1 fF from an output onto a held auxiliary gate costs about 4 dB of gain.
     - breaks OTA gain after layout
     - T-switches with a PMOS tie to vcm, 0.5 pF hold capacitors.
     - ota on the extracted loop
   * - A2
     - The auxiliary gates have no DC path in an ac bench.
     - breaks the ac benches
     - 1 GH bench inductors to vcm.
     - ota, loop
   * - A3
     - The az switch charge follows the held level and over-cancels the offset by about 1.8 %.
     - degrades margin
     - Accepted; the mismatch run measures what remains.
     - ``codes_mismatch``
   * - A4
     - The auto-zero stores a sample of the OTA's and switches' noise for the whole conversion.
     - degrades SNDR by 0.5 to 1.6 dB
     - The stored sample is taken from a .noise of the auto-zero loop (V6).
     - model (``az_noise_uv``, ``sndr_db``)
   * - A5
     - A single NMOS summing switch is over 5 kΩ at vcm + 0.2 V at ss and 3.0 V.
     - can degrade settling
     - Kept, since a transmission gate adds summing-node capacitance; tail current raised.
     - settle at every corner
   * - A6
     - A strobe shortly before az opens would be stored on the hold capacitors.
     - would break codes
     - No strobe between C10 P4 and C0 P4.
     - logic bench
   * - A7
     - The auxiliary current was stated as 17 µA a device.
     - cosmetic
     - Corrected to 14 µA.
     - ``doc/architecture.rst``
   * - M1
     - One conversion cost 261 s of CPU and the whole run 422 CPU-minutes.
     - breaks the CI time
     - Merged fingers, ``xtrtol=7 klu``, one settle run per input.
     - ``cpu_conversion_s``, summed ``cpu_s``, ``make solver-check``
   * - M2
     - Non-overlap 0.47 ns at fast process, 95 C and AVDD 3.0 V.
     - can break codes at that crossing
     - rppd turn-on delays.
     - ``make crossings``
   * - T1
     - A DC sweep under the bench inductors shows 1/2.3 of the gain error, and code agreement cannot see it.
     - hides a model error
     - Static transfer from the real P4 transfer, fractional-code comparison.
     - ``residue_agreement``
   * - T2
     - cmp_hi and cmp_lo were constrained 14.5 ns early, with an adder behind them.
     - breaks slack in silicon
     - Input delay 37 ns maximum and 21 ns minimum, decisions registered before the adder.
     - flow (``slack_slow``)
   * - T3
     - Lead and non-overlap assumed simultaneous requests, and the request delay was copied from a report.
     - degrades margin
     - 1.5 ns request budget as output delay and bench delay, spread at most 0.2 ns, phase budgets with that spread.
     - flow, convert (``request_delay_ns``), phase
   * - T4
     - A conversion under a whole run's load costs 1.3 to 1.8 times its CPU alone.
     - breaks the CI time
     - 120 s alone at tt for a conversion and 200 CPU-minutes for a whole run.
     - README cost figures
   * - N1
     - The strobe's pass device loaded strobe_req, so sg13g2_buf_1 could not hold it and no strobe fired.
     - breaks the function
     - Pass device removed.
     - phase (``strobes``)
   * - N2
     - The benches drove requests harder than the flow's port buffer.
     - degrades margin
     - Ports buffered with sg13g2_buf_2 into 35 fF, the benches drive with its output stage.
     - flow, phase, convert
   * - V1
     - A one-clock dip of en at a P4 edge gave a valid code from a partial conversion (44 of 2168 codes wrong).
     - wrong code with valid high
     - valid rises only once the decision of C10 has been added.
     - ``logic_bench`` (random en and pd windows)
   * - V2
     - The gate-level runs printed figures that no row held.
     - false pass of the routed logic
     - Rows ``gate_failures`` and ``gate_reset_unknowns`` at 0.
     - flow
   * - V3
     - Synthesis merged two request pairs into one flip-flop each and put an inverter behind the reset-high requests; spread 0.161 ns.
     - degrades margin
     - Every request from an instantiated flip-flop kept through synthesis, the reset-high ones from Q_N; spread 0.127 ns.
     - flow (``request_spread_ns``)
   * - V4
     - The asynchronous reset arcs were untimed and the reset test used the fast corner's delays only.
     - unknown outputs after reset at slow
     - The SDF carries the asynchronous clear arcs, and the reset test runs with the slow and the fast corner's delays and checks every output from 3 ns after rst_n falls.
     - flow (``gate_reset_unknowns``)
   * - V5
     - The OTA gain fell to 72.3 dB at ±1 V output at ss_hot, with 0.36 V across the PMOS cascode.
     - degrades linearity at the slow corner
     - PMOS cascodes of 180u/1.2u, a cascode level from a cascode finger over a device in triode, and every bias level decoupled to its rail.
     - ota, row ``ota_gain_swing``
   * - V6
     - The model's stored auto-zero sample was 11.5 µV against 47 to 86 µV, and it counted two noise samples a cycle of three.
     - SNDR estimate 0.7 to 1.6 dB too kind
     - The stored sample from a .noise of the auto-zero loop, applied as an input offset for the whole conversion, and three samples a cycle.
     - model (``sndr_db`` and its noise terms)
   * - V7
     - The 62.5 kS/s inputs were compared with a model at 500 kS/s parameters.
     - agreement of unlike conditions
     - Slow-speed transfer runs for the slow inputs.
     - ``agreement``, ``residue_agreement``
   * - V8
     - The transfer runs used tt switch timing at every corner, and the comparators drew their own mismatch.
     - agreement of unlike conditions
     - Switch timing and edges from a short phase-generator run at the same corner; the comparators keep a mismatch draw of their own, which the README states.
     - ``residue_agreement``, model
   * - V9
     - The fractional-code bound rested on fit residuals of the fitted points.
     - hides a model error
     - The bound stays at 0.02 LSB. The pwl drive with same-corner timing still misses (open, ``residue_agreement``).
     - ``residue_agreement``
   * - V10
     - A solver check on the residue before every strobe cannot hold, since the loop doubles any difference.
     - false failure of the solver check
     - Settled residue at the end of every P4 divided by 2^n within 0.2 mV, fractional codes within 0.02 LSB.
     - ``make solver-check``
   * - V11
     - The whole-converter decks had no wire load on the switch gates or inside the phase generator, the phase bench loaded az with a sixth of its gates, and no row held lead or non-overlap.
     - hides timing loss
     - Estimated wire loads between the leaves and inside the phase generator, the real az load, rows ``nonoverlap`` and ``early_lead`` at every corner.
     - phase
   * - V12
     - The references were at full value while avdd rose in 40 ns, so at the first strobe the threshold was near 0.125 V.
     - hidden use of the redundancy
     - References and inputs ramp with avdd; convert prints the first conversion's threshold error; the datasheet gives a power-up time.
     - convert (``threshold_error_mv``), startup
   * - V13
     - Sizing comments stated figures the circuit does not give.
     - misleads a reader
     - Each figure restated at its worst corner.
     - ``cells/``
   * - V14
     - Documents called done items open, named keys that did not exist, and the datasheet gave power at tt alone.
     - misleads a user
     - This table, the datasheet and ``doc/architecture.rst`` rewritten against the runs that give each figure.
     - ``doc/``
   * - V15
     - Two configurations in signoff/ were left out of CI.
     - hides a check
     - Configurations that run outside CI are in ``studies/``.
     - ``.ci/run`` runs every configuration in ``signoff/``
   * - W1
     - The rail divider's current and settling budgets leave a 1.28:1 window, which rhigh's spread does not fit.
     - breaks the rail reading
     - rppd, sized for 40 ns at ss_hot.
     - rail (``rail_on_ua``, at most 37.74 µA at ff_cold; codes within 1 LSB at every corner), model (``rail_settle_lsb``, a 0.65 V join leaves at most 0.245 LSB at ss_hot), whole run of commit dca0724
   * - W2
     - rail reaching only the selector lets a change in C0 P3 give a wrong code with valid high.
     - wrong code with valid high
     - rail synchronised, applied at the start of C11, a change drops the conversion.
     - logic (rail stage of the self-checking bench, 500 random changes, no valid code that mixes two inputs) and flow (the same stage on the routed netlist), whole run of commit dca0724
   * - W3
     - The bias pin cannot both draw no current and stay within the supply in power-down.
     - false failure of the pd current row
     - The pin is pulled to vss and the 1 µA row is measured at the converter's own avdd pin.
     - startup (``pd_avdd_ua``)
   * - W4
     - The new parts as first planned came to about 277 CPU-minutes.
     - breaks the CI time
     - Rail readings over mismatch from the model, the wake conversion inside the startup run, pwl transfer drive first.
     - summed ``cpu_s`` of the whole run (README); missed with the rail range built (``ci_cost``)
   * - W5
     - A divider switched at its bottom lets the tap follow vrail above avdd and forward-bias the selector.
     - leakage, wrong reading
     - The divider is switched at its top from a well and driver on vrail.
     - rail (``rail_off_ua``, at most 1.42 nA with vrail 3.63 V and avdd 3.0 V at ss_hot), whole run of commit dca0724
   * - W6
     - The divider stayed on in power-down when rail was high.
     - power in pd
     - pd turns the divider off whatever rail says.
     - rail (``rail_off_ua`` includes a window with rail and pd both high), whole run of commit dca0724
   * - X1
     - With pd high and clk low since avdd rose, strobe floats; between 0.75 and 2.25 V avdd draws up to 410 µA.
     - power in pd
     - Datasheet: clk runs or stops high in power-down.
     - hand runs on 3cfc910; no bench
