# ss_chop: the retimed chop line flipped in the residue cycle

## What was seen

The `trim` bench at tt on commit e80f65d with the 8-cycle idle seed (`signoff sim signoff/sound_step.toml trim --corner tt`, scratch output) read the words 110, 110, 110, 111 below the transition and 206, 206, 203, 207 above it at trim code 0. The conversion that read 203 had the right coarse count and held the right output at the end of cycle 64 (word 206.76 before the SAR), but its SAR read 3 counts below what an ideal SAR makes of that output. Every SAR comparison of it sat 7.9 mV below the same comparison in the neighbouring conversion, so the error came in with the residue, not from a decision.

Both decks were rerun to cycle 67 by hand with signoff's start-up file and more nodes saved. They agree to 0.6 mV until 37 ns after the rising clock edge of cycle 65, the residue cycle. In the failing deck the retimed chop line `ota_chop` then falls to 0 within one 7.4 ns time step, while the request is high, and rises again with the next delayed strobe. The amplifier swapped back and forth while the SAR array tracked its output, and the output settled 7.7 mV low. ss_chop's inner nodes were not saved in the rerun. The time matches the fall of the delayed strobe that clocks the flip-flop (about 32 ns after the rising edge at tt, design note on the retiming flip-flop), the same point where that flip-flop was seen to flip in a quiet step in cycle 32. The forced steps cover only the swap of cycle 32.

The procedure therefore read the seam at code 0 as −1.2 counts, where the runs before it read 0.0, and it chose code +1 (step +0.8 counts, 0.48 LSB) instead of 0.

## Fix

The converter benches measure both edges of ss_chop's delayed strobe in their timing run and force steps 0.5 ns apart across each of them in cycles 64 to 75, over ±4 ns (or a tenth of the edge's delay, if larger) around the edge. In those cycles the integrator is quiet, so the steps grew to several nanoseconds across the edge. One cycle's edges are measured in every conversion and must fall inside their windows. The two failing trim decks, built again with these steps from the same seeds (scratch folder, signoff's start-up file), read 206 and 109 with the chop line in its state in every cycle; the second one had read 109 before as well, its flip falling in cycle 67 after the residue was sampled. The windows add about 2,800 time points to a conversion, a seventh.

Every converter bench also reads the retimed chop line 150 ns into each cycle, after the delayed strobe has fallen, and 2 ns before the cycle ends, and counts the reads that are off the state that the request and the swap of cycle 32 set (`wrong_chop_states` in `sound_step/decisions.py`, rows `convert_chop_state`, `convert_zero_chop_state`, `convert_cold_chop_state` and `trim_chop_state`). A swap that starts and ends between two reads is not caught. No flip was seen in cycles 1 to 63, where the integration keeps the steps short at the delayed strobe's edges, in the 27 conversions of the CI run that was stopped to add these steps.

A fix in the circuit stays open: the flip-flop could be clocked only when the request differs from its output, so that its clock does not move in the 74 cycles that have no swap. That changes ss_chop and its timing rows.
