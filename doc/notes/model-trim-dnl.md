# Trimmed seam and DNL

The `model` bench reads a lowest DNL of −1.0 LSB at slow_cold and at fast_hot (the worst of 40 mismatch samples, quarter-LSB ramp on dout14), against the specification's −0.9 LSB, while tt reads −0.75 LSB and INL and the seam row are met everywhere. These figures come from the model (`signoff sim signoff/sound_step.toml model --corner CORNER`, work tree of branch `model` at commit 4696f95, runs `/work/runs/model-slow_cold-3` and `/work/runs/model-fast_hot-3`).

## Cause

A dout14 code is one or two counts of D wide (0.6 or 1.2 LSB). A seam step of +0.86 count leaves 0.14 count of a one-count code, under a quarter LSB, so the ramp misses that code and DNL reads −1.0. The trim left such steps in the samples where the product procedure picked a code next to the best one. Reading the parameters of those runs back into the model, the nominal converter's seam steps over all 104 transitions are:

| Trim code | slow_cold (count) | fast_hot (count) |
|---|---|---|
| −1 | 0.00 to +0.14 | −0.71 to −0.57 |
| 0 | +0.71 to +0.86 | −0.14 to +0.14 |
| +1 | +1.29 to +1.43 | +0.57 to +0.71 |

At slow_cold the residue falls 0.30 % short of u at the end of the tracking cycle (residue loop of 6.2 MHz plus 10.8 kΩ into the 5.1 pF array, 81 ns against 475 ns), which is the +0.76 count at code 0, and code −1 takes it out. The procedure chose code 0 in 2 of the 40 samples at slow_cold and code +1 in 11 of the 40 at fast_hot, each one code from the best, and those samples carry the +0.71 to +0.86 count steps. The procedure reads a step in grains of 0.4 count and moves only beyond 0.52 count, so a reading off by half a count settles one code away. The untrimmed seam at fast_hot is at most 0.17 LSB (0.29 count). Converting the same 40 samples at code 0, from the parameters that run wrote and its printed unit mismatch, gives a worst DNL of −0.5 LSB, so the converter itself meets the row there once each sample has its best code.

## Fix

A first fix read the next code toward zero whenever the confirmed step was not clearly below half a code and kept the smaller step. It passed at slow_cold and fast_hot (−0.75 LSB) but moved ten samples at tt from code 0 to −1, where the reading beside 0 V sits about a quarter count above the seam elsewhere, and DNL read −1.0 LSB there (`signoff sim signoff/sound_step.toml model --corner tt --out /work/runs/me-model-tt`).

The procedure now fits a line through all its readings, the far code's included, in 1/(1 − step/256), which is straight in the code for any trim unit, and takes the read code nearest the crossing (trim document). Offline, on the parameters that the three `model` runs wrote (tt from `/work/runs/me-model-tt`, the others from `/work/runs/me-model-slow_cold` and `/work/runs/me-model-fast_hot`) with the same mismatch draws, the lowest DNL over 40 samples is −0.75 LSB at tt and at slow_cold and −0.50 LSB at fast_hot, and the largest seam step after trim is 0.43 LSB at each corner. These figures come from the model. On the synthetic converter of the trim tests the chosen code is never more than 0.26 count worse than the best one, against 0.71 count for the rule that moved only beyond 0.52 count.

The margin is small. A one-count dout14 code narrowed by a 0.7-count seam step is 0.17 LSB wide, and the quarter-LSB ramp then misses it, and reads −1.0, about one time in three. The seam after trim is limited by the reading's grain and by how far the seam at the measured transition differs from the others. A shorter residue time constant at slow_cold would also centre the untrimmed seam there.
