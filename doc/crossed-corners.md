# Crossed corners

The signed-off corners pair slow devices with low supply and cold, and fast devices with high supply and heat. We also ran each block's shortest testbench once at four crossings that the specification's ranges allow, to find a block that works at the signed-off corners only because its weaknesses happen to line up there. The crossings are in `corners/crossed.toml`, which CI does not run. Each figure below comes from `signoff sim corners/crossed.toml BENCH --corner NAME` on the work tree of the commit that added this page, on the schematics and, for ss_ota, on its extracted layout (capacitance only). The amplifier's rows were run again on the final OTA, with the sensed CMFB replica, the 16 µA output stage and the two-device chain to its gates (`signoff sim corners/crossed.toml ota_dc ota_loop ota_residue ota_cm ota_reset ota_cm_start ota_swap --corner ...`, work tree of commit 47bc576); "no op" marks a bench whose operating point did not converge (see below).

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
| OTA DC gain (dB) | ≥ 72 | 111.4 | 116.1 | 114.3 | 113.3 |
| CMFB replica offset, cmc − vbcm (mV) | | +3.30 | −2.50 | +1.07 | +0.62 |
| OTA loop, integration phase (°) | ≥ 55 | 62.7 | 64.7 | 62.9 | 64.5 |
| OTA loop, residue cycle (°) | ≥ 45 | 55.4 | 57.7 | 55.9 | 57.1 |
| common-mode loop, worst phase (°) | ≥ 45 | 64.5 | 63.8 | 56.7 | 67.7 |
| OTA loop in reset (°) | ≥ 40 | 50.5 | 52.3 | 49.6 | 53.2 |
| common mode within 20 mV after a start from discharged CMFB capacitors (µs) | ≤ 8 | 1.06 | 1.30 | 2.18 | 1.10 |
| held output moved by one chopper swap, worst of u = +0.87, 0 and −0.87 V (count) | ≤ 0.25 | 0.068 | 0.082 | 0.108 | 0.107 |

## What failed

Every figure holds its limit. At ss_cold_high (slow devices, 1.98 V, −40 °C) the four amplifier benches that start from an operating point (`ota_dc`, `ota_loop`, `ota_residue`, `ota_reset`) first found none on the final OTA. Their start point put the output gates gp and gn at 1.62·vdd − 2.12 V, the bias vbp at the signed-off corners, where supply and process move together. At slow devices and high supply that guess is 1.09 V, while vbp sits near 0.86 V (1.98 V less the 1.12 V that vbp sits below the supply at slow_cold), and the solver fell back to a transient operating point, which the benches refuse. The start point is now a parameter, gate_start, which the signed-off configurations set to the old formula (benches/start_points.spice) and the crossed configuration sets for each corner, 0.86 V at ss_cold_high. From there the four benches converge, and their figures in the table come from `signoff sim corners/crossed.toml ota_dc` (and `ota_loop`, `ota_residue`, `ota_reset`) `--corner ss_cold_high` on the work tree of the commit that made gate_start a parameter. `ota_dc` at slow_cold through the converter's configuration and `ota_loop` at slow_cold through the OTA's read as before (113.8 dB, 65.1°).

With the first CMFB replica, the common mode failed `cmfb_recovery` at the two crossings of passives against transistors. With slow devices at −40 °C and low-value resistors and capacitors it settled 24.7 mV above vcm, and with fast devices at 85 °C and high-value passives 21.7 mV above it, so it never came within the 20 mV of the row. The error was static and mostly the replica's own offset (+19.2 and −23.4 mV in `ota_dc`), because the replica's current copies saw drain voltages unlike their diodes'. The sensed replica holds both copies at their diodes' drain voltages, and on the final OTA it recovers in 2.18 and 1.10 µs there (design note on the CMFB replica).

The weakest figures sit where the signed-off corners already put them: the input switch with slow devices, low supply and cold (7.54 kΩ, the same as at slow_cold, because the switch's worst point is set by the transistors), and the common-mode loop with slow devices and low-value capacitors (56.7°).

The first runs of `ota_cm_start` at the four crossings, made before the series resistor, read 1.56 and 3.21 µs at ff_hot_low and ss_cold_high and 27.6 and 20.2 mV of static error at the passive crossings.
