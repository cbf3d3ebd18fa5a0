snocycle datasheet
==================

snocycle is a 10-bit algorithmic analog-to-digital converter for IHP SG13G2, the housekeeping converter of an optical-transceiver chip.
It digitises laser bias, monitor-photodiode current and die temperature at 500 kS/s, or at 62.5 kS/s with ``slow`` high, from a 3.3 V analog supply and 1.2 V logic.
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
                   (level shifters, non-overlap)            (clk, rst_n, en)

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

Electrical characteristics
--------------------------

The table gives the least, the typical (tt) and the greatest value of each figure of the whole run of ``signoff/snocycle.toml`` in ``.ci/run`` on a clean clone of commit 55005b9, over the corners tt (3.3 V, 27 °C), ss_cold (3.0 V, -40 °C), ss_hot (3.0 V, 95 °C) and ff_cold (3.6 V, -40 °C), and over eight fixed-seed mismatch samples at tt where the row names them.
A figure from the model comes from the real-number model with parameters from block simulations at the same corner.
A figure from transistors is the whole converter in ngspice with its logic, with the residue loop and its bias from their extracted layouts (capacitance only), and the comparators, thresholds and phase generator from their schematics with estimated wire loads.
A figure from the extracted layout is a block bench on the extracted residue loop.
The noise in the SNDR figure is an estimate from .noise plus the sampled kT/C noise and the noise sample that the auto-zero stores, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

Typical performance
-------------------

.. figure:: plot_dnl_inl.png

   DNL and INL against code from the model at tt, from a noise-free ramp of 64 points a code.

.. figure:: plot_spectrum.png

   Output spectrum from the model at tt, 4096 points with a 248.9 kHz input at -0.5 dBFS and the estimated noise.

.. figure:: plot_loop_gain.png

   Loop gain and phase of the gain-of-two loop in P4 at 500 kS/s, tt, from the extracted residue loop.

.. figure:: plot_settling.png

   Differential output in C1 P4 at ss_hot for the largest step (input 0.13 of full scale with d0 = +1), from the whole converter with the extracted residue loop, and its difference from the final value.

.. figure:: loop_layout.png

   Layout of the OTA, the CMFB, the bias and the switched capacitors, from left to right.

The plots are generated files, written by ``make plots`` (``scripts/plots.tcl``, drawn by gnuplot from the output of the benches that it runs) on the circuits of commit 22c3e15, and the layout picture by ``make layout-png`` (``layout/png.py``).
The table of characteristics is a generated file too, written by ``make characteristics`` (``scripts/characteristics.tcl``) from the figures of the whole run named in it.
