# snocycle

snocycle is a 10-bit algorithmic ADC on IHP SG13G2, the housekeeping converter of an optical-transceiver chip.
It converts at 500 kS/s from a 3.3 V analog supply, or at 62.5 kS/s with the slow pin high, over -40 to 95 C.
One recirculating loop samples the input once and then doubles the held residue and subtracts plus, minus or zero reference in every bit cycle.
The hold capacitor is flipped around the OTA to sample, and the doubling hands one capacitor's charge back onto itself, so neither step depends on a capacitor ratio.
Two comparators at plus and minus Vref/4 give 1.5 bits a cycle, and a shift-and-add in the logic corrects the redundant digits into the code.
The analog blocks are hand-written SPICE on sg13_hv devices and cap_cmim, and the logic is SystemVerilog that runs inside the same ngspice run through d_cosim and Icarus.

```
            vrefp vrefn vcm                       ibias   slow
               |    |    |                          |       |
 vinp ---+  +--+----+----+-------------------+   +--+--+    |
 vinn ---+--| switched_caps (ch, c1, c2)     |   | bias|    |
            |   sump/sumn        outp/outn   |   +--+--+    |
            |     +-----[ ota ]-----+        |      | vb*   |
            |     |       cmc       |        |<-----+       |
            |     |    [ cmfb ]-----+        |              |
            +-----+-----------------+--------+              |
                                    |  outp/outn            |
                   thresholds --> [comparator hi] --cmp_hi--+--> snocycle_control --> code[9:0], valid
                   (taph, tapl)   [comparator lo] --cmp_lo--+    (d_cosim, Icarus)
                                        ^ strobe                      | requests (DVDD)
                                        |                             v
                         phase_generator (level shifters, non-overlap, strobe = req and clk low) <-- clk
```

## Results

| figure | limit | value | run |
|---|---|---|---|

## Blocks

| block | file | contents |
|---|---|---|
| ota | cells/ota.sp | NMOS-input folded cascode, common-mode control on the output sinks |
| cmfb | cells/cmfb.sp | switched-capacitor common-mode feedback, refresh in P1 and P3, sense in P2 and P4 |
| switched_caps | cells/switched_caps.sp | ch, c1 and c2 of 1.0 pF a side with transmission gates (cells/transmission_gate.sp) |
| comparator | cells/comparator.sp | StrongARM latch with a signal and a threshold pair, SR latch at DVDD |
| thresholds | cells/thresholds.sp | rhigh ladder with taps at vcm ± Vref/8, 2 pF on each tap |
| bias | cells/bias.sp | mirrors and cascode levels from the 10 µA pin, 8:1 cut when slow |
| phase_generator | cells/phase_generator.sp | a level shifter (cells/level_shifter.sp), non-overlap delay and driver for every switch group |
| loop, snocycle | cells/loop.sp, cells/snocycle.sp | wiring only |
| logic | rtl/snocycle_control.sv | switch-group sequence, decisions, code = (acc + 2048) >> 2 |
| model | model/snocycle_model.sv | real-number model of the loop and comparators around the same logic |

## Use

Two commands do the whole set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `make convert` | builds the logic and runs the whole converter at the typical corner on the eight DC inputs of tests/cases/convert_inputs.txt, printing each code and the worst error |
| `make check` | builds the logic and the model, runs the measurement tests (`tclsh tests/run.tcl`) and then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages that these use and calls `make check`.

## Sign-off

snocycle needs the sign-off command `signoff`, which is installed on this machine kind.
`signoff run signoff/snocycle.toml` runs every bench at the corners of the locked limits (tt, ss_cold, ss_hot, ff_cold), the mismatch samples and the planted faults, and holds each figure to the specification.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every row, part and fault not built or not met yet, with its reason.
