# Comparator benches: decisions at a coarse time step

With `tran 1n` and the default truncation tolerance, ngspice stepped across the whole regeneration of ss_strongarm in one 1 ns step. The decisions near the threshold then came out in an order that changed with the length of the run or with an added 0 V source. A ramp showed wrong decisions 20 mV above the threshold, and a constant u of 366 mV decided low while the ramp decided high at the same value.

`.option trtol=1` cured ss_strongarm at typical. ss_sar_comp at fast_hot still gave two wrong decisions in 21 at +0.8 and +1.8 mV (`signoff sim signoff/sound_step.toml sar_comp --corner fast_hot`). Both comparator benches now run with `.option trtol=0.5 reltol=1e-4`, and each ramp is checked for a low decision just below and a high one at its end, so a stray decision removes the figure instead of moving it.
