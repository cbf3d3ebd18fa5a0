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

Every figure below comes from the schematic with estimated wire loads, since no block is drawn yet.
The corner figures come from the whole `signoff run signoff/snocycle.toml` (schematic, corners tt, ss_cold, ss_hot and ff_cold), the model figures from its model bench, and the design-aid figures from `signoff sim` of the comparator and phase benches at each corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| codes from ideal, eight DC inputs | ≤ 3 LSB | 1 | 8 (missed) | 12 (missed) | 1 | transistors, convert |
| analog power, 500 kS/s | ≤ 4.5 mW | 2.40 | | | | transistors, convert |
| analog power, 62.5 kS/s (stretch) | ≤ 1.0 mW | 0.347 | | | | transistors, convert |
| OTA DC gain | ≥ 76 dB | 80.9 | 80.9 | 80.0 | 81.8 | schematic, ota |
| settling 35 ns into each transfer phase | ≤ 1 mV | 0.085 | 0.47 | 1.98 (missed) | 0.011 | schematic, settle |
| phase margin, gain-of-two loop | ≥ 55° | 77.9 | 80.8 | 81.1 | 74.9 | schematic, loop |
| phase margin, common-mode loop | ≥ 45° | 91.8 | 91.8 | 92.0 | 91.7 | schematic, loop |
| output common mode after start-up | ≤ 50 mV | 27.3 | 20.1 | 20.6 | 31.6 | transistors, startup |
| DNL | ≤ 0.8 LSB | 0.063 | 0.063 | 0.063 | 0.063 | model |
| INL (stretch) | ≤ 1 LSB | 0.075 | | 0.092 | 0.076 | model |
| SNDR, 248.9 kHz at -0.5 dBFS | ≥ 57 dB | 60.85 | | 60.64 | 61.05 | model |
| DNL, eight mismatch samples at tt | ≤ 0.8 LSB | 0.047 to 0.063 | | | | model |
| SNDR, eight mismatch samples at tt | ≥ 57 dB | 60.81 to 60.98 | | | | model |
| model against transistors | ≤ 1 LSB | 1 | 8 (missed) | 12 (missed) | 1 | model and convert |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |

The DNL of 0.063 LSB is the resolution of a ramp of 64 points a code (4/64 LSB), so the finite-gain error lies below it.
The noise in the SNDR run is an estimate from .noise of the P4 loop plus the sampled kT/C of ch (208 µV rms at tt, 245 µV at ss_hot), because ngspice has no periodic noise analysis.
At the slow corners the full-scale inputs at 500 kS/s convert 8 to 12 LSB short (27 and 977 in place of 15 and 988 at ss_hot), while the other inputs stay within 4 LSB at ss_hot and 2 LSB at ss_cold. The model does not show this, and the cause is still open.

| design aid | tt | ss_cold | ss_hot | ff_cold | budget |
|---|---|---|---|---|---|
| comparator threshold error, mV | 0.1 | 0.1 | 0.1 | 0.1 | ≤ 125 (resolution 1 mV, no mismatch) |
| comparator decision delay, ns | 0.58 | 0.57 | 0.84 | 0.41 | ≤ 10 at ss_cold |
| kickback at the OTA output, differential and common mode, mV | 0.76, 2.5 | 0.79, 2.3 | 0.72, 2.2 | 0.78, 2.9 | ≤ 3, ≤ 20 |
| threshold tap step per strobe, mV | 3.2 | 2.6 | 2.7 | 3.9 | ≤ 5 |
| ladder current, µA | 0.51 | 0.35 | 0.48 | 0.59 | ≤ 1 |
| non-overlap, ns | 1.50 | 1.78 | 1.85 | 1.19 | ≥ 1.0 at ff_cold |
| early lead, ns | 0.53 | 0.77 | 0.22 | 0.63 | ≥ 0.5 at ff_cold |
| clock edge to switch gate, ns | 3.86 | 4.89 | 4.87 | 3.13 | ≤ 6 at ss_cold |
| strobe start after the start of P4, ns | 21.97 | 22.21 | 22.66 | 21.57 | in the second half (20.83) |

The phase bench was also run at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V, where the level shifters are hardest to flip: non-overlap 1.82 ns, early lead 0.72 ns and delay 4.81 ns.
The comparator's kickback is measured against a 1 kΩ and 2 pF stand-in for the closed-loop OTA, and the settle bench runs both comparators strobing into the real loop.

One conversion at 500 kS/s took 103.5 s at tt and the whole convert bench 910 s, as ngspice's analysis time in a `signoff sim signoff/snocycle.toml convert --corner tt` run with eight simulations on eight cores, against budgets of 90 s and 15 minutes. In the whole `signoff run`, where every bench prints the CPU time of its own ngspice processes (`cpu_s`), one conversion took 107 to 131 s of CPU and convert 945 to 1118 s a corner, with settle at 950 to 1060 s. The causes and the steps taken are in doc/failures.md.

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

## Open items

signoff/pending lists each open item with its reason. In short:

| item | state |
|---|---|
| codes and model agreement at ss_cold and ss_hot | full-scale inputs at 500 kS/s convert 8 to 12 LSB short, cause not found |
| settling at ss_hot | 1.98 mV against 1 mV, with the summing node at about 0.9 pF against its 0.3 pF budget |
| CPU time of a conversion | above the 90 s budget |
| OTA offset | reaches the code about 4.3 times, with no cancellation or budget yet |
| drawn loop, extraction, DRC and LVS | not drawn |
| logic through the stock OpenROAD flow | not run |
| datasheet, planted faults in the model, layout and logic | not built |
