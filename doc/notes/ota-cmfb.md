# Switched-capacitor CMFB: loop pole, latch-up and mirror ratios

The CMFB control node drives MCM, whose current is mirrored by MPCM into the fold sources. The sense network is non-inverting and the second stage inverts, so this mirror is the inversion the loop needs, and its gate node (ncm) carries every fold source gate.

## ncm pole

With 2 um long fold sources and an undegenerated MCM, `ota_cm` at slow_cold gave 9 deg at 6.5 MHz, because the ncm pole sat at about the common-mode crossover. The fold sources were shortened to L = 1 um (a quarter of the gate capacitance at the same W/L), and MCM got a 100 kOhm res_high_po in its source, which cuts its transconductance about three times. Its replica MCMR carries the same resistor so that vbcm still matches. `ota_cm` now reads 67 to 68 deg at 3 to 4 MHz at the three corners.

## Latched state with a fixed fold current

A variant split each fold source into a fixed 9 uA part and a 3 uA part under CMFB control, to lighten ncm. The `ota_dc` operating point then settled with both outputs at 0 V and the input pair off: with the pair off, the fixed part alone exceeded the 6 uA sink, so X stayed high and the outputs stayed low whatever the CMFB did. The variant was dropped. Any fixed fold current must stay below the sink current.

## Mirror ratios

The kit's nfet_01v8 model gives a per-finger current that depends on nf (W = 15 um in 6 fingers carried 14 uA where W = 2.5 um in one finger carried 2.05 uA). The CMFB replica then sat 40% off MCM, which would leave about 100 mV of output common-mode offset. Every current mirror now uses one unit device repeated with mult, and `ota_dc` reads a CMFB offset of -1 mV at tt and -19 to +16 mV at the other corners.
