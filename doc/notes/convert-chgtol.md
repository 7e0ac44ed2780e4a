# Converter runs: chgtol 1e-13 moves both codes

Raising chgtol, the charge floor of ngspice's truncation error test, from its default of 1e-14 C to 1e-13 C cut the window deck at tt from 2198 to 1554 time points and from 84 to 66 s of CPU, and the window still agreed with the tight run within 0.30 mV of u. The whole conversions at ±0.9 of full scale then read 12291 and −12301, while the same decks at 1e-14 C, from the same seed, read 12297 and −12296 (`convert` at tt and a scratch run of its conversion decks, drawn OTA, work tree). Both codes moved down by 5 to 6 counts, an offset rather than a gain error, and the output common mode at the start sat 1.5 mV lower after the three warm cycles.

The window only covers the first 8 integrations, so it cannot see an error that comes from later in the conversion, and we did not look for where the counts were lost. At 3e-14 C the codes read 12296 and −12295, one count from the default, with 16% fewer time points and a quarter less CPU, so the fast runs first took 3e-14 C. A change of chgtol must be judged on whole conversions, not on the window alone.

At 3e-14 C the common mode then moved −0.79 mV at tt and −0.59 mV at slow_cold over the last idle cycle before the start, against −0.10 and −0.34 mV at the default, close to the ±1 mV of convert_start_drift. The charge floor decides how closely the switched-capacitor nodes keep their charge from step to step, and the converter computes with that charge, so the benches went back to the default of 1e-14 C and pay the quarter of CPU.
