# Cold start at slow_cold

The row `cold_start_offset` also holds at slow_cold, where the CMFB recovers slowest. On the chopped converter `convert_cold` at slow_cold first read code 36, an offset of +21.9 LSB against ±16, in 1830 s of CPU (`signoff sim signoff/sound_step.toml convert_cold --corner slow_cold`, work tree of the chopper change).

Cause: the amplifier was unstable in reset. Idle holds Ci shorted through its reset switch, which puts the amplifier in unity feedback, and that loop read 3.5° at slow_cold and −12° at tt on the drawn OTA (`ota_reset`). A start from 0 V kicks the outputs hard, and the differential output was still ringing when the first integration began, so the conversion started from a random residue. The warm benches did not show it, because their idle seed starts from an operating point with no differential kick and no mismatch to grow from.

Fix: a res_high_po of about 48 kΩ in series with each reset switch (design note on the ringing in reset). `ota_reset` then reads 44.0°, 46.9° and 43.1° at tt, slow_cold and fast_hot, and `convert_cold` at slow_cold reads code 0 (+0.3 LSB) with no wrong decision, from the same command on the drawn OTA.
