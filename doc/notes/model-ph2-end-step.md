# The ph2-end step in the error model

When ph2 falls, the switches of the integration phase (the DAC switches and those between Cs and the summing nodes) open and leave a little charge on Ci. The `ph2_end` testbench measures the step that this puts on u after one integration with d = +1, 0 and −1, each from reset at 0 V in, and splits it into a constant part (the step at d = 0), an odd part that follows d and an even part that follows |d|. At fast_hot it read +0.0298, +0.0522 and +0.0472 count for d = +1, 0 and −1, so −0.0087 count odd and −0.0137 count even a cycle (`signoff sim signoff/sound_step.toml ph2_end --corner fast_hot`, run folder `/work/wt/ph2end-runs/ph2_end-fast_hot`, schematics with the extracted ss_ota).

## Cause

The testbench's comment and design-review row D8 said that the odd part is a coarse-step gain error that the trim takes up. It is not. An odd part o (counts a cycle) sums to N·o over a conversion, which is a DAC step Vref(1 − ε) with 256·ε = o. With the interstage gain G(1 + g) the word is

    D = (1 + g)·X − 256·N·(g − ε),    X = 16384·Vin/Vref

so at a seam, where N steps by one, D steps by 256·(ε − g). The trim nulls that step with g, and what is left is

    D − X = g·r + 256·N·ε

with r = X − 256·N the fine part of the word. The term 256·N·ε grows with the input and stays whatever trim code is chosen, so it is a gain error of the whole converter. With the odd part of +0.147 count that the corrected testbench reads at fast_hot, it is about +7 counts at +0.9 of full scale (N = 47) and −7 counts at −0.9.

## Fix

The testbench's comment and the review row are corrected, and the error model now takes the three parts from a run of the `ph2_end` testbench at the corner and adds constant + odd·d + even·|d| to u after every integration. The tests put a known odd step of ±0.25 count a cycle into the ideal model and read ±12 counts at +0.9 of full scale with the opposite sign at −0.9, and an even step of 0.25 count moves both ends by +12 counts.

## Two things found on the way

The trim procedure reads a DAC-step error 1.6 times too large. It takes out the slope between its two points as if every seam error were an interstage-gain error, which changes that slope, and a DAC-step error does not. For a DAC step 0.5 % short in the ideal model the procedure chose code −3 (g = 0.75 %) where −2 nulls the seam better, and `model.seam_steps`, which takes out the slope in the same way over its 32 counts, reads such a step 256/224 too large. At the measured odd parts, a few hundredths of a count, this moves the seam by about 0.01 count, so we left the procedure as it is.

The odd part at fast_hot depends on the simulator's step control. We reran the testbench's deck with tight settings (reltol 1e-4, trtol 1 and a 1 ns step ceiling) at tt and fast_hot, and with a 20 ns ceiling at fast_hot (scratch copies of the decks in `/work/wt/ph2end-runs/scratch-tmax`, one ngspice run each). All figures are counts a cycle from the schematics with the extracted ss_ota.

| Deck | Corner | d = +1 | d = 0 | d = −1 | Odd | Even | CPU |
|---|---|---|---|---|---|---|---|
| testbench as it stands (5 ns ceiling) | tt | +0.1135 | +0.0459 | −0.0564 | +0.0849 | −0.0173 | 96 s |
| tight | tt | +0.1161 | +0.0374 | −0.0516 | +0.0839 | −0.0051 | 480 s |
| testbench as it stands | fast_hot | +0.0298 | +0.0522 | +0.0472 | −0.0087 | −0.0137 | 61 s |
| 20 ns ceiling | fast_hot | +0.0612 | +0.0636 | +0.0259 | +0.0176 | −0.0200 | 111 s |
| tight | fast_hot | +0.2002 | +0.0565 | −0.0934 | +0.1468 | −0.0031 | 420 s |
| 1 ns ceiling | fast_hot | +0.0581 | +0.0413 | +0.0237 | +0.0172 | −0.0004 | 319 s |
| reltol 1e-4 | fast_hot | +0.1952 | +0.0566 | −0.0884 | +0.1418 | −0.0032 | 388 s |

At tt the testbench and the tight deck agree on the odd part within 0.001 count. At fast_hot they do not: the tight deck reads +0.147 count, like the other corners, where the testbench reads −0.009. With the tight figure the odd part would put about +6.9 counts at +0.9 of full scale and −6.9 at −0.9 at fast_hot, about half of the gain error that whole transistor conversions at fast_hot read with tight step control (+15 and −12 counts, design review of the landed specification, F2). The testbench's CPU times are those of the `model` runs' block runs, and the tight decks ran on a shared machine.

The relative tolerance is what matters. At reltol 1e-3 the simulator's tolerance on each output node, near 0.8 V, is about a millivolt, and the odd part is 0.02 to 0.4 mV of u, so the testbench cannot be relied on for it. At tt it happened to agree with the tight deck. reltol 1e-4 alone comes within 0.005 count of the tight deck at fast_hot, but it costs about six times the CPU of the testbench, most of it in the 30 reset cycles that let the CMFB settle. Raising the tolerance only for the last cycles by stopping the transient and resuming it did not work, because ngspice kept reltol at 1e-3 after the resume (two scratch runs).

## Status

Fixed. The testbench now runs at reltol 2e-4, trtol 1 and a 1 ns ceiling and starts its CMFB at balance, which brings every part within 0.001 count a cycle of reltol 1e-5 at the three corners for about twice the CPU of the old run (design note on the ph2_end testbench's step control and start). The model takes its term from that run.
