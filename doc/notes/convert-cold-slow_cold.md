# Cold start at slow_cold

The row `cold_start_offset` now also holds at slow_cold, where the CMFB recovers slowest. `convert_cold` at slow_cold (`signoff sim signoff/sound_step.toml convert_cold --corner slow_cold`, work tree, chopped ss_ota, 10 x 10 um refresh capacitors, preset off) read code 36, an offset of +21.9 LSB against ±16, in 1830 s of CPU.

Not diagnosed yet. `ota_cm_start` puts the output common mode within 20 mV of vcm 7.3 us after the same start, inside the 8 us of idle, but at slow_cold the CMFB settles 17.6 mV above vcm, so the first integrations still start from a common mode that is moving by a few millivolts. A warm conversion at 0 V at slow_cold (`convert_zero --corner slow_cold`) was not run, so the share of the chopper's swap and of the cold start in the 36 counts is not known. That run comes next, with the output common mode and u saved at each strobe.
