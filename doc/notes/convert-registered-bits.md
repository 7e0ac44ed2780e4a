# A code that the checked decisions cannot make

In the CI run of commit 8b12bef, mismatch sample 7 of `convert_zero` at tt read code 128 (+77.1 LSB) with all 136 checked decisions right. The SAR comparator's latched output, read 1 ns before each rising clock edge, was high in cycle 66 and low in cycles 67 to 75, which gives S = 512, and with S = 512 the code is a multiple of 256. So the logic registered at least one bit other than the level the check read just before the edge.

The same sample, rerun after the breakpoints were widened to 15% of the strobe delay past the predicted strobe (a change made because sample 4 of the same CI run had its strobe land 12 ps past the old span), read code 4 (+2.7 LSB), but with one wrong decision: the lo comparator read 1 at the clock edge after an input of −273 mV in cycle 32. Cycle 32 is where ss_chop swaps the amplifier, about 64 ns after the strobe rises and while the strobe is still high, so the swap disturbs a decision the quantizer is still holding. The loop absorbs one wrong coarse decision, which is why the rerun's code is right, and the CI run's code 128 is most likely the same disturbance registered differently by the logic under other time steps.

Not fixed yet. The swap must come after the quantizer's decision is registered (or the latch must hold through it), the decision check must compare the bits that ss_control registers (its SAR register and coarse count) with the comparator inputs, and the benches must force small steps at the rising edges where the logic samples, not only across the strobes. The item is open in `signoff/pending` as decision_check_edge.
