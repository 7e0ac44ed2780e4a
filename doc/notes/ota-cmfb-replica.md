# CMFB settling point: the replica's two mirrors

At slow_cold the drawn OTA's common mode settles 19.1 mV above vcm in `ota_cm_start`, just inside the 20 mV band of `cmfb_recovery`, so the last crossing comes at 19.8 µs. We split the 19 mV into its parts and found that most of it is the CMFB replica, not the switched-capacitor network.

## Where the error comes from

The switched-capacitor CMFB settles where the voltage on the sense capacitors equals vcm − vbcm, so the output common mode ends up off vcm by cmc − vbcm, the difference between the control voltage the amplifier needs and the replica's. A rerun of the bench at slow_cold with cmc and vbcm saved (deck of `signoff sim signoff/sound_step.toml ota_cm_start --corner slow_cold`, run by hand with signoff's start-up file, work tree of commit c475127, extracted layout) gave, averaged over 15 to 20 µs:

| Figure | mV |
|---|---|
| output common mode above vcm | 20.0 |
| cmc − vbcm | 16.3 |
| rest (switch charge and coupling on the CMFB nodes) | 3.7 |

`ota_dc` prints cmc − vbcm from its operating point (`cmfb_offset_mv`), and the same figure at every corner shows the pattern. The crossed corners are those of the crossed-corners page.

| Corner | tt | slow_cold | fast_hot | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| cmc − vbcm (mV) | −1.05 | +15.95 | −19.13 | +19.18 | −23.43 |

At fast_hot `ota_cm_start` reads 1.92 µs although the common mode ends 16.1 mV off vcm, because there it approaches its settling point from below and crosses the band only once.

To find which mirror sets the replica's current wrongly, we held the drain of one device at a time at the voltage of its own diode (an ideal cascode in the extracted netlist, operating point of `ota_dc`). MB1 copies ib_ota from the diode MB0 into MPB, and MPB4 copies MPB's current into the replica MCMR.

| Case | tt | slow_cold | fast_hot | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| as drawn (mV) | −1.05 | +15.95 | −19.13 | +19.18 | −23.43 |
| MPB4 drain at vbp (mV) | −3.97 | +5.11 | −12.14 | +6.81 | −14.05 |
| MB1 drain at ib_ota (mV) | +2.37 | +10.41 | −7.77 | +13.04 | −10.33 |
| both (mV) | −0.37 | −0.84 | −0.31 | +0.20 | −0.51 |

With both copies at their diodes' drain voltages the replica lands within 0.9 mV at all five corners, so the amplifier's own mirrors (tail, sinks and fold sources) add next to nothing. The error comes from the drain voltages of these two copies. MB1's drain is vbp, 0.50 V at slow_cold and 1.08 V at fast_hot, against 0.71 and 0.64 V on MB0. MPB4 sees 0.79 and 1.05 V across it, against 1.12 and 0.90 V on MPB. Both copies fall short at slow_cold and run over at fast_hot, so the replica's current follows supply and process and drags vbcm along.

## Attempt 3

Two fixes that need no new bias were tried on the extracted netlist and dropped.

| Change | slow_cold (mV) | fast_hot (mV) | Why dropped |
|---|---|---|---|
| RCM and RCMR halved to 54 µm | +8.43 | −17.87 | ota_cm falls from 59.9° and 58.8° to 49.0° and 47.6° |
| MPB4 as two stacked 0.5 µm devices, widths swept | | | once centred at tt the offset still spans about 45 mV between slow_cold and fast_hot |

The fix that the table points to is a replica path whose two copies see the drain voltages of their diodes, for example with cascodes in both mirrors, which needs a new bias at slow_cold headroom. It is not drawn yet.
