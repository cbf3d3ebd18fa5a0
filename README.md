# snocycle

snocycle is a 10-bit algorithmic ADC on IHP SG13G2, the housekeeping converter of an optical-transceiver chip.
It converts at 500 kS/s from a 3.3 V analog supply, or at 62.5 kS/s with the slow pin high, over -40 to 95 C.
One recirculating loop samples the input once and then doubles the held residue and subtracts plus, minus or zero reference in every bit cycle.
The hold capacitor is flipped around the OTA to sample, and the doubling hands one capacitor's charge back onto itself, so neither step depends on a capacitor ratio.
Two comparators at plus and minus Vref/4 give 1.5 bits a cycle, and a shift-and-add in the logic corrects the redundant digits into the code.
Before each conversion an auxiliary input pair of the OTA stores the voltage that cancels the OTA's offset, and the common-mode feedback is preset, so the first conversion after reset or after en rises is right on its own (doc/architecture.rst).
The analog blocks are hand-written SPICE on sg13_hv devices and cap_cmim, the residue loop and its bias are drawn in Magic from the kit's device generators, and the logic is SystemVerilog that runs inside the same ngspice run through d_cosim and Icarus.

```
            vrefp vrefn vcm                       ibias   slow
               |    |    |                          |       |
 vinp ---+  +--+----+----+-------------------+   +--+--+    |
 vinn ---+--| switched_caps (ch, c1, c2, caz)|   | bias|    |
            |   sump/sumn  azp/azn outp/outn |   +--+--+    |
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

![layout of ota, cmfb, bias and switched_caps](doc/loop_layout.png)

The picture shows, from left to right, the drawn ota, cmfb, bias and switched_caps (`make layout-png` writes it from the cells that `make layout` draws).

## Results

The residue loop (ota, cmfb, switched_caps) and bias are simulated from their extracted layouts (capacitance only), and the comparators, thresholds and phase generator from their schematics with estimated wire loads.
The corner figures come from the whole `signoff run signoff/snocycle.toml` in `.ci/run` on a clean clone with eight cores, run on the circuits of this page (corners tt, ss_cold, ss_hot and ff_cold, eight fixed-seed mismatch samples at tt). signoff labels the figures of its command benches (convert, offset, model) "on the schematic", while their netlists hold the extracted loop.

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| codes from ideal, eight DC inputs | ≤ 3 LSB | 0 | 0 | 0 | 0 | transistors, convert |
| analog power, 500 kS/s | ≤ 4.5 mW | 2.75 | | | | transistors, convert |
| analog power, 62.5 kS/s (stretch) | ≤ 1.0 mW | 0.389 | | | | transistors, convert |
| OTA DC gain | ≥ 76 dB | 82.4 | 81.8 | 81.1 | 82.6 | extracted, ota |
| settling 35 ns into each transfer phase | ≤ 1 mV | 0.020 | 0.069 | 0.447 | 0.025 | extracted, settle |
| phase margin, gain-of-two loop | ≥ 55° | 73.7 | 71.8 | 71.0 | 70.2 | extracted, loop |
| phase margin, common-mode loop | ≥ 45° | 88.9 | 89.7 | 90.5 | 88.5 | extracted, loop |
| output common mode after start-up | ≤ 50 mV | 33.3 | 22.7 | 42.4 | 40.8 | transistors, startup |
| DNL | ≤ 0.8 LSB | 0.047 | 0.047 | 0.063 | 0.047 | model |
| INL (stretch) | ≤ 1 LSB | 0.067 | 0.067 | 0.076 | 0.065 | model |
| SNDR, 248.9 kHz at -0.5 dBFS | ≥ 57 dB | 60.99 | 61.02 | 60.66 | 61.13 | model |
| DNL, eight mismatch samples at tt | ≤ 0.8 LSB | 0.047 in every sample | | | | model |
| SNDR, eight mismatch samples at tt | ≥ 57 dB | 60.90 to 61.03 | | | | model |
| codes from ideal, eight mismatch samples at tt, input 0.930664 | ≤ 3 LSB | 0 in every sample | | | | transistors, offset |
| model against transistors | ≤ 1 LSB | 0 | 0 | 0 | 0 | model and convert |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| drawn OTA gain (signoff/loop.toml) | ≥ 76 dB | 82.4 | 81.8 | 81.1 | 82.6 | extracted, ota |

Every one of the eight DC inputs converted to its ideal code at all four corners, and the model gave the same codes.
The DNL is the resolution of a ramp of 64 points a code (3/64 to 4/64 LSB), so the finite-gain error lies below it.
The noise in the SNDR run is an estimate from .noise of the P4 loop plus the sampled kT/C of ch, because ngspice has no periodic noise analysis, and it leaves out the noise sample that the auto-zero stores.
Each conversion is the first after reset, so it starts from the CMFB preset and the first auto-zero. The output common mode just before the C0 P4 strobe was within 17.4 mV of vcm at every corner (`cm_c0_worst_mv`), and in the startup bench within 11.6 mV at the first conversion that starts after the 1 µs supply ramp (`cm_first_c0_mv`).

| design aid | tt | ss_cold | ss_hot | ff_cold | budget |
|---|---|---|---|---|---|
| auto-zero loop margin, C11 P4, worst of both speeds | 81.7° | 79.6° | 79.0° | 82.3° | none stated |
| non-overlap, ns | 1.69 | 2.75 | 1.83 | 1.22 | ≥ 1.0 at ff_cold |
| early lead, ns | 0.68 | 0.65 | 0.66 | 0.67 | ≥ 0.5 at ff_cold |
| clock edge to switch gate, half and 90 % swing, ns | 3.88, 4.21 | 5.27, 5.58 | 4.53, 4.90 | 3.28, 3.56 | ≤ 6 at ss_cold |
| strobe start after the start of P4, ns | 21.5 | 21.85 | 21.94 | 21.32 | in the second half (20.83) |
| strobe end after the clock rises at the end of P4, ns | 0.40 | 0.55 | 0.53 | 0.29 | none stated |
| phase generator power, µW | 462 | 324 | 268 | 779 | 600 at tt |

The phase figures come from `signoff sim signoff/snocycle.toml phase` at each corner, with every gate loaded by its real switch devices, and the auto-zero margins from the loop bench in the whole run (extracted), which prints them apart from the locked rows.
The comparator and thresholds have not changed since the first landing, whose comparator bench gave a threshold error of 0.1 mV, a decision delay of 0.41 to 0.84 ns and kickback of 0.72 to 0.79 mV differential and 2.2 to 2.9 mV common mode at the four corners.
The strobe ends up to 0.57 ns after the clock edge, because its clk-gated NMOS conducts only near the top of the edge at -40 C. The comparators hold their decision in the SR latch, so this does no harm.

One conversion at 500 kS/s took 349 to 456 s of CPU in the whole run (`cpu_conversion_s`, 369 at ss_hot, 411 at ss_cold, 417 at tt and 456 at ff_cold), against an aim of 120 s, because the extraction gives every finger of the OTA a device of its own. On the schematic it took 235 s at tt. The whole of .ci/run took 66 minutes on eight cores against the 30 minutes aimed at (about 65 of them in `signoff run signoff/snocycle.toml`), and its first attempt stopped at bench time-outs (doc/failures.md).

## Crossings

Outside CI, `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, and one conversion at slow process, -40 C, AVDD 3.6 V and DVDD 1.08 V.
The corners are defined in signoff/work_crossings.toml, which CI leaves out.

| bench | ss, -40 C, AVDD 3.6 V, DVDD 1.08 V | ff, 95 C, AVDD 3.0 V | ff devices, wcs passives | ss devices, bcs passives |
|---|---|---|---|---|
| ota gain, dB (at ±0.5 V offset) | 82.7 (81.7) | 81.1 (73.6) | 82.5 (81.4) | 82.2 (81.0) |
| loop margin, differential and common mode | 74.4°, 88.1° | 71.9°, 89.9° | 74.6°, 88.7° | 72.4°, 89.1° |
| auto-zero loop margin | 83.0° | 79.9° | 82.2° | 81.1° |
| comparator threshold error, mV, and delay, ns | 0.10, 0.50 | 0.10, 0.69 | 0.10, 0.51 | 0.10, 0.66 |
| comparator kickback, differential and common mode, mV | 0.78, 2.4 | 0.74, 2.6 | 0.76, 2.7 | 0.75, 2.3 |
| phase generator non-overlap, lead, delay, ns | 2.93, 0.61, 5.36 | 0.47 (missed), 0.73, 2.83 | 2.10, 0.78, 4.51 | 1.09, 0.59, 3.30 |
| one conversion, input 0.930664 | code 988 (ideal 988) | | | |

The comparator columns and the conversion ran before the last change of the OTA tail current and of the capacitor placement; the other rows ran on the circuits of this page.
At fast process, 95 C and AVDD 3.0 V the non-overlap of the phase generator falls to 0.47 ns against the 1.0 ns budgeted at ff_cold, because the rhigh turn-on delay shrinks when hot while the fast pull-downs turn the early groups off sooner. No switch pair overlapped there (`mismatches` 0), but the case is listed in signoff/pending.
At slow process and -40 C with AVDD 3.6 V the P2 operating point of the loop bench failed until the bench set a 1 TΩ shunt (doc/failures.md).

## Blocks

| block | file | contents |
|---|---|---|
| ota | cells/ota.sp | NMOS-input folded cascode with an auto-zero input pair at a tenth of the main gm, common-mode control on the output sinks |
| cmfb | cells/cmfb.sp | switched-capacitor common-mode feedback, refresh in P1 and P3, sense in P2 and P4, both in the preset |
| switched_caps | cells/switched_caps.sp | ch, c1 and c2 of 1.0 pF a side, single NMOS switches on the b plates and summing nodes, transmission gates (cells/transmission_gate.sp) on the a plates, 0.5 pF auto-zero hold capacitors behind T-switches |
| comparator | cells/comparator.sp | StrongARM latch with a signal and a threshold pair, SR latch at DVDD |
| thresholds | cells/thresholds.sp | rhigh ladder with taps at vcm ± Vref/8, 2 pF on each tap |
| bias | cells/bias.sp | mirrors and cascode levels from the 10 µA pin, 8:1 cut when slow |
| phase_generator | cells/phase_generator.sp | a four-transistor level shifter (cells/level_shifter.sp) and two inverters for every switch group, rppd delays for non-overlap and early lead, strobe gated by clk |
| loop, snocycle | cells/loop.sp, cells/snocycle.sp | wiring only |
| layout | layout/loop.tcl, layout/merge_fingers.tcl | Magic script that draws ota, cmfb, bias and switched_caps from the kit's device generators, with device sizes and nets read from the schematics, and the script that merges the fingers of signoff's extraction into one device each for simulation |
| logic | rtl/snocycle_control.sv | switch-group sequence with the CMFB preset and auto-zero, raw decisions registered at the edge that ends P4 and added one clock later, code = (acc + 2048) >> 2 |
| flow | flow/config.mk, flow/constraint.sdc, flow/run.tcl | the logic through the kit's stock OpenROAD flow at 41.67 ns, slow and fast corners with a 5 % derate, and its routed netlist in the self-checking bench and the reset test |
| model | model/snocycle_model.sv | real-number model of the loop and comparators around the same logic |

The drawn cells are judged in signoff/loop.toml (DRC, LVS, extraction and the gain of the drawn OTA), and the same extractions replace their schematics in signoff/snocycle.toml.

## Use

Two commands do the whole set-up on a fresh machine of this kind.

| command | what it does |
|---|---|
| `make convert` | builds the logic and runs the whole converter at the typical corner on the eight DC inputs of tests/cases/convert_inputs.txt, printing each code and the worst error |
| `make check` | builds the logic, the model and the layout, runs the measurement tests (`tclsh tests/run.tcl`) and then `signoff run` on every configuration in signoff/ |

`.ci/run` installs the Debian packages that these use and calls `make check`.
Other targets are `make layout` (the drawn cells into build/layout), `make layout-png` (doc/loop_layout.png, a generated file), `make crossings` (above) and `make solver-check`, which converts the two full-scale inputs at ss_hot and ff_cold with and without a faster solver setting (`SOLVER=klu` by default) and passes only with equal codes and supply power within 0.5 %. convert uses no such setting, and `make solver-check` has not been run on this commit.

## Sign-off

snocycle needs the sign-off command `signoff`, which is installed on this machine kind.
`signoff run signoff/snocycle.toml` runs every bench with a row at the corners of the locked limits (tt, ss_cold, ss_hot, ff_cold), the mismatch samples and the planted faults, and holds each figure to the specification. `signoff run signoff/loop.toml` does the same for the drawn loop.
Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which names every row, part and fault not built or not met yet, with its reason.

## Open items

signoff/pending lists each open item with its reason. In short:

| item | state |
|---|---|
| CPU time of a conversion | 340 to 440 s against 120 s, from the per-finger extraction of the OTA |
| CI time | 66 minutes on eight cores against 30 |
| conversion after a 100 µs pause with en low | not run (about four hours of CPU) |
| phase generator non-overlap at ff, 95 C, AVDD 3.0 V | 0.47 ns against 1.0 ns |
| the model's static loop error, slewing, swing and the stored auto-zero noise | not modelled |
| logic through the stock OpenROAD flow | not run |
| datasheet, planted faults in the model and the logic | not built |
