# ss_strongarm: threshold under mismatch and output common mode

Each quantizer comparator is a differential-difference StrongARM. The signal pair (M1, M3) sees the integrator output, and the reference pair (M2, M4) sees the taps vthp and vthn, 0.36 V apart around vcm. The comparator flips when the two pairs draw equal differential currents, so its threshold is the tap difference scaled by the ratio of the reference pair's transconductance to the signal pair's. That ratio is 1 only while both pairs sit at the same common mode. When the output common mode drops, the signal pair loses transconductance and the threshold rises, and mismatch of the four input devices and of the latch adds a shift of its own.

## Testbench

`strongarm_threshold` drives both comparators as ss_quantizer does, with the taps from ss_ladder, one strobe from ss_phase_gen and each input through 1 kOhm and 1 pF. Each trial starts from the operating point with the clock high and lets it fall at 4 ns, and the comparator decides on the strobe 20 ns later (31.5 ns at slow_cold). The threshold on w = inp − inn is bisected over 0.05 to 0.95 V in 11 trials, to 0.44 mV (0.1 to 0.7 V in 10 trials, to 0.6 mV, in the runs below), with the inputs' common mode shifted from vcm by −120, 0 and +120 mV. A trial started from the operating point gives the same threshold to 0.1 mV as one that runs a full clock cycle first. Each sample costs about 50 s of CPU. The converter benches run the same deck at ten shifts from −200 to +160 mV with their own draw altered in (design note on the converter's quantizer check).

## Results

Schematic runs at tt over 30 samples (60 comparators), `signoff sim signoff/sound_step.toml strongarm_threshold --corner tt --samples 30`. The columns at ±90 mV come from the first version of the deck, which searched at −90, 0 and +90 mV and let the clock fall at 10 ns. Both versions read the same 60 thresholds at vcm.

| Common mode off vcm | −120 mV | −90 mV | 0 | +90 mV | +120 mV |
|---|---|---|---|---|---|
| nominal, tt | 604.2 mV | 543.8 mV | 360.4 mV | 201.7 mV | 165.3 mV |
| mismatch, mean | 602.7 mV | 541.9 mV | 358.5 mV | 199.8 mV | 163.8 mV |
| mismatch, sigma | 18.4 mV | 18.4 mV | 18.3 mV | 14.5 mV | 13.1 mV |
| mismatch, lowest | 550.9 mV | 489.9 mV | 307.1 mV | 160.1 mV | 128.4 mV |
| mismatch, highest | 648.7 mV | 587.8 mV | 404.4 mV | 235.6 mV | 195.2 mV |

Without mismatch the corners barely differ below vcm: 603.6 mV at slow_cold and 603.0 mV at fast_hot with the inputs 120 mV low, 360.4 and 359.9 mV at vcm, and 146.0 and 181.7 mV at 120 mV high (`--corner tt,slow_cold,fast_hot --samples 0`). The converter benches' threshold step, run on its own in a copy of a signoff run folder at tt with the header's mismatch switch set to 0, so that it copied the delvto values of a converter without mismatch, read 543.8, 360.4 and 201.7 mV at −90, 0 and +90 mV, so copying the draw reproduces the nominal deck.

The threshold moves by 2.03 to 2.04 mV for each mV that the common mode falls, in every sample, and by 1.6 to 1.9 mV a mV above vcm. That is twice what a square-law pair at the full gate overdrive would give. During the integration phase the weak tail switch (0.5/0.15) holds the tail well above ground, so the pairs run at about 0.18 V of effective overdrive, and the ratio of the two overdrives moves faster. The spread under mismatch, 18 mV (sigma), is about twice the 8 mV that the first cut expected from the input devices alone. We have not split it by device.

## Against the threshold budget

Each threshold may sit up to 0.24 V above 360 mV at full scale (design note on the quantizer threshold budget), so at most 600 mV. The output common mode at the strobes is expected between about −112 and +78 mV under mismatch (design note on the output common mode under mismatch), and the rows hold the thresholds at ±120 mV:

| Row | Common mode | Limit | Figure | Status |
|---|---|---|---|---|
| strongarm_threshold_mismatch | vcm, 30 samples | 0 to 600 mV | 307.1 to 404.4 mV | met |
| strongarm_threshold_cm_low | −120 mV, 30 samples | at most 600 mV | 550.9 to 648.7 mV, 35 of 60 over | missed |
| strongarm_threshold_cm_high | +120 mV, 30 samples | at least 0 | 128.4 to 195.2 mV | met |
| strongarm_threshold_cm_corners | −120 mV, nominal | at most 600 mV | 604.2, 603.6, 603.0 mV (tt, slow_cold, fast_hot) | missed |

At −90 mV every one of the 60 comparators stayed within the budget, the worst at 587.8 mV. At −120 mV even the nominal comparator is 4 mV over and the worst sample 49 mV over, so the budget holds only while the common mode at the strobes stays above about −118 mV for the nominal comparator and about −96 mV for the worst of the 60. The two missed rows stand in the open items. A threshold at 0 mV or above also keeps the two comparators from deciding together, which the +120 mV row shows with 128 mV to spare. Note that the budget assumes the output common mode at vcm. A low common mode also takes swing from the low output directly, and the two together are the tighter limit (same note).

## Reducing the common-mode dependence

The circuit was not changed in this round. Two variants were run as scratch decks on the first version of the testbench at tt without mismatch, with signoff's header and spiceinit:

| Variant | −90 mV | −45 mV | 0 | +45 mV | +90 mV |
|---|---|---|---|---|---|
| design as drawn | 543.8 | 451.9 | 360.4 | 272.6 | 201.7 |
| tail switch 2/0.15 instead of 0.5/0.15 | 539.7 | 446.6 | 360.4 | 293.7 | 245.6 |
| taps centred on the inputs' common mode | 360.4 | 360.4 | 360.4 | 360.4 | 360.4 |

A stronger tail switch hardly helps below vcm, which is the side that matters, and it brings back the kickback of the first cut (design note on the StrongARM's kickback). What removes the dependence is giving the reference pair the same common mode as the signal pair. With taps at vcm_out ± 0.18 V the threshold stays at 360.4 mV over the whole ±90 mV, to the bisection's resolution, and only the mismatch spread is left. In the circuit this can be done by sampling the tap difference onto a pair of capacitors during ph2 and stacking them on the held outputs during the strobe, or by a replica of the output common mode that the ladder's taps are referred to. Either would also free the 0.24 V of budget that the common mode now takes at −120 mV. Reducing the output common mode's spread at its source, in the CMFB, helps both the threshold and the swing.
