Residue loop
============

The residue loop of snocycle is one folded-cascode OTA with switched-capacitor common-mode feedback and three 1.0 pF capacitors a side, ch, c1 and c2.
It samples the differential input once and then, in every bit cycle, doubles the held residue and subtracts plus, minus or zero reference, Vn = 2·V(n−1) − d(n−1)·Vref.
Neither the sample-and-hold nor the doubling depends on a capacitor ratio, as in "Automatic Synthesis of CMOS Algorithmic Analog-to-Digital Converter" (Appendix A, sections A.2 and A.3).
Linearity therefore rests on the OTA's gain and settling.

Signal levels
-------------

.. list-table::
   :header-rows: 1

   * - node
     - level
   * - ``vinp``, ``vinn``
     - 1.65 V ± 0.5 V each; full scale is vinp − vinn = ±Vref
   * - ``vrefp``, ``vrefn``
     - 2.15 V and 1.15 V, Vref = 1.0 V
   * - ``vcm``
     - 1.65 V, the sampling reference, the zero reference and the CMFB target
   * - OTA outputs
     - 1.65 V common mode, ±0.5 V a side, a residue of ±Vref differential
   * - summing nodes
     - about 1.65 V, set by charge, since every capacitor is referred to ``vcm``

Each capacitor has a b plate on the summing-node or ``vcm`` side and an a plate on the signal side.
The b plate is the MIM top plate, which has the smaller parasitic.

Bit cycle
---------

A phase is one clock period, a bit cycle four phases P1 to P4, and a conversion twelve cycles C11, C0 to C10, 48 clocks in all.
ch tracks the input during C11 and C0 P1 to P3 and samples at the end of C0 P3, while the OTA idles with its summing nodes at ``vcm``.
In C0 P4 ch is flipped around the OTA, which puts V0 = Vin on the output.
Each cycle C1 to C10 then runs:

.. list-table::
   :header-rows: 1

   * - phase
     - ch
     - c1
     - c2
     - OTA output
   * - P1
     - tracks out (in C1 flipped)
     - feedback (in C1 samples out)
     - b to sum, a to ``vcm``
     - holds V(n−1)
   * - P2
     - floats
     - a to the reference picked by d, b to sum
     - feedback
     - (V(n−1) − d·Vref)·c1/c2
   * - P3
     - flipped
     - samples out
     - floats with its charge
     - V(n−1) again
   * - P4
     - tracks out
     - feedback
     - b to sum, a to ``vcm``, its charge goes to c1
     - 2·V(n−1) − d·Vref

P4 hands back to c1 only the charge that c1 took in P1 and P3, by way of c2, so neither c1 nor c2 appears in the result.
The comparators are strobed in the second half of P4, while ``clk`` is low, and the logic has all of P1 to set up the reference switches for P2.

Switch groups
-------------

The logic requests each switch group with a DVDD level that changes only at rising clock edges, every request from a flip-flop of its own.
The phase generator level-shifts each request and delays every turn-on by the non-overlap time.
The switches on a b plate or a summing node form the early groups (``ch_cm``, ``ch_sum``, ``c1_cm``, ``c1_sum``, ``c2_sum``, ``idle``, ``az``), which open about 0.7 ns before the others, so that every charge is kept at its bottom plate.
They see only the ``vcm`` level and are single NMOS devices, which keeps the summing node small.
The a-plate switches are transmission gates.
The strobe is the strobe request gated with the low half of the level-shifted clock.
The rows ``nonoverlap`` (at least 1.2 ns) and ``early_lead`` (at least 0.7 ns) hold the phase generator at every corner, with the requests arriving 1.5 ns after the ``clk`` pin from the flow's port buffer.

Bias
----

The bias cell mirrors the 10 µA ``ibias`` pin into the tail, folding-source, cascode and CMFB levels.
With ``slow`` high, seven more diode units share the pin current, so every mirror runs at an eighth and the loop settles in the eight times longer phases of 62.5 kS/s.
Every level is decoupled to its rail.
With ``pd`` high, the level-shifted power-down disconnects the diode from the pin, pulls the pin to ``vss``, and clamps ``vbn``, ``vbnc`` and ``vbcm`` to ``vss`` and ``vbp`` and ``vbpc`` to ``avdd``, so the OTA, its auxiliary pair and the CMFB carry no current.

Power-down
----------

``pd`` is a static DVDD pin into both the logic and the analog macro.
The logic synchronises it and treats it like ``en`` low, and in addition holds every request at the reset pattern (the C11 P1 preset), so the phase generator does not switch even if ``clk`` keeps running.
When ``pd`` falls, the logic waits a fixed count of clocks for the bias to settle, then runs the normal C11 preset and auto-zero before the first conversion.
The slow speed cuts every bias current by eight while the clock runs eight times slower, so one count serves both speeds.
The threshold ladder stays across the reference pins in power-down.

Rail input
----------

A third input, ``vrail``, lets the converter read a 3.3 V supply rail.
The rail_input leaf lies in front of switched_caps and holds a divider of rppd units from ``vrail`` to ``vss`` with its tap at half of ``vrail``, and a static transmission-gate selector.
With ``rail_sel`` low the selector passes ``vinp`` and ``vinn`` to the sampling network, and with it high it passes the tap and ``vcm``, so the code is floor(512·(1 + (vrail/2 − vcm)/Vref)).
The divider is switched at its top by a PMOS whose n-well and gate driver sit on ``vrail``, so the tap falls to ``vss`` while the divider is off and no device on ``avdd`` sees more than half of ``vrail`` from it.
The divider is off while ``pd`` is high, whatever ``rail_sel`` says.
rppd is used because its sheet resistance spreads 1.25:1 over the corners, which fits the window between the current budget (38 µA at 3.6 V) and the settling budget (40 ns with the worst-case hold capacitance at ss_hot).
Each half is four units, and the two units next to the tap are 2 µm wide instead of 3 µm at the same resistance, because their substrate capacitance sets most of the tap's settling.

The logic synchronises the ``rail`` pin through two flip-flops and copies it into ``rail_sel`` only on the edge that starts C11, so the divider turns on at the start of tracking and the tap has the whole seven-phase track time.
While the synchronised ``rail`` differs from ``rail_sel`` the logic acts as if ``en`` were low, so a change drops the conversion in flight and no valid code mixes two inputs.
At the start of tracking ch's a plate joins the tap from half of the last C10 P4 residue, or from the sensor input on the first conversion after the divider turns on, and the tap must recover from that step and from its own rise within the track time.
The model takes the divider's settled ratio, the share of a 0.65 V join still left after the track time and the share of the tap's level still missing after the divider turns on, all from a run of the rail_input bench at the same corner and in the same mismatch sample.

Offset cancellation and common-mode preset
------------------------------------------

The loop cancels the input offset of its OTA by an auxiliary input pair, as in the op-amp auto-zero circuit of the same reference (Appendix A, section A.4.5).
Without it an OTA offset ``vos`` reaches the code about 4.3 times, so 1.3 mV already costs 2.9 LSB.
The same idle time also presets the common-mode feedback, so that the first conversion after reset, after ``en`` rises or after a power-down starts with the output common mode at its target.

Auxiliary pair and hold capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA gains a second NMOS input pair (``azp``, ``azn``) whose drains join the main pair's at the folding nodes, with a tail of its own.
Its transconductance ``gm2`` is about a tenth of the main pair's ``gm1`` (the same current density at a tenth of the current), so the auxiliary gain is ``A2 = gm2·Rout ≈ A1/10``.
Like the main pair, the auxiliary pair inverts: a rise of ``azp`` lowers ``outp``.

``switched_caps`` holds the auto-zero hold capacitors and switches of each side:

.. list-table::
   :header-rows: 1

   * - element
     - connection
     - size
   * - ``caz`` p and n
     - top plate at ``azp`` (``azn``), bottom plate at ``vss``
     - 0.5 pF cap_cmim each
   * - az T-switch p and n
     - ``outp`` to ``azmp`` to ``azp`` (n side alike), two NMOS in series, gate ``az``
     - NMOS 8u/0.45u each
   * - az tie p and n
     - ``azmp`` (``azmn``) to ``vcm``, gate ``az``
     - PMOS 1u/0.4u, on while ``az`` is low

The T-switch keeps the outputs from coupling onto the held auxiliary gates.
A coupling ``Cx`` from ``outp`` onto a held ``azp`` closes a local auxiliary loop, and the OTA gain falls to ``A1/(1 + A2·Cx/Caz)``, so 0.1 fF across a single off switch already costs about 4 dB at 0.2 pF.
With its middle node tied to ``vcm``, the off T-switch leaves only the coupling of the drawn wires, which the layout keeps away from ``azp`` and ``azn``.

The earlier switch from ``outp`` to ``outn`` in idle is removed, since the auxiliary loop now sets the differential output during idle.
The switches on the b plates and on the summing nodes (``ch_cm``, ``ch_sum``, ``c1_cm``, ``c1_sum``, ``c2_sum``, ``idle``) see only the ``vcm`` level, so they become single NMOS devices of 10u/0.45u with no complement, which cuts the summing-node capacitance.

Auto-zero sequence
~~~~~~~~~~~~~~~~~~

The idle time before a conversion is C11 and C0 P1 to P3 (seven phases, 292 ns at 24 MHz).
``idle`` keeps both summing nodes at ``vcm`` throughout, as before.

.. list-table::
   :header-rows: 1

   * - phase
     - CMFB
     - az
     - outputs
   * - C11 P1, P2
     - preset: ``refresh`` and ``sense`` both on
     - off
     - each output held at ``vcm`` through its sense and refresh switches in series
   * - C11 P3, P4, C0 P1, P2
     - refresh and sense alternate as usual
     - on (early group)
     - free; the auxiliary loop sets them
   * - C0 P3
     - alternates
     - off, ``azp`` and ``azn`` hold
     - free, main inputs still at ``vcm``
   * - C0 P4 on
     - alternates
     - off
     - ``ch`` flipped around the OTA as before

With both CMFB switch pairs on, the bottom plates of the refresh capacitors join ``vcm`` to the outputs and their top plates join ``vbcm`` to ``cmc``.
The fixed sense capacitors then hold exactly ``vbcm − vcm``, their charge in steady state, whatever charge they started from.
While ``en`` is low the logic repeats C11, so the preset and the auto-zero repeat every four phases, and a conversion after any pause starts from both.
During reset the requests of C11 P1 apply, so the preset holds for the whole reset.

``az`` is an early group, so it opens about 0.5 ns before ``refresh`` and ``sense`` swap at the start of C0 P3 and before any charge from that swap reaches the outputs.

Charge equations
~~~~~~~~~~~~~~~~

During auto-zero the main inputs are both at ``vcm`` and the auxiliary inputs follow the outputs, so with the differential output ``vod``:

.. math::

   v_{od} = -A_1 v_{os1} - A_2 (v_{az} + v_{os2}), \qquad v_{az} = v_{od}

   v_{az} = -\frac{A_1 v_{os1} + A_2 v_{os2}}{1 + A_2}

where ``vos2`` is the offset of the auxiliary pair.
When ``az`` opens, its switches put a differential error ``Δv2`` onto the hold capacitors.
In the conversion that follows, with the main differential input ``vid``:

.. math::

   v_{od} = -A_1 \left(v_{id} + v_{os1}\right) - A_2 \left(v_{az} + \Delta v_2 + v_{os2}\right)
          = -A_1 \left(v_{id} + \frac{v_{os1}}{1 + A_2} + \frac{A_2}{A_1}\,\frac{v_{os2}}{1 + A_2}
            + \frac{A_2}{A_1}\Delta v_2\right)

so the offset left at the main input is ``vos1/(1 + A2)`` from the OTA and ``(A2/A1)·Δv2`` from the hold switches; the auxiliary pair's own offset is stored with the rest.
The channel charge of the T-switch depends on the held level, so ``Δv2`` follows ``vaz`` (about 1.8 % of it for a single 4u switch).
Since ``vaz ≈ −10·vos1``, the offset is over-cancelled by about 1.8 %, which leaves about 0.2 LSB at the code for ``vos1`` of 5 mV after the factor of 4.3, and 0.65 LSB at the 16.5 mV that the auxiliary pair can cancel.
The fixed-seed mismatch run of the whole converter (``codes_mismatch``) measures what remains.

Loop during auto-zero
~~~~~~~~~~~~~~~~~~~~~

The auxiliary loop is a unity-gain follower of ``gm2`` into the output load, which during idle is the CMFB capacitors, the comparator inputs, wiring and ``caz`` (about 0.45 pF a side), so its unity-gain frequency is about 35 MHz at 14 µA per device with 0.5 pF of ``caz``.
The T-switch (about 2.4 kΩ at ss_hot) and ``caz`` add a pole near 130 MHz, and the folding nodes one near 500 MHz.
The loop bench measures this loop in the C11 P4 configuration (``az_margin_*``).
The CMFB swaps ``refresh`` and ``sense`` at every edge, including the start of C0 P2, so the auxiliary loop has the 42 ns of C0 P2 to settle again, about ten time constants.
No comparator strobes between C11 P1 and C0 P4, so no kickback reaches the held value.

Auto-zero noise and power
~~~~~~~~~~~~~~~~~~~~~~~~~

The auxiliary pair adds ``gm2/gm1`` (a tenth) to the input-referred thermal noise power.
The auto-zero also stores a sample of the OTA's own noise and of the ``idle`` switches' noise, which stays for the whole conversion (about 47 to 86 µV rms at the main input), and the sampled noise of ``caz``, ``sqrt(2kT/Caz)`` (0.13 mV differential at 0.5 pF), reaches the main input divided by ten.
The auxiliary tail draws 28 µA (0.09 mW at 3.3 V), an eighth of that when slow.
