# Phase margin read through a phase wrap

The OTA loop benches first took the margin as 180 deg plus the loop's phase at the unity crossing. With the folding-node compensation capacitors crossed (the planted fault `crossed_folding_cap`), the phase at the crossing came out at +127 deg and the bench printed a margin of 307 deg, which passed `ota_pm` (`signoff sim signoff/sound_step.toml ota_loop --corner tt` on a patched copy).

Fix: `ota_loop`, `ota_cm` and `ota_residue` wrap the phase at the crossing into (-360, 0] and refuse a loop whose phase at 10 Hz is not near 0 deg. The crossed fault now reads -52.8 deg and fails, and the drawn OTA still reads 62.4 deg at tt. The 10 Hz check also stops `ota_cm`, whose common-mode loop reads about -178 deg at low frequency, so that row is open.
