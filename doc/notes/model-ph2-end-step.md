# The ph2-end step in the error model

When ph2 falls, the switches of the integration phase (the DAC switches and those between Cs and the summing nodes) open and leave a little charge on Ci. The `ph2_end` testbench measures the step that this puts on u after one integration with d = +1, 0 and −1, each from reset at 0 V in, and splits it into a constant part (the step at d = 0), an odd part that follows d and an even part that follows |d|. At fast_hot it read +0.0298, +0.0522 and +0.0472 count for d = +1, 0 and −1, so −0.0087 count odd and −0.0137 count even a cycle (`signoff sim signoff/sound_step.toml ph2_end --corner fast_hot`, run folder `/work/wt/ph2end-runs/ph2_end-fast_hot`, schematics with the extracted ss_ota).

## Cause

The testbench's comment and design-review row D8 said that the odd part is a coarse-step gain error that the trim takes up. It is not. An odd part o (counts a cycle) sums to N·o over a conversion, which is a DAC step Vref(1 − ε) with 256·ε = o. With the interstage gain G(1 + g) the word is

    D = (1 + g)·X − 256·N·(g − ε),    X = 16384·Vin/Vref

so at a seam, where N steps by one, D steps by 256·(ε − g). The trim nulls that step with g, and what is left is

    D − X = g·r + 256·N·ε

with r = X − 256·N the fine part of the word. The term 256·N·ε grows with the input and stays whatever trim code is chosen, so it is a gain error of the whole converter. At fast_hot it is about −0.42 count at +0.9 of full scale (N = 48) and +0.42 count at −0.9.

## Fix

The testbench's comment and the review row are corrected, and the error model now takes the three parts from a run of the `ph2_end` testbench at the corner and adds constant + odd·d + even·|d| to u after every integration. The tests put a known odd step of ±0.25 count a cycle into the ideal model and read ±12 counts at +0.9 of full scale with the opposite sign at −0.9, and an even step of 0.25 count moves both ends by +12 counts.

## Two things found on the way

The trim procedure reads a DAC-step error 1.6 times too large. It takes out the slope between its two points as if every seam error were an interstage-gain error, which changes that slope, and a DAC-step error does not. For a DAC step 0.5 % short in the ideal model the procedure chose code −3 (g = 0.75 %) where −2 nulls the seam better, and `model.seam_steps`, which takes out the slope in the same way over its 32 counts, reads such a step 256/224 too large. At the measured odd parts, a few hundredths of a count, this moves the seam by about 0.01 count, so we left the procedure as it is.

The odd part depends on the simulator's step control at the level that matters here. The same fast_hot deck with a step ceiling of 20 ns instead of 5 ns read +0.0612, +0.0636 and +0.0259 count, an odd part of +0.0176 against −0.0087 count, at the same CPU time (scratch copy of the run's deck, one ngspice run). The model uses the testbench as it stands, and its odd part should be read as a few hundredths of a count of either sign rather than as an exact figure.
