# Chopper swap at tt on the drawn OTA: ringing after the strobe and after the swap

`chop_swap_step` reads 1.34 count at tt on the extracted ss_ota, against 0.22 at slow_cold, 0.09 at fast_hot and 0.02 to 0.04 on the schematic. A rerun of `ota_swap` at tt (`signoff sim signoff/sound_step.toml ota_swap --corner tt`, work tree of commit c475127, extracted layout) gave the same figures: −1.336, −0.890 and −0.255 count at u = +0.87, 0 and −0.87 V.

## What the bench reads at tt

The steps are not all a held move. The swap kicks the held output, and the amplifier then rings at about 15 MHz for more than 150 ns, so the window of the bench (5.57 to 5.60 µs, 136 to 166 ns after the swap) catches the ringing. The case at u = 0 below is the same deck run by hand in our own folder with signoff's start-up file, extracted layout, tt.

| Time after the swap (ns) | 2 | 17 | 52 | 87 | 122 | 157 | 167 |
|---|---|---|---|---|---|---|---|
| u with the swap (mV) | 6.51 | −27.4 | +18.1 | −8.6 | +7.1 | −2.0 | −0.6 |
| u without the swap (mV) | 1.35 | 1.20 | 1.48 | 1.32 | 1.41 | 1.36 | 1.37 |

We extended the run to 5.87 µs and read the output again just before the next strobe (5.80 to 5.86 µs), still against the run without a swap. The later window comes after one ph2 of the CMFB, which moves u by up to 90 mV in both runs and settles again.

| u (V) | Step in the bench's window (count) | Step before the next strobe (count) |
|---|---|---|
| +0.86 | −1.336 | −0.560 |
| 0 | −0.890 | −0.039 |
| −0.86 | −0.255 | +0.555 |

The part that is common to the three levels, about −0.85 count, is the ringing and is gone by the later window. The part that follows u stays, about 0.64 count per volt, twelve times the schematic's 0.05 count per volt, and at ±0.86 V it alone exceeds the row. On the schematic the part that follows u came from a summing-node difference left by the comparators' kickback when the gates move (design note on the swap during the kickback). On the drawn OTA the kickback rings in the same way as the swap: in the run without a swap at u = +0.86 V the output still moves by about 4 mV peak to peak 40 to 70 ns after the strobe, when the swap comes at tt. At slow_cold and fast_hot the swap comes 93 and 49 ns after the strobe instead of 64 ns, so it meets that ringing at another phase and the bench's window meets the swap's own ringing at another phase, which is why tt stands out.

The time of the swap inside the cycle therefore matters twice, for the kickback still ringing when the gates move and for the swap's ringing when the bench reads. Note also that the output swings by up to 28 mV within 25 ns of the swap while the strobe is still high, which is the time in which the quantizer holds its decision (open item on the decision of cycle 32).

## Attempt 2: symmetric gate coupling

The extracted netlist couples the gates unequally to their neighbours in the channel (g2 to inp 34.3 fF against g1 to inn 21.7 fF, g1 to tail 25.7 fF against g2 to tail 14.5 fF). We set both pairs equal in a copy of the extracted netlist and reran the case at u = 0. The held output before the swap moved from 1.41 to 0.41 mV, but the swap still read −0.902 count in the bench's window and −0.037 count before the next strobe. The unequal gate tracks set the held offset, not the ringing, so symmetric gate tracks were not drawn.

## Attempt 3: margin of the hold loop

In the hold after an integration, Ci alone feeds back to the summing nodes. `ota_loop` with Cs removed reads 48.6° at 9.3 MHz at tt, and 48.5° with the comparators' strobe held high (extracted layout, run by hand from the bench's deck). Such a margin would damp a step within two or three swings, while the ringing above loses only about half its amplitude each half period. The cause of the poor damping after the strobe and after the swap is not found yet, and the differential loop at small signal does not explain it. Until it is found and fixed in the circuit, moving the swap does not cure the part that follows u at every corner.
