# ss_tg: on-resistance near 0.95 V at slow_cold

At slow_cold (ss, 1.62 V, -40 C) both devices of a transmission gate are in weak inversion around 0.95 V. A gate of nfet_01v8_lvt 5/0.15 and pfet_01v8 10/0.15 measures 57 kOhm at 0.95 V and 29 kOhm at 0.90 and 1.00 V in a DC sweep. The conductance grows only linearly with width, about 1.5 uS/um for the lvt nfet and 1.15 uS/um for the pfet at that point, so 5 kOhm over the whole range would need about 60/0.15 and 120/0.15.

We kept ss_tg at 10/0.15 and 20/0.15, which the switch drivers can carry in the numbers the integrator and the SAR use. `signoff sim signoff/sound_step.toml switch_ron --corner slow_cold` gives 25.6 kOhm worst over 0 to 1.2 V, 1.2 kOhm worst at 0, 0.6, 0.8 and 1.2 V, and 0.81 kOhm at 1.2 V. The pfet with its source at 1.2 V and its well at 1.62 V does conduct. ss_tg is therefore fine for the DAC, the summing nodes and the parking short, and for small capacitors anywhere, but not for a large capacitor whose plate passes 0.85 to 1.05 V. ss_tg_in (40/0.15 and 60/0.15) measures 7.5 kOhm at its worst point and should be used there.
