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

The procedure now reads the next code toward zero whenever the confirmed step is not clearly below half a code (0.32 count less half a grain), and keeps the code with the smaller step, walking at most two codes. On a synthetic converter whose trim unit is 10 % larger than designed, over a sweep of gain errors and sub-count offsets, the chosen code's true seam is never more than 0.32 count worse than the best code's, against 0.71 count before (`test_chosen_code_is_never_far_from_the_best`). The procedure takes 2.75 measurements on average there, against 2.26. The model and the convert bench now also trim at the transition that the tester uses, beside 0 V, rather than at the one the model finds nearest 0.5 V.

With it, `model` reads a lowest DNL of −0.75 LSB at slow_cold and at fast_hot, 40 of 40 samples within the seam row, and the largest step after trim 0.51 and 0.43 LSB (`signoff sim signoff/sound_step.toml model --corner CORNER --out /work/runs/me-model-CORNER`, work tree of the commit that changed the procedure, model). The trim codes at fast_hot are 0 in 37 samples, +1 in one and −1 in two. A shorter residue time constant at slow_cold would still centre the untrimmed seam there, which code −1 now takes out.
