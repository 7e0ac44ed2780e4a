# Quantizer threshold budget

The two StrongARMs compare the held integrator output u (differential) with ±0.36 V, 0.3 of Vref. With both thresholds exact, the integrator peaks at 0.36 V + 0.5·|vin|, which is 0.86 V at full scale, and the residue left after cycle 64 lies in a window one coarse step (G·Vref = 0.6 V) wide below that peak. The SAR then resolves it over ±Vref, and the amplifier stays linear over ±1.1 V differential (±0.55 V a side, review row R4).

A threshold error moves the loop, not the code. A decision taken on the wrong side of a threshold is corrected by a later one, and the sum 256·N + S still equals the input because the SAR's two overlapping bits read whatever residue is left. What a threshold error does move is the range of u:

- Raising a threshold by δ raises the peak and the final residue by δ on that side. The amplifier's linear swing then binds first, at 1.1 V, so each threshold may sit up to 0.24 V high at full scale (0.29 V at 0.9 of full scale). The SAR's own range, ±1.2 V, would allow 0.34 V.
- Lowering a threshold shrinks the range and costs nothing until the two thresholds cross. They cross when the two errors together pull them down by 0.72 V, because hi and lo would then both be high and the logic takes that as a zero step.

We checked this on the ideal loop of `sound_step/digital.py` (same update, same decision timing) with both thresholds moved from −0.3 V to +0.3 V and the input swept over ±1 V in 1 mV steps, in a scratch script that is not kept. The peak of |u| went from 0.855 V with exact thresholds to 0.956 V with one threshold 0.1 V high, 1.057 V at 0.2 V high and 1.097 V at 0.24 V high. Thresholds moved down by 0.1 to 0.3 V kept the peak at or below 0.855 V.

## Worst case seen

Inside the first-cut converter at tt the lower threshold read 0.318 to 0.341 V against 0.364 V on the `strongarm` testbench, so it was 23 to 46 mV low, which is the harmless direction. In the first cycles after a start from the op-based guess, when the output common mode was still 0.68 V, the threshold was more than 90 mV off. Even 90 mV high would leave the peak near 0.95 V, inside the 1.1 V swing. The budget is therefore 0.24 V upward for each threshold at full scale, and the worst error seen uses less than half of it. The converter testbenches now start from the idle steady state, so the common-mode error of the first cycles no longer appears in their runs.

## Mismatch and common mode

The StrongARM's threshold follows the output common mode at about 2 mV a mV below vcm, and mismatch spreads it by 18 mV (sigma). Over 30 samples at tt the highest threshold with the inputs 90 mV below vcm was 587.8 mV, 12 mV inside this budget, and with the inputs 120 mV below vcm, where the common mode at the strobes can reach under mismatch, it was 648.7 mV, 49 mV over it (design note on the StrongARM's threshold under mismatch). A low output common mode also takes swing from the low output directly, so the swing binds before this budget does once the common mode is more than about 50 mV below vcm (design note on the output common mode under mismatch).
