# Model agreement at fast_hot

`convert` runs the error model on its own two DC inputs, from its own block runs at the corner, with the trim code that the model finds at 27 °C and 1.8 V, and prints the largest difference from the transistor codes. At tt and slow_cold the two agree within the specification's 8 LSB, at fast_hot they do not. These figures come from the transistors (extracted ss_ota, other blocks schematic) and from the model.

| Corner | Trim code | Transistors at +0.9, −0.9 of full scale | Model | Largest difference | Run |
|---|---|---|---|---|---|
| tt | −1 | 12297, −12295 | 12288, −12289 | 9 counts, 5.4 LSB | `signoff sim ... convert --corner tt --out /work/runs/me-convert-tt`, commit 3ef6b9b |
| slow_cold | −1 | 12292, −12292 | 12287, −12288 | 5 counts, 3.0 LSB | `signoff sim ... convert --corner slow_cold --out /work/runs/me-convert-sc`, commit 3ef6b9b |
| fast_hot | 0 | 12296, −12312 | 12288, −12289 | 23 counts, 13.8 LSB | CI run of commit ea88083 |

## What we know

The model puts both codes within one count of ideal at every corner, because its gain and offset errors are small. The transistors read a gain error of +0.13 % and an offset of −8 counts at fast_hot. The same conversions at fast_hot read 12304 and −12294 in the CI run of commit 47bc576 and 12292 and −12290 in that of commit 8b12bef, so the transistor codes at this corner have moved by 8 to 18 counts between runs whose analog path differed only in the OTA's output stage and CMFB replica (the earlier pair) or not at all (the later pair: the logic gained its dout14 pins and the trim pins a driven code). The codes at tt moved by 5 to 6 counts when only chgtol changed (converter run-time document). Part of the difference is therefore the fast step control's own error, which is largest where the devices are fastest.

The model now carries the ph2-end step from a run of the `ph2_end` testbench at the corner (design note on the ph2-end step). In single `model` runs at the nominal trim code it moved the model's codes at fast_hot from 12288 and −12289 to 12290 and −12285, mostly by the offset of its constant part, which takes the model 4 counts further from the transistors at −0.9 of full scale. At tt and slow_cold it brought the model within 4 counts of the CI run's transistor codes (`signoff sim signoff/sound_step.toml model --corner CORNER`, run folders `/work/wt/ph2end-runs/model-CORNER`, against `base-model-CORNER` without the step). `convert` was not rerun with the step.

That step was read at ngspice's default reltol, which put its odd part at fast_hot at −0.009 count a cycle. With the testbench's step control corrected (design note on the ph2_end testbench's step control and start) it reads +0.147 count, and the model's codes at fast_hot become 12299 and −12293 (run folder `/work/wt/ph2end-runs/model2-fast_hot`, commit 99dd0d8). That is 3 and 19 counts from the CI run's transistor codes, and 4 and 7 counts from the tight transistor conversions of the design review of the landed specification (F1), which read 12303 and −12300.

Leakage was measured and ruled out (design note on the leakage of the off switches on the summing nodes). The model took the reference as exactly 1.2 V at the pin, while the DAC sees it 0.21 to 0.24 mV lower at the bottom plates (design note on the converter's gain error).

## Status

Fixed in three steps. The fast step control at fast_hot now runs at reltol 1e-4 and reads the tight codes (design note on the step control at fast_hot). The ph2_end testbench reads the ph2-end step right, and the model carries it (design note on the ph2_end testbench's step control and start). The DAC step in the model uses the reference across the bottom plates as ph2 ends, which the same testbench reads (`dac_ref_v`). With all three, `model` at fast_hot read 12301 and −12295 at its trim code −1 (`signoff sim signoff/sound_step.toml model ph2_end --corner fast_hot`, commit ccdb29f, run folder `/work/runs/val/model-fh`), 2 and 5 counts (3.0 LSB) from the tight transistor conversions. The row is out of the open items, and the CI run in the README gives its figures at the three corners. About 5 counts of the transistors' gain at fast_hot are still not explained by the single integrations of that note.
