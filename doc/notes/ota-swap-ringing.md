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

## Attempt 4: the hold as the converter has it

We built a hold testbench by hand that keeps the state of the converter static: ph1 high, Ci on the summing nodes, Cs on vcm, both comparators with the strobe high, each chop state, the extracted ss_ota at tt and u = 0. A charge of 5 fC into `cp` and `cn` (or into the summing nodes, `xp`, `gp` or the outputs) started the ringing, and we read the ratio of successive swings. The runs are in `/work/runs/ring-exp` (work tree of commit 20b0b60), made with the decks that `mk.py` there writes.

| Case | Period (ns) | Ratio of successive half swings |
|---|---|---|
| extracted, `gp` and `gn` settled at vbp | 59 | 0.35 |
| extracted, `gp` and `gn` 38 mV above vbp | 70 | 0.53 |
| schematic, settled | 43 | 0.22 |
| schematic, 38 mV above vbp | 49 | 0.41 |

The chop state, the strobe and ph2 in place of ph1 changed neither figure by more than 0.02. The second row is the ringing of the swap testbench itself (70 ns and about 0.55 there), and the reason is the testbench's start. Its operating point holds `cmc` at 0.82 V, below the drawn OTA's balance of 0.85 V, so both outputs start at the supply and `xp` near ground. The level-shift capacitors CLSP and CLSN store that difference, and the chain of six triode devices (about 1.6 MΩ at tt and 8 MΩ at slow_cold) discharges it with a time constant of about 2 µs. At 5.42 µs `gp` still sits 38 mV above vbp and `xp` at 0.605 V instead of 0.638 V, so the p-channel output device carries well under its 10 µA and the output stage has lost much of its transconductance.

The AC loop of the same hold, broken at the outputs, reads 51.3° at 8.5 MHz on the extracted OTA and 56.9° at 9.5 MHz on the schematic. The phase margin hides the problem. Above the crossing the loop gain falls slowly, because the compensation capacitors leave the output stage as the load of the first stage, and the phase reaches −180° at 19.5 MHz where the gain is still −5 dB. A gain margin of 5 dB rings like this, and it shrinks further with the output stage's current.

Removing the extracted capacitance showed that no single net is to blame. Without any of it the drawn OTA rings as the schematic does (ratio 0.22). Without the couplings between signal nets it reads 0.27. Removing the couplings of one group at a time moved the ratio from 0.35 to 0.30 for `gp` and `gn`, 0.31 for the folding and cascode nodes and 0.32 for `xp` and `xn`, and to 0.39 for the input gates. The wiring slows every internal node a little, which takes the rest of the margin. More output current helps most of all (16 µA a branch reads 0.20 settled and 0.36 with `gp` high), while moving part of the Miller capacitance to the cascode node made it worse (0.43).

The same testbench with ss_chop driven by the strobe reproduced the swap within a few millivolts of the real testbench (−29.1, +15.3, −8.6 and +4.4 mV at 17, 52, 87 and 122 ns after the swap). With `gp` 38 mV high it read −0.68, −0.29 and +0.18 count at u = +0.86, 0 and −0.86 V, and with the output stage settled −0.085, −0.046 and −0.015 count.

## Attempt 5: a shorter triode chain

The level shift must settle well within the time that the testbench and the converter allow. We first drew the chain as three nfet_01v8_lvt devices (0.17, 0.34 and 0.13 MΩ each at tt, slow_cold and fast_hot, at 0.8 V) and then as two nfet_01v8 devices of the old size (0.26, 1.33 and 0.17 MΩ each), which keeps the device and about a third of the old resistance. Both lost `ota_loop`'s operating point at slow_cold. The cause was the start point of `gp` and `gn` (design note on the ota_loop start point), which now follows vbp, and with it the chain of two converges. The lvt chain was not tried again with that start point.

With the chain of two, `ota_swap` read 0.041 count at tt (+0.041, +0.012 and −0.029 at u = +0.86, 0 and −0.86 V) but 0.317 count at slow_cold (+0.317, +0.171, +0.042), worse than before (`signoff sim signoff/sound_step.toml ota_swap`, work tree, extracted layout). At slow_cold the chain is still 2.7 MΩ, and the hold itself rings with a period of 74 ns and a ratio of 0.37 even when settled, so the testbench's window still meets about 1% of the swap's first swing. The same testbench run by hand with two lvt devices read −0.241 count at u = +0.86 V, so a faster chain alone does not close slow_cold.

## Attempt 6: output stage at 16 µA

More transconductance in the output stage lowers the loop gain above the crossing and moves the output pole up, which is what the gain margin needs. MPOP and MPON went from 5 to 8 units of the MPB mirror (16 µA a branch), and MNOP and MNON from 11 to 17.6 µm so that `xp` stays near 0.64 V. The hold at slow_cold then rings with a ratio of 0.21 (period 66 ns), and the swap testbench by hand at slow_cold read 0.140 count at u = +0.86 V, against 0.317. The cell keeps its size, because the top row had room for the six extra units. The amplifier draws 12 µA more.

## Result

With the chain of two and the 16 µA output stage, `ota_swap` reads the following on the extracted layout (`signoff sim signoff/sound_step.toml ota_swap --corner C`, work tree of branch ring on commit 20b0b60 with these changes, run folders `/work/runs/ring-swap2-*`). The time of the swap and the window of the testbench are unchanged.

| Step of the held output (count) | tt | slow_cold | fast_hot |
|---|---|---|---|
| u = +0.86 V | +0.049 | +0.148 | +0.015 |
| u = 0 | −0.008 | +0.115 | −0.051 |
| u = −0.86 V | −0.072 | +0.082 | −0.101 |
| chop_swap_step (largest) | 0.072 | 0.148 | 0.101 |

The other loops gained margin from the output stage (`signoff sim signoff/sound_step.toml ota_loop ota_cm ota_residue ota_reset ota_dc --corner tt,slow_cold,fast_hot`, same work tree). The amplifier's own current in `ota_dc` went from 54.9 to 66.9 µA at tt.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ota_pm (°) | 63.3 | 65.1 | 62.3 |
| ota_cm_pm (°) | 62.9 | 63.0 | 61.3 |
| ota_residue_pm (°) | 56.0 | 58.0 | 55.1 |
| ota_reset_pm (°) | 50.9 | 53.3 | 49.8 |
| ota_dc_gain (dB) | 114.5 | 113.8 | 113.2 |

The chain now sets a corner near 0.4 MHz at tt below which only the n-channel output device is driven. The loop is Miller-compensated and crosses near 7 MHz, so that corner shows only in the DC gain, which lost 0.1 to 0.5 dB. The converter's supply current, the whole conversions and the crossed corners were not rerun with these changes.
