snocycle datasheet
==================

snocycle is a 10-bit algorithmic analog-to-digital converter for IHP SG13G2, the housekeeping converter of an optical-transceiver chip.
It digitises laser bias, monitor-photodiode current and die temperature at 500 kS/s, or at 62.5 kS/s with ``slow`` high, from a 3.3 V analog supply and 1.2 V logic, and draws only leakage in power-down while ``clk`` runs or is stopped high.
With ``rail`` high it reads a supply rail on ``vrail`` through an on-chip divider by two instead.
One recirculating loop samples the differential input once and then, in every bit cycle, doubles the held residue and subtracts plus, minus or zero reference.
The sample-and-hold flips its hold capacitor around the OTA, and the doubling hands one capacitor's charge back onto itself, so neither step depends on a capacitor ratio.
Two comparators at plus and minus Vref/4 give 1.5 bits a cycle, and a shift-and-add in the logic corrects the redundant digits.
Before each conversion an auxiliary input pair of the OTA stores the voltage that cancels its offset, and the common-mode feedback is preset, so the first conversion after reset or after ``en`` rises is as accurate as any other.
All figures are untrimmed.

Block diagram
-------------

.. code-block:: text

                vrefp vrefn vcm                          ibias    slow
                   |     |    |                            |        |
    vinp ---+   +--+-----+----+---------------------+   +--+---+    |
    vinn ---+---| switched capacitors ch, c1, c2    |   | bias |<---+
                |   and auto-zero hold capacitors   |   +--+---+    |
                |       +------[ OTA ]------+       |      |        |
                |       |    [ CMFB ]       |       |<-----+        |
                +-------+-------------------+-------+               |
                                    | residue                       |
             thresholds ----> [comparator +Vref/4] ----+            |
             vcm +/- Vref/8   [comparator -Vref/4] ----+            |
                                    ^ strobe           v            v
                   phase generator <--- switch requests --- control logic ---> code[9:0], valid
                   (level shifters, non-overlap)            (clk, rst_n, en, pd)

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - pin
     - direction
     - function
   * - ``avdd``
     - supply
     - analog supply, 3.0 to 3.6 V
   * - ``dvdd``
     - supply
     - logic supply, 1.08 to 1.32 V
   * - ``vss``
     - supply
     - ground of both supplies
   * - ``vinp``, ``vinn``
     - analog in
     - differential input, each 1.65 V ± 0.5 V at full scale
   * - ``vrefp``, ``vrefn``
     - analog in
     - references, 2.15 V and 1.15 V, so Vref = 1.0 V; the threshold ladder draws less than 1 µA
   * - ``vcm``
     - analog in
     - common-mode reference, 1.65 V; the sampling and zero reference and the CMFB target
   * - ``vrail``
     - analog in
     - the monitored rail, 0 to 3.63 V whatever ``avdd`` is; draws the divider current while ``rail`` is high and ``pd`` low
   * - ``ibias``
     - analog in
     - bias current, 10 µA into the pin
   * - ``clk``
     - digital in
     - 24 MHz at 500 kS/s, 3 MHz at 62.5 kS/s, DVDD levels
   * - ``rst_n``
     - digital in
     - asynchronous reset, low active; released through two flip-flops
   * - ``en``
     - digital in
     - conversions run while high; synchronised by two flip-flops
   * - ``slow``
     - digital in
     - high selects 62.5 kS/s, which cuts every bias current to an eighth
   * - ``pd``
     - digital in
     - power-down while high; static, synchronised by two flip-flops in the logic
   * - ``rail``
     - digital in
     - high selects ``vrail`` instead of ``vinp`` and ``vinn``; static, synchronised by two flip-flops and applied at the start of C11
   * - ``code[9:0]``
     - digital out
     - result, offset binary, held from ``valid`` until the next ``valid``
   * - ``valid``
     - digital out
     - high for one clock when a new ``code`` is present

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - condition
     - minimum
     - typical
     - maximum
     - unit
   * - analog supply ``avdd``
     - 3.0
     - 3.3
     - 3.6
     - V
   * - logic supply ``dvdd``
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -40
     - 27
     - 95
     - °C
   * - differential input (vinp - vinn)
     - -1.0
     -
     - 1.0
     - V
   * - clock at 500 kS/s (62.5 kS/s)
     -
     - 24 (3)
     -
     - MHz
   * - bias current into ``ibias``
     -
     - 10
     -
     - µA

An input beyond full scale gives code 0 or 1023, never a wrapped code.
The transfer is code = floor(512·(1 + (vinp - vinn)/Vref)), clipped to 0 and 1023, and the logic's transitions lie 1/8 LSB below those of that ideal transfer.

Timing
------

A conversion takes twelve bit cycles of four clocks each, 48 clocks in all (2 µs at 24 MHz).
The input is tracked during C11 and the first three phases of C0 and sampled at the clock edge that ends C0 P3.
Each later cycle doubles the residue and subtracts the reference picked by the decision of the cycle before, and the comparators are strobed in the second half of P4, while ``clk`` is low.
The logic registers each decision at the edge that ends P4 and adds it one clock later, so ``code`` and ``valid`` change at the edge that ends C11 P1 and ``valid`` stays high for one clock.

.. code-block:: text

    clk    _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_ ... _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
    cycle  |  C11 (track, auto-zero) |  C0        |  C1 ... C10        | C11
    phase  | P1 | P2 | P3 | P4 | P1 | P2 | P3 | P4 | P1 ..        | P4 | P1 | P2 | P3 | P4
    track  ^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^|___________________ ... ___|^^^^^^^^^^^^^^^
    strobe _____________________________________________|^|___ ... ___|^|____________________
    valid  _________________________________________________ ... ___________|^^^^|_________
    code   ==== previous ===================================== ... ===========X== new =====

After reset, or after ``en`` rises, the first conversion starts once ``rst_n`` and ``en`` have passed their two-stage synchronisers and a whole C11 has run with ``en`` high, about ten clocks after ``rst_n`` rises with ``en`` high.
While ``en`` is low the logic repeats C11, so the CMFB preset and the auto-zero run every four clocks, and the conversion after a pause of any length starts from both.
The requests of the logic must reach the phase generator within 1.5 ns of the ``clk`` pin, and within 0.2 ns of each other, each from a driver at least as strong as sg13g2_buf_2: a request pin loads its driver like 13 to 28 fF to half of DVDD, and when low it takes the charge of its level shifter's output node.

Logic and analog macro
----------------------

The converter is two macros, the conversion logic on sg13g2_stdcell at DVDD and the analog macro at AVDD, joined by the nets below.
Every request is a DVDD level from a flip-flop of its own, buffered by sg13g2_buf_2, that changes only at rising clock edges.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - net
     - direction
     - function
   * - ``clk``
     - to both
     - the clock pin, to the logic and to the phase generator, which makes the strobe from its low half
   * - ``slow_req``
     - to analog
     - the ``slow`` pin, level-shifted in the phase generator to select the bias
   * - ``pd``
     - to both
     - the ``pd`` pin, level-shifted in the phase generator to switch the bias off, and in rail_input to switch the divider off
   * - ``rail_sel``
     - to analog
     - the synchronised ``rail`` pin, from a flip-flop of its own that changes only at the edge that starts C11; drives the rail_input selector and divider like about 50 fF
   * - ``vrail``
     - to analog
     - the ``vrail`` pin, to the divider in rail_input
   * - ``track_req`` to ``c2_cm_req`` (13 nets), ``idle_req``, ``az_req``
     - to analog
     - one request a switch group of the residue loop (``doc/architecture.rst``)
   * - ``refresh_req``, ``sense_req``
     - to analog
     - the CMFB capacitor swap, both high for the preset
   * - ``strobe_req``
     - to analog
     - high through P4 of C0 to C10; the comparators evaluate while it and ``clk`` low coincide
   * - ``cmp_hi``, ``cmp_lo``
     - to logic
     - comparator outputs at DVDD, valid from about 1 ns after the strobe to the end of P4

Power-down and power-up
-----------------------

While ``pd`` is high the bias cell disconnects its diode from ``ibias``, pulls that pin to ``vss`` and clamps every bias level to its off rail, so the OTA, its auxiliary pair and the CMFB carry no current, and the logic holds every request static, so the phase generator does not switch even if ``clk`` keeps running.
While ``pd`` is high, ``clk`` must keep running or be stopped high.
The strobe node is driven only through ``clk``, so with ``clk`` held low since ``avdd`` rose it floats, and the supply ramp and leakage decide where it settles.
Anywhere from 0.75 to 2.25 V it turns on the comparators, and the avdd current in power-down then fails the 1 µA row at the slow corners: 4.9 to 191 µA at ss_hot and up to 410 µA at ss, −40 °C, with avdd at 3.6 V and dvdd at 1.08 V, against 0.0034 µA with ``clk`` stopped high at ss_hot.
Left floating after the startup bench's supply ramp, it settled at 0.55 V at ss_hot, where the current was 0.37 µA, and latched high at the cold corner and at tt.
These figures come from runs by hand of the startup deck on commit 3cfc910, on transistors with the loop and bias extracted and the other blocks from their schematics, with ``pd`` high and ``clk`` at 0 V from power-up and the deck's inputs, and strobe either left free or forced through 1 Ω on a 20 µs ramp; left free at ss_hot and at the cold corner, with both inputs at ``vcm`` and ``vrail`` at 3.3 or 3.63 V, it settled the same; no bench of the project runs this case.
In power-down the current of the bias source flows into ``ibias`` and to ``vss``, so the source should be powered down with the converter.
The threshold ladder stays across the reference pins.
``code`` keeps its last value and ``valid`` stays low.
When ``pd`` falls, the logic waits 24 clocks for the bias to settle, then runs the C11 preset and auto-zero, so the first conversion after a power-down is as accurate as the first after reset.
The wake time counts clocks, and the slow speed divides both the bias currents and the clock by eight, so it is 3.22 µs from ``pd`` falling to the first ``valid`` at 500 kS/s (startup bench at all four corners, the whole run of commit dca0724); at 62.5 kS/s the same count of clocks applies, which has not been simulated.

After ``avdd`` and the references rise, the threshold ladder's taps settle through their 2 pF decoupling capacitors.
With the references and inputs rising with ``avdd`` in 1 µs, the threshold is within 10 mV of Vref/4 from 0.63 to 1.29 µs after ``avdd`` passes 90 % (startup bench, the whole run of commit dca0724), and a conversion started after that time sees thresholds well inside their ±Vref/8 budget.
An earlier conversion still gives its code, since the redundancy tolerates a threshold up to Vref/4 from its place: after a 40 ns ramp the first strobe came 32 to 91 mV short of Vref/4 and every code was right (convert, same run).

Rail-monitor range
------------------

With ``rail`` high the converter reads the supply rail on ``vrail`` instead of the differential input.
An rppd divider halves ``vrail``, and a static selector in front of the switched capacitors connects the sampling network to the divider's tap and ``vcm`` instead of ``vinp`` and ``vinn``.
The code is floor(512·(1 + (vrail/2 − vcm)/Vref)), so with ``vcm`` at 1.65 V and Vref at 1.0 V one code is 3.906 mV of ``vrail``, the range spans 1.3 to 5.3 V, and 3.0, 3.3 and 3.6 V give codes 435, 512 and 588.
The reading follows ``vcm`` and Vref as they are supplied, like every code.
Note that 3.3 V lies exactly on the ideal transition into code 512, which the logic places 1/8 LSB lower, so a reading 0.2 LSB low gives 511.

The divider is switched at its top by a PMOS whose n-well and gate driver sit on ``vrail``, so ``vrail`` may lie anywhere from 0 to 3.63 V whatever ``avdd`` is.
It draws its current from ``vrail`` only while ``rail`` is high and ``pd`` low.
With ``avdd`` down only ``pd`` holds the divider off, so ``pd`` must be high whenever ``avdd`` is absent.

The logic passes the synchronised ``rail`` to the selector and divider only at the start of C11, so the divider turns on at the start of tracking and the tap settles within the seven-phase track time.
A change of ``rail`` drops the conversion in flight, as a dip of ``en`` does, so ``valid`` never marks a code that mixes the two inputs, and the first code of the new input comes from the first conversion that starts after the selector has switched.
That conversion is also the first after the divider turns on, and it reads lower than a later one while the tap still settles: at tt and 3.3 V the fractional code was 511.79 in the run below, and 512.05 in a rail bench run on commit a3a939d in which ``rail_sel`` was tied to the ``rail`` pin, so that the divider was on from the start.

Every figure below comes from the whole run of ``signoff/snocycle.toml`` in ``.ci/run`` on a clean clone of commit dca0724.
Each transistor reading is the first conversion after reset with ``rail`` high, so the divider turns on as the conversion's C11 starts.
The model takes the divider's ratio and the tap's settling from a run of the rail_input bench at the same corner and in the same mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - source
   * - code at 3.3 V (fractional code)
     - 511 (511.79)
     - 511 (511.60)
     - 511 (511.82)
     - 512 (512.24)
     - transistors, rail
   * - codes at 3.0 and 3.6 V (fractional codes)
     - 435, 588 (435.07, 588.73)
     -
     -
     -
     - transistors, rail
   * - codes at 3.0, 3.3 and 3.6 V
     - 435, 512, 588
     - 435, 511, 588
     - 435, 511, 588
     - 435, 512, 588
     - model
   * - codes at 3.0, 3.3 and 3.6 V, eight mismatch samples at tt
     - 434 to 435, 511 to 512, 588 to 589
     -
     -
     -
     - model
   * - divider ratio from one half
     - −37 ppm
     - −69 ppm
     - −132 ppm
     - +19 ppm
     - rail_input bench in the model
   * - divider ratio from one half, eight mismatch samples at tt
     - −745 to +193 ppm
     -
     -
     -
     - rail_input bench in the model
   * - divider current, ``rail`` high, ``vrail`` 3.6 V
     - 33.66 µA
     - 30.89 µA
     - 30.20 µA
     - 37.74 µA
     - transistors, rail
   * - current from ``vrail``, the inputs, both supplies and the logic pins, ``rail`` low or ``pd`` high, ``vrail`` 3.63 V
     - 0.68 nA
     - 0.48 nA
     - 1.42 nA
     - 0.86 nA
     - transistors, rail

Every reading is within 1 LSB of its ideal code (at most 4 LSB, ±0.5 % of 3.3 V), and model and transistors agree within 1 LSB on every rail code that both convert.
The SFF-8472 diagnostic interface of pluggable transceivers asks for the supply voltage within ±3 %, which leaves room for the tolerance of the ``vcm`` and reference that the chip supplies.
Readings at 62.5 kS/s have not been simulated.

Reset
-----

``rst_n`` clears the logic asynchronously and is released through two flip-flops.
Every output reaches its reset value within 1.64 ns of ``rst_n`` falling at the slow corner and 0.67 ns at the fast one (gate-level reset test of the routed netlist with the flow's SDF, flow bench of the whole run of commit dca0724).
During reset the requests of C11 P1 apply, so the CMFB preset holds for the whole reset.

Area
----

The drawn cells of the residue loop and the bias take 0.067 mm² in their bounding boxes (``make layout``, measured in Magic): the switched capacitors 245.8 × 150.3 µm, the OTA 137.1 × 116.2 µm, the bias 122.2 × 105.1 µm and the CMFB 37.0 × 47.5 µm.
The comparators, the threshold ladder, the phase generator and rail_input are not drawn yet and are not included; the ladder's two 2 pF decoupling capacitors alone take about 2700 µm².

Electrical characteristics
--------------------------

The table gives the least, the typical (tt) and the greatest value of each figure of the whole run of ``signoff/snocycle.toml`` in ``.ci/run`` on a clean clone of commit dca0724, over the corners tt (3.3 V, 27 °C), ss_cold (3.0 V, -40 °C), ss_hot (3.0 V, 95 °C) and ff_cold (3.6 V, -40 °C), and over eight fixed-seed mismatch samples at tt where the row names them.
A figure from the model comes from the real-number model with parameters from block simulations at the same corner.
A figure from transistors is the whole converter in ngspice with its logic, with the residue loop and its bias from their extracted layouts (capacitance only), and the comparators, thresholds, phase generator and rail_input from their schematics with estimated wire loads between and inside them.
DNL and INL come from a ramp of 64 points a code, so a figure at or below 1/64 LSB is given as that bound.
A figure from the extracted layout is a block bench on the extracted residue loop.
The noise in the SNDR figure is an estimate from .noise plus the sampled kT/C noise and the noise sample that the auto-zero stores, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

The next table gives figures at each corner from the bench logs of the same run, the supply power of both speeds among them.
dvdd power includes the 18 request drivers of the benches, each the output stage of the flow's sg13g2_buf_2, since the logic's own power is not simulated.

.. include:: corners.rst

Typical performance
-------------------

.. figure:: plot_dnl_inl.png

   DNL and INL against code from the model at tt, from a noise-free ramp of 64 points a code.

.. figure:: plot_spectrum.png

   Output spectrum from the model at tt, 4096 points with a 248.9 kHz input at -0.5 dBFS and the estimated noise.

.. figure:: plot_loop_gain.png

   Loop gain and phase of the gain-of-two loop at tt in P3 at 500 kS/s, the case that sets the phase margin there (66.4°), from the extracted residue loop.

.. figure:: plot_settling.png

   Differential output in C1 P4 at ss_hot for the largest step (input 0.13 of full scale with d0 = +1), from the whole converter with the extracted residue loop, and its difference from the final value.

.. figure:: loop_layout.png

   Layout of the OTA, the CMFB, the bias and the switched capacitors, from left to right.

The plots are generated files, written by ``make plots`` (``scripts/plots.tcl``, drawn by gnuplot from the output of the benches that it runs) on commit dca0724, with the selector in front of the loop (the loop-gain plot came out the same as before, since the loop bench does not contain the selector), and the layout picture by ``make layout-png`` (``layout/png.py``).
The table of characteristics is a generated file too, written by ``make characteristics`` (``scripts/characteristics.tcl``) from the figures of the whole run named in it.
