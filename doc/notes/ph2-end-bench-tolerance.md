# ph2_end testbench: step control and a short start

The `ph2_end` testbench reads the charge step that the integration switches leave on u as ph2 falls, for d = +1, 0 and −1. The step is 0.01 to 0.2 count a cycle, which is 20 to 470 µV of u on outputs that sit near 0.8 V. The testbench now runs at reltol 2e-4 with trtol 1 and a 1 ns step ceiling, and it starts its CMFB at balance, so it holds reset for 4 cycles before the first integration instead of 30 and runs 4.6 µs instead of 17.6 µs.

## Cause

At ngspice's default reltol of 1e-3 the solver accepts an error of about 0.8 mV on each output node, which is several times the step. The testbench as it stood read the odd part of the step at fast_hot as −0.009 count a cycle, where its deck at reltol 1e-5, trtol 1 and a 0.5 ns ceiling reads +0.147 count, and at slow_cold as +0.159 against +0.116. At tt it was close on the odd part by chance (+0.085 against +0.083) but read the even part as −0.017 against −0.005. Every odd part is a gain error of the whole converter of N times itself (design note on the ph2-end step), so at fast_hot the model was short of about 7 counts at ±0.9 of full scale.

A tighter tolerance cannot be kept to the last cycles, because ngspice keeps an analysis's options when it resumes it (design note on the ph2-end step), so it costs CPU over the whole run. Most of the old run was the 30 reset cycles that let the CMFB settle from an operating point with its control node at 0 V and the outputs at the rail, which takes about 7 µs at slow_cold. Over that length reltol 1e-4 cost 390 s of CPU at fast_hot, and the reference settings below 1090 s.

## Fix

A servo sets the CMFB control node (xint.xota.cmc) at the operating point, so that the outputs sit within 4 mV of vcm there. It is the servo of the OTA testbenches, a controlled source through 1 MΩ and a 1e12 H inductor, with a linear gain of 10 around 0.88 V instead of a tanh. With the tanh the operating point failed at fast_hot, with or without node sets, and ngspice fell back to a transient operating point. In the transient the inductor keeps its operating-point current, so the servo no longer acts. The operating point now puts cmc within 0.3 mV of where the running CMFB settles (873.95, 843.95 and 913.36 mV at tt, slow_cold and fast_hot, against 874.20, 844.13 and 913.53 mV late in the idle cycles of the old start), and at fast_hot the output common mode comes within 0.15 mV of its final value in 4 cycles. The block run of the error model now fails when the output common mode before the first integration is more than 40 mV off vcm, which would mean that this start failed.

We then tried step controls on the short deck against a reference, the same short deck at reltol 1e-5, trtol 1 and a 0.5 ns ceiling. The table gives each setting's largest difference from the reference over the constant, odd and even parts, in count a cycle, and its CPU time. The odd part always had the largest difference.

| Setting | tt | slow_cold | fast_hot | CPU |
|---|---|---|---|---|
| reltol 2e-4, trtol 7, 5 ns | 0.0097 | 0.0070 | 0.0020 | 60 to 67 s |
| reltol 1e-4, trtol 7, 5 ns | 0.0020 | 0.0071 | 0.0052 | 82 to 92 s |
| reltol 2e-4, trtol 1, 5 ns | 0.0015 | 0.0051 | 0.0001 | 115 to 126 s |
| reltol 1e-4, trtol 1, 5 ns | 0.0010 | 0.0045 | 0.0003 | 142 to 160 s |
| reltol 1e-4, trtol 1, 1 ns | 0.0008 | 0.0004 | 0.0001 | 150 to 161 s |
| reltol 2e-4, trtol 1, 1 ns (chosen) | 0.0009 | 0.0010 | 0.0001 | 134 to 165 s |
| reference: reltol 1e-5, trtol 1, 0.5 ns | | | | 231 to 323 s |

trtol 1 is what fast_hot needs, and the 1 ns ceiling is what slow_cold needs. The settings with trtol 7 meet 0.01 count at the three corners, but by as little as 0.0003 count, and their error does not shrink steadily with reltol (at fast_hot reltol 2e-4 came closer than 1e-4). The error model also runs this testbench at the trim condition, so we chose a setting that stays within a tenth of the limit at the corners. Of the two that do, reltol 2e-4 should be the cheaper, although single runs cannot tell them apart. The CPU times are from single runs on a shared machine, where they move by tens of seconds from run to run.

| Corner | Deck | d = +1 | d = 0 | d = −1 | Constant | Odd | Even | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | reference | +0.1155 | +0.0374 | −0.0507 | +0.0374 | +0.0831 | −0.0050 | 308 s |
| tt | chosen | +0.1165 | +0.0374 | −0.0516 | +0.0374 | +0.0841 | −0.0049 | 165 s |
| slow_cold | reference | +0.1256 | +0.0177 | −0.1053 | +0.0177 | +0.1155 | −0.0076 | 231 s |
| slow_cold | chosen | +0.1265 | +0.0177 | −0.1065 | +0.0177 | +0.1165 | −0.0077 | 134 s |
| fast_hot | reference | +0.2001 | +0.0564 | −0.0934 | +0.0564 | +0.1467 | −0.0031 | 323 s |
| fast_hot | chosen | +0.2000 | +0.0565 | −0.0932 | +0.0565 | +0.1466 | −0.0031 | 162 s |
| fast_hot | old start, reference settings | +0.2001 | +0.0565 | −0.0934 | +0.0565 | +0.1468 | −0.0031 | 1091 s |

The last row is the testbench as it stood, 30 reset cycles from a plain operating point, at the reference settings. It agrees with the short deck at the same settings within 0.0001 count on every part, so the shorter start does not move the step. At reltol 1e-4 the two starts had also agreed within 0.0004 count at fast_hot with 6 reset cycles. The shorter start was compared with the old one at fast_hot only.

The committed testbench, run as `signoff sim signoff/sound_step.toml ph2_end --corner CORNER` on commit e3a65d0 (folders `/work/wt/ph2end-runs/ph2end2-CORNER`), reads the same figures as the chosen rows to the fourth decimal, in 169, 164 and 173 s of CPU at tt, slow_cold and fast_hot. The idle ripple over the last reset cycle reads 1.23, 1.33 and 1.50 mV with the chosen settings, against 1.23, 1.18 and 1.46 mV with the old start and tolerance, and the even part stays under 0.008 count, so the rows `ph2_end_even_step` and `ph2_end_idle_ripple` still hold.

Two further runs check the reference and the trim condition. The reference at slow_cold with a 0.25 ns ceiling reads every part within 0.0001 count of the 0.5 ns reference (291 s of CPU). At the trim condition (the corner's process at 27 °C and 1.8 V) the chosen settings, as the `model2` runs read them, come within 0.0013 count of the reference at slow_cold (odd part +0.0681 against +0.0668) and within 0.0020 count at fast_hot (+0.1089 against +0.1069), which is looser than at the corners but still a fifth of the limit.

Every figure in this note comes from the schematics with the extracted ss_ota. The runs are scratch copies of the ph2_end decks that the `model` runs of commit ebf46a0 wrote at each corner and trim condition (folders `/work/wt/ph2end-runs/model-CORNER`), one ngspice run each on one thread, kept in `/work/wt/ph2end-runs/scratch-reltol`. No whole transistor conversion was run on this change.
