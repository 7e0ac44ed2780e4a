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

## Attempt 4: a sensed replica path

Plain cascodes on MB1 and MPB4 do not fit at slow_cold. A p-channel diode at 2 µA a unit needs 1.12 V there, and a copy of MB0 needs 0.71 V on its drain plus a cascode's saturation voltage, which adds up to more than the 1.62 V supply. MPB4 cannot reach the 1.12 V of MPB either, because MCMR holds its drain at 0.83 V. So the replica now has its own path, in which no diode has to stand on top of another.

| Device | Role |
|---|---|
| MB4 | one more unit of the ib_ota mirror, sinks its 2 µA from rsense |
| MPR, MPRC | p-channel source of that current into rsense, with its cascode on vbpc |
| MPB4, MPB4C | copy of MPR into MCMR, with the same cascode |
| MRA, MRB, MRT, MRD | sense pair: MRA on ibias, MRB on rsense, a 4 µA tail and a load sized as MPR, driving vbr |
| MRC | p-channel gate capacitor on rsense, the loop's dominant pole |

The pair compares rsense with ibias and moves vbr, the gate of MPR and MPB4, until MPR carries exactly what MB4 sinks. MB4 then works at the drain voltage of its diode MB0, give or take the pair's imbalance, and the two cascodes hold MPR and MPB4 at one drain voltage, whatever vbcm and the supply do. MRD only sets vbr's level and has no share in the copy, so its own drain voltage does not matter. Its error moves rsense by a few tens of millivolts at most. The operating point of `ota_dc` on the schematic shows how close the drains sit.

| Node (V) | tt | slow_cold | fast_hot |
|---|---|---|---|
| ibias (drain of MB0) | 0.668 | 0.707 | 0.641 |
| rsense (drain of MB4) | 0.639 | 0.673 | 0.615 |
| rmid (drain of MPR) | 1.440 | 1.358 | 1.527 |
| bmid (drain of MPB4) | 1.441 | 1.359 | 1.530 |

With the new path `ota_dc` reads the replica's offset below 1.1 mV at the five corners of the first table, and within 3.3 mV at the two crossings of supply and temperature (`signoff sim` of `ota_dc` with `signoff/sound_step.toml` and with `corners/crossed.toml`, work tree of commit 46efe2e, extracted layout). The figures before the change at ff_hot_low and ss_cold_high come from the schematic, which agrees with the extracted netlist to 0.01 mV at tt.

| cmc − vbcm (mV) | tt | slow_cold | fast_hot | ss_passive_low | ff_passive_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|---|---|
| before | −1.05 | +15.95 | −19.13 | +19.18 | −23.43 | +5.34 | −6.16 |
| sensed replica | +0.60 | +0.08 | +0.78 | +1.07 | +0.62 | +3.30 | −2.50 |

The larger figures at the two crossings are not traced yet. MCM's drain is not their cause: holding MCMR's drain at MCM's drain voltage as well, with an ideal source on the schematic, moved the five corners to between −3.0 and +1.3 mV rather than closer to zero.

`ota_cm_start` on the same work tree (extracted layout) now recovers well inside the 8 µs of `cmfb_recovery` at every corner we have.

| Figure | tt | slow_cold | fast_hot | ss_passive_low | ff_passive_high | ff_hot_low | ss_cold_high |
|---|---|---|---|---|---|---|---|
| recovery (µs) | 1.39 | 3.35 | 1.31 | 3.31 | 1.14 | 1.24 | 1.44 |
| error left at 19.9 µs (mV) | 4.5 | 1.3 | 6.0 | 4.0 | 3.2 | 6.3 | 0.9 |

The few millivolts left are the switch charge and coupling on the CMFB nodes that the first part of this note measured. The change costs 5.6 µA at tt (`ota_dc` reads 60.5 against 54.9 µA for the whole OTA) and 3,050 µm² (the cell is 445.7 × 98.1 µm).

The loop around rsense has one slow node, rsense itself, because vbr sits on the diode MRD. A loop-gain run on the schematic devices alone (the replica, its bias and MCMR, loop broken at the gate of MRB, no wiring) gives 40 dB at DC and 77° at 20 MHz at tt, 66° at 36 MHz at slow_cold and 64° at 48 MHz at ss_passive_low. Without MRC the margin falls to about 28°. Note that MRC is weakest at slow_cold, where its gate only just reaches the p-channel threshold, so its size is set there.

A first version put a source follower between rsense and vbr, with a cascode on MB4 biased from a stack of two diodes. The follower drops 0.5 to 0.6 V whatever its size, so at fast_hot rsense rose to 1.65 V, above the source of MPR's cascode, and the offset read −10.8 mV there (schematic). It was dropped for the sense pair, which needs fewer devices and no second bias.

The new nodes also made the operating point of the OTA benches fail, which the note on the replica's operating point describes.

The redrawn channel moved one figure that has nothing to do with the replica. `ph2_end` reads the ph2-end step that follows the size of d at 0.0142, 0.0049 and 0.0135 count at tt, slow_cold and fast_hot, against 0.0072, 0.0049 and 0.0026 before, inside the 0.02 of its row. On the schematics the old and the new replica read 0.0053 and 0.0048 count at tt (`signoff sim` with the drawn OTA's layout key taken out), and a layout with the three new tracks at the top of the channel instead of beside ibias read 0.0160 count. The step is a few tens of microvolts, so it follows small changes of the channel's coupling. We kept the tracks beside ibias, where the replica's nets stay in the bias corner of the cell.
