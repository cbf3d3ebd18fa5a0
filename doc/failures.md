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
