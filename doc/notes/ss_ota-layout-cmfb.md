# CMFB recovery of the drawn OTA

With the extracted ss_ota in place of its schematic, `ota_cm_start` recovered much more slowly. The first floorplan that met the phase margin (commit 3ffb066) took 13.2 µs at tt to bring the output common mode within 20 mV, against 4.34 µs for the schematic, and the error left at 19.9 µs was 13 mV instead of 2.6 mV. The slow part is the CMFB's settling point, not its speed: a few millivolts of extra common-mode offset put the error close to the 20 mV band, and the crossing moves late.

Removing the extracted capacitance net by net found the cause. The runs below are `ota_cm_start` at tt, run by hand in signoff's run folder on the layout with the CMFB capacitors already moved next to their switches, where the full extraction reads 11.2 µs and 11.5 mV.

| Removed | Recovery (µs) | Error at 19.9 µs (mV) |
|---|---|---|
| nothing | 11.2 | 11.5 |
| everything on ap, bp, an, bn | 9.2 | 10.5 |
| everything on cmc | 4.7 | 3.3 |
| cmc to vssa and vdda only | 11.2 | 12.0 |
| cmc to the clock nets only | 5.2 | 3.2 |

On the layout just before (same recovery, 12.5 mV left), removing all the wiring capacitance gave 4.25 µs and 1.4 mV, close to the schematic.

The coupling from ph2 onto `cmc` was 2.5 fF, mostly where the riser of `cmc` from the ph2 switches (XMS4P, XMS4N) ran beside their gate riser up to a track in the middle of the channel. Each ph2 edge then puts charge on the CMFB's control node that the switches do not take back, and the loop settles with that offset. The layout now gives `cmc` the lowest track, so the two risers run together for a few micrometres only (0.99 fF), and the CMFB capacitors sit first in the capacitor column, next to their switches. Wider riser spacing on the two ph2 switches took the coupling to 0.75 fF but moved the error to 19.7 mV at tt, so the settling point is not monotonic in these couplings and that change was dropped.

At commit f87b636 the drawn OTA reads 6.11 µs at tt (5.4 mV left) and 1.08 µs at fast_hot against the 8 µs row, and at slow_cold it does not recover within the 20 µs of the testbench (22.8 mV left). The schematic reads 9.17 µs at slow_cold, so that corner was already open. A settling point that moves with a fraction of a femtofarad on `cmc` is a property of the CMFB rather than of this layout, so the remedy belongs there: the preset switch (XMPRE on `pre`), which this testbench still holds off, or clock feedthrough that cancels on `cmc`.

With the chopper's 10 µm refresh capacitors and the reset path's series resistor, the drawn OTA reads 2.70 µs at tt and 1.92 µs at fast_hot, and 19.8 µs at slow_cold, where the common mode settles 19.1 mV above vcm (`signoff sim signoff/sound_step.toml ota_cm_start` at each corner, work tree of the merge). The row stays open at slow_cold, but a conversion started 16 cycles after an all-zero start reads +0.3 LSB there (`convert_cold`), so the residual common-mode error does not reach the code.
