# Crossed corners

The signed-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. We also ran each block's shortest testbench once at four crossings that the specification's ranges allow, to find a block that works at the signed-off corners only because its weaknesses happen to line up there. The crossings are in `corners/crossed.toml`, which CI does not run. Each figure below comes from `signoff sim corners/crossed.toml BENCH --corner NAME` on the work tree of the commit that added this page, on the schematics and, for ss_ota, on its extracted layout (capacitance only). The amplifier's rows except the chopper swap were run again on the OTA with the sensed CMFB replica (work tree of commit 46efe2e).

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | typical |
| ss_cold_high | ss | 1.98 | −40 | typical |
| ss_passive_low | ss | 1.62 | −40 | low |
| ff_passive_high | ff | 1.98 | 85 | high |

## Results

Limits are those of the rows that hold each figure at the signed-off corners.

| Figure | Limit | ff_hot_low | ss_cold_high | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| bias start-up (µs) | ≤ 10 | 0.18 | 3.30 | 0.26 | 0.14 |
| ladder vthp, vcm, vthn (V) | ±5 mV | 0.9799, 0.7999, 0.6200 | 0.9799, 0.7999, 0.6200 | 0.9799, 0.7999, 0.6200 | 0.9799, 0.7999, 0.6200 |
| clk to ph2 (ns) | 5 to 15 | 8.15 | 7.49 | 8.20 | 9.09 |
| ph1e lead (ns) | 1 to 5 | 2.20 | 1.94 | 2.12 | 2.40 |
| ph1 to ph2 gap (ns) | ≥ 2 | 5.01 | 4.68 | 4.81 | 5.96 |
| strobe delay after the clock's fall (ns) | | 20.7 | 19.1 | 19.9 | 24.0 |
| ss_tg_in worst on-resistance (kΩ) | ≤ 8 | 0.15 | 0.27 | 7.54 | 0.06 |
| ss_tg at 0, 0.6, 0.8 and 1.2 V, worst (kΩ) | ≤ 2 | 0.33 | 0.87 | 1.22 | 0.22 |
| quantizer threshold (mV) | 340 to 380 | 364.2 | 363.2 | 362.7 | 364.7 |
| quantizer decision at 1 mV (ns) | ≤ 5 | 0.98 | 1.10 | 1.56 | 0.84 |
| SAR comparator offset (mV) | ±1 | −0.013 | −0.014 | −0.013 | −0.012 |
| SAR comparator decision at 0.5 mV (ns) | ≤ 5 | 0.69 | 0.67 | 1.05 | 0.51 |
| OTA DC gain (dB) | ≥ 72 | 111.6 | 116.6 | 114.7 | 113.5 |
| CMFB replica offset, cmc − vbcm (mV) | | +3.30 | −2.50 | +1.07 | +0.62 |
| OTA loop, integration phase (°) | ≥ 55 | 57.1 | 59.6 | 57.7 | 59.4 |
| OTA loop, residue cycle (°) | ≥ 45 | 50.4 | 52.9 | 51.2 | 52.3 |
| common-mode loop, worst phase (°) | ≥ 45 | 61.9 | 61.0 | 53.6 | 65.4 |
| OTA loop in reset (°) | ≥ 40 | 43.4 | 45.9 | 43.3 | 46.6 |
| common mode within 20 mV after a start from discharged CMFB capacitors (µs) | ≤ 8 | 1.24 | 1.44 | 3.31 | 1.14 |
| held output moved by one chopper swap, worst of u = +0.87, 0 and −0.87 V (count) | ≤ 0.25 | 0.062 | 0.081 | 0.077 | 0.060 |

## What failed

Every figure that was run holds its limit.

With the first CMFB replica, the common mode failed `cmfb_recovery` at the two crossings of passives against transistors. With slow devices at −40 °C and low-value resistors and capacitors it settled 24.7 mV above vcm, and with fast devices at 85 °C and high-value passives 21.7 mV above it, so it never came within the 20 mV of the row. The error was static and mostly the replica's own offset (+19.2 and −23.4 mV in `ota_dc`), because the replica's current copies saw drain voltages unlike their diodes'. The sensed replica holds both copies at their diodes' drain voltages, and it recovers in 3.31 and 1.14 µs there, with 4.0 and 3.2 mV left at 19.9 µs (design note on the CMFB replica).

The weakest figures sit where the signed-off corners already put them: the input switch with slow devices, low supply and cold (7.54 kΩ, the same as at slow_cold, because the switch's worst point is set by the transistors), and the common-mode loop with slow devices and low-value capacitors (53.6°).

The swap row was run on the benches as they stood after the reset path got its series resistor, before the replica changed. The first runs of `ota_cm_start` at the four crossings, made before the series resistor, read 1.56 and 3.21 µs at ff_hot_low and ss_cold_high and 27.6 and 20.2 mV of static error at the passive crossings.
