# Integrator rings in reset while the output common mode is high

A first run of the `ph2_end` testbench at tt started its transient from the operating point, where the CMFB's control node has no DC path and the outputs sit near 1.8 V. The bench then holds reset (Ci shorted through ss_tg, so the amplifier is in unity feedback through that switch) while the CMFB pulls the common mode down. A scratch copy that held reset for 15 µs showed a differential oscillation near 7.7 MHz on the outputs. It measured ±0.35 V with the common mode at 1.22 V, ±0.22 V at 0.90 V, ±0.14 V at 0.83 V and ±0.08 V at 0.81 V, and it died out only once the common mode was within a few millivolts of 0.8 V, about 11.5 µs after the start. The integrations that followed carried errors of tens of millivolts, so the bench's first figures were meaningless.

The reset switch is a transmission gate that is weakest near 0.9 to 1.0 V, and it sits in series with the pair's gate capacitance, so the unity-feedback loop loses margin exactly while the common mode is high. On the first-cut amplifier the ringing died out near 0.8 V, where the switch is strongest, but only just.

The loop gain in reset confirmed it. `ota_reset` (the loop broken at the outputs, Ci shorted through ss_tg, both comparators as load) read −12.3°, 3.5° and −19.8° at tt, slow_cold and fast_hot on the drawn OTA. Below the corner of the switch and the summing-node capacitance the whole output comes back to the input, so the crossover sits near 19 MHz instead of the 9 MHz of the integration phase.

Fix: a res_high_po of about 48 kΩ (0.35 × 43.75 µm) in series with each reset switch. Above about 1 MHz the feedback then comes through Ci alone, as in the integration phase, and `ota_reset` reads 44.0°, 46.9° and 43.1°. A scratch sweep of the resistor on the same bench gave 30.4° at 12 kΩ, 38.9° at 24 kΩ and 46.7° at 96 kΩ (tt); we took the value that keeps Ci's reset time constant near 100 ns, a tenth of the two reset cycles between back-to-back conversions. The own row `ota_reset_pm` holds the loop at 40° or more. Starting the `ph2_end` bench from the operating point, the idle ripple 30 cycles later is now 1.2 mV peak to peak at tt, against ±87 mV before the resistor.
