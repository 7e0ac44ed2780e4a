# A code that the checked decisions cannot make

In the CI run of commit 8b12bef, mismatch sample 7 of `convert_zero` at tt read code 128 (+77.1 LSB) with all 136 checked decisions right. The SAR comparator's latched output, read 1 ns before each rising clock edge, was high in cycle 66 and low in cycles 67 to 75, which gives S = 512, and with S = 512 the code is a multiple of 256. So the logic registered at least one bit other than the level the check read just before the edge.

The same sample, rerun after the breakpoints were widened to 15% of the strobe delay past the predicted strobe (a change made because sample 4 of the same CI run had its strobe land 12 ps past the old span), read code 4 (+2.7 LSB), but with one wrong decision: the lo comparator read 1 at the clock edge after an input of −273 mV in cycle 32. Cycle 32 is where ss_chop swaps the amplifier, about 64 ns after the strobe rises and while the strobe is still high, so the swap disturbs a decision the quantizer is still holding. The loop absorbs one wrong coarse decision, which is why the rerun's code is right, and the CI run's code 128 is most likely the same disturbance registered differently by the logic under other time steps.

Fix in the benches: the decision check now also reads what ss_control registered. A quantizer decision of cycle k shows as the DAC selection in cycle k + 1 (dac_up for hi and not lo, dac_dn for lo and not hi, dac_zr otherwise), and the SAR decisions of cycles 66 to 74 stand in sar_up8 to sar_up0 through cycle 75. The bench reads these bridge outputs a quarter cycle after the edge and judges each registered step and bit against the comparator inputs at its strobe, with the same overdrives as the latched check. The last SAR bit is taken by the logic at the edge that starts cycle 76 and only the code carries it, so the bench works it out from the code, the coarse count and sar_up. A code that no last bit of 0 or 1 can make stops the bench, because then the bench has misread a bit. In sample 7 of the CI run the register would have shown the bits that made 128, each judged against its own input, and the bench also prints how many registered bits differ from the latched levels read 1 ns before the edge. The rising clock edges where the logic takes a judged decision now get forced time points too, 0.5 ns apart from 0.5 ns before the edge to 1.5 ns after it.

The first conversions with the new check (`convert` at tt, work tree of the branch that added it, drawn OTA) registered 73 bits each with none wrong, and their codes matched the registered bits. Whether the swap in cycle 32 still flips a held decision is a question for the swap timing, which is open under convert_zero_decisions.
