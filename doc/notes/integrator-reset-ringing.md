# Integrator rings in reset while the output common mode is high

A first run of the `ph2_end` testbench at tt started its transient from the operating point, where the CMFB's control node has no DC path and the outputs sit near 1.8 V. The bench then holds reset (Ci shorted through ss_tg, so the amplifier is in unity feedback through that switch) while the CMFB pulls the common mode down. A scratch copy that held reset for 15 µs showed a differential oscillation near 7.7 MHz on the outputs. It measured ±0.35 V with the common mode at 1.22 V, ±0.22 V at 0.90 V, ±0.14 V at 0.83 V and ±0.08 V at 0.81 V, and it died out only once the common mode was within a few millivolts of 0.8 V, about 11.5 µs after the start. The integrations that followed carried errors of tens of millivolts, so the bench's first figures were meaningless.

The reset switch is a transmission gate that is weakest near 0.9 to 1.0 V, and it sits in series with the pair's gate capacitance, so the unity-feedback loop loses margin exactly while the common mode is high. At 0.8 V the loop is quiet.

Fix: a conversion must never start before the common mode has settled, and after power-up the ringing must have died out before the first start. The CMFB is now preset at reset (the `pre` line) and every testbench that integrates starts from the idle steady state, with the differential output and the common mode printed before the first integration.
