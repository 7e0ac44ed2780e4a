# Converter benches: quantizer decisions judged against the taps

The decision check of the converter benches judged a hi decision on u − (vthp − vthn) with a fixed 40 mV overdrive, and a lo decision the same way on −u. In mismatch sample 50001 at tt (draw of seed 5), at +0.0371 V, the hi StrongARM ignored inputs of +44.6 to +94.5 mV over the taps in cycles 24 to 26 and 55 to 57, and the check counted 6 latched and 6 registered wrong decisions. The loop corrected them and the code came out 4 counts from ideal, so the comparator was right and the check was wrong.

The cause is the differential-difference pair. Its threshold is the tap difference scaled by the ratio of the two pairs' transconductances, and the signal pair works at the output common mode while the reference pair works at the taps' common mode. At tt without mismatch the threshold moves by about 2 mV for every mV that the output common mode moves, and in that sample the common mode sat 30 mV below vcm in idle and 24 to 49 mV below it at the strobes. Mismatch of the pairs adds its own shift on top.

Fix: each quantizer decision is now judged against its comparator's own threshold at the corner, the mismatch sample and the common mode of its strobe, with a 10 mV overdrive (converter run-time document, section Decision check). The bench loads the converter's deck once per run folder without an analysis, prints the kit's per-device draw (delvto) of every StrongARM device, and runs the `strongarm_threshold` testbench with those values altered in. The thresholds are bisected at ten common-mode shifts from −200 to +160 mV, and a strobe outside that span, or a draw or threshold that cannot be read, stops the bench. The runs below measured at −90 to +90 mV in 30 mV steps. The span was widened afterwards, first to ±120 mV because the output common mode under mismatch reaches about −110 mV at the strobes (design note on the output common mode under mismatch), then to −200 to +160 mV, so that a sample a few sigma low still lies inside it, over a 0.05 to 0.95 V bisection window. The runs with the last span are those of the CI run in the README. In the folder of sample 50001 the wider step read the same thresholds at vcm (370.4 and 379.2 mV), and its linear reading between points 40 mV apart came within 0.5 mV of the old points at −30 and +30 mV and within 2.1 mV at +60 mV.

| Run | Sample | hi threshold at the strobes | Wrong decisions | Closest hi call |
|---|---|---|---|---|
| `signoff sim signoff/sound_step.toml convert_zero --corner tt --samples 2 --seed 5`, 0 V | 50001 | 459.7 to 462.7 mV | 0 | −455.6 mV |
| same | 50002 | 383.6 to 391.9 mV | 0 | −384.9 mV |
| the bench's `convert` step at +0.0371 V in a copy of the run folder of sample 50001, with signoff's spiceinit | 50001 | 418.0 to 468.4 mV | 0 | −9.9 mV (cycle 27) |
| `signoff sim signoff/sound_step.toml convert --corner tt -j 1`, ±0.9 of full scale, no mismatch | | 365.7 to 370.7 mV | 0 | −49.7 mV |
| `signoff sim signoff/sound_step.toml convert_cold --corner slow_cold -j 1`, 0 V, no mismatch | | 365.7 to 368.1 mV | 0 | −365.4 mV |

All five are schematic runs with ss_ota extracted. Without mismatch `convert` read 12297 and −12295 at tt and `convert_cold` read 0 at slow_cold, as in the README's CI run, and the common mode at their strobes sat 3 to 6 mV below vcm. The replay read code 511, the same 4 counts off ideal as before, and each of the six ignored inputs now lies below the threshold measured for its strobe. The closest call is one of them: hi27 saw 453.3 mV against a threshold of 463.2 mV. Its copy of the folder reproduced the strobe timing (19.94 ns) and every threshold of the signoff run to 0.1 mV, which shows that the draw deck and the conversion get the same draw when the deck and the header are the same. Without signoff's spiceinit (design note on scratch decks) the same folder gave another draw.

The threshold step costs 78 to 94 s of CPU a folder in these runs and in `convert` at tt, and 121 s for the wider step in the copy of the folder of sample 50001, while up to twelve other simulators shared the machine. It runs once for all the conversions and trim codes of a folder, and the bench prints it.
