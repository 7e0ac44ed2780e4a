# Input chopper on-resistance at 0.9 V, slow_cold

The input chopper sits between the summing nodes and the pair's gates, inside every loop of the integrator. It started as four nfet_01v8_lvt switches of W = 10 um. At slow_cold with the summing nodes at 0.9 V (where an input common mode of 0.5 V leaves them), `ota_loop` read a phase margin of 41.9 deg, against 61.1 deg at 0.8 V (`signoff sim signoff/sound_step.toml ota_loop --corner slow_cold --at sum_cm=0.9`, work tree). The operating point showed why: the switch had a threshold of 0.79 V with its body effect and only 0.72 V of gate drive, so it conducted in weak inversion at 70 uS. With the pair's 1.08 pF of gate capacitance that put a pole near 10 MHz, right above the 6 MHz crossover.

Fix: the input switches are W = 60 um (four fingers). The same case then reads 59.1 deg. A transmission gate would not help, because the pfet has even less drive at 0.9 V and 1.62 V. The larger switch puts more channel charge on the summing nodes, but the direct and crossed pairs move in opposite directions at the same time, and the swap testbench shows no dependence of the step on this width (0.279 count with W = 20 um and 0.278 count with W = 60 um, in the case described in the note on the swap timing).
