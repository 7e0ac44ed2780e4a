# Sound-step datasheet

Sound-step converts a ±1 V differential input to a 16-bit two's complement code D in 38 µs. The first 64 cycles of the 2 MHz clock run a first-order incremental switched-capacitor loop: the integrator adds half the input each cycle and subtracts half the reference whenever the three-level quantizer saw its output above +0.3·Vref or below −0.3·Vref. The sum of those decisions is the coarse code N. The SAR then converts what is left on the integrator, the residue u = 0.5·(64·Vin − N·Vref), over ±Vref into S. The output is

    D = 256·N + S − 512,   Vin = D·Vref/16384

so one count is 73.24 µV at Vref = 1.2 V. The specification's LSB is full scale over 2^14, 122.07 µV, which is 5/3 of a count. Every figure in LSB below uses that LSB.

## Operation

A conversion starts at the rising clock edge where `start` is high while the converter is idle. That cycle is cycle 0 and `done` is high during cycle 76.

| Cycle | What happens |
|---|---|
| idle, 0 | Ci is shorted; Cs samples the input on ph1; the SAR bottom plates are parked by the p-to-n short and its top plates held at vrefp |
| 1 | first integration, with no reference subtracted |
| 2 to 64 | integration on ph2 with d·Vref subtracted, d taken from the quantizer's decision in the cycle before |
| 65 | the SAR bottom plates track the integrator outputs through 10 kΩ; the top plates open first at the end |
| 66 to 75 | one SAR decision a cycle, most significant bit first |
| 76 | `done`; code, dout14 and ovr are valid |

The amplifier is chopped once per conversion. The logic raises its chop request in cycle 32, and ss_chop swaps the amplifier's inner choppers about 64 ns after that cycle's strobe at 27 °C (49 ns at fast_hot, 93 ns at slow_cold, `ota_swap`), once the quantizer has latched, and the input chopper about 1 ns later. Cycles 1 to 32 therefore integrate the amplifier's offset with one sign and cycles 33 to 64 with the other, and the request stays high through the residue and SAR cycles so that nothing swaps again before the SAR has decided. It falls in cycle 76, and the choppers swap back in idle.

## Timing

| Parameter | Value |
|---|---|
| clock | 2 MHz, continuous, 1 ns edges |
| conversion | 76 cycles from the edge that takes `start` to `done`, 38 µs |
| throughput | one conversion every 77 cycles (38.5 µs) at most, since a start is taken only in idle |
| `start` | sampled at the rising clock edge, ignored while a conversion runs |
| outputs | code, dout14 and ovr are registered at the edge that raises `done` and hold until the next conversion's |

The clock phases are made from `clk` by ss_phase_gen. ph2 (integrate) rises about 8 ns after the rising edge and falls at the falling edge. ph1e and ph1 (sample) rise about 8 ns after the falling edge. ph1e opens the summing-node side of Cs at the next rising edge and ph1 opens the input side about 2 ns later, which is the early bottom-plate sampling. The comparators strobe about 20 ns after the falling edge.

## Power-up

The clock must run continuously, because the amplifier's switched-capacitor common-mode feedback is refreshed by the clock phases in idle too. After power-up, or after the clock was stopped, 16 idle cycles must pass before the first start. From discharged capacitors and low outputs the common-mode feedback of the drawn OTA settles within 20 mV of vcm in 1.18 µs at −40 °C, 2.18 µs at 27 °C and 1.67 µs at 85 °C (`ota_cm_start` at slow_cold, tt and fast_hot, extracted layout), inside the 8 µs of 16 cycles, and a conversion at 0 V started 16 cycles after every node was at 0 V reads 0 (+0.3 LSB) at slow_cold and +2 (+1.5 LSB) at fast_hot (`convert_cold`), both in the CI run of commit 25c08fe on the present CMFB replica. A start during a conversion is ignored, and the earliest next start is one cycle after `done`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | ±1 V differential full scale, common mode 0.6 V ± 0.1 V |
| vrefp, vrefn | analog in | 1.2 V reference and its return |
| vdda, vssa | supply | 1.62 to 1.98 V analog supply |
| vccd, vssd | supply | 1.62 to 1.98 V digital supply |
| clk | in | 2 MHz, runs continuously (the amplifier's common-mode feedback is refreshed by it in idle) |
| rst_n, start | in | reset, and a one-cycle request that starts a conversion |
| trim3…trim0 | in | trim code of the interstage gain, two's complement, 0000 is the middle of the range |
| code15…code0 | out | D, two's complement |
| dout13…dout0 | out | dout14, round(0.6·D) saturated to −8192…8191, two's complement |
| ovr | out | over-range |
| done | out | high for one cycle when code, dout14 and ovr are valid, 76 cycles (38 µs) after start |

## Levels

All bias levels come from the reference, so the converter is ratiometric.

| Node | Level | Source |
|---|---|---|
| input and DAC common mode | 0.6 V | vrefp and vrefn average |
| vcm: amplifier outputs and summing nodes | 0.8 V | ss_ladder |
| vthp, vthn: quantizer thresholds | 0.98 V, 0.62 V | ss_ladder |
| SAR top-plate reset | 1.2 V | vrefp |

The reference input draws about 11 µA (the ladder and the DAC's charge). The integrator's DAC takes its step from the reference at Cs's bottom plates, so the converter's gain follows the drop across the reference's source resistance: with the benches' 20 Ω the DAC sees 0.21 to 0.24 mV less than vrefp, which reads as +0.02 % of gain, about +2.4 counts at ±0.9 of full scale (scratch run of the ph2_end circuit at +0.9 V, transistors, design note on the converter's gain error). The trim cannot take this out. A reference source of 100 Ω would give about +0.1 %.

## Trim

The interstage gain G = Cs/Ci is trimmed by adding units of 5 fF to Ci, which is built of 392 fixed units of the same cell. The pins `trim3…trim0` are a two's complement code t, and 8 + t units are engaged, so 0000 is the middle of the range. A step of one unit changes G by 0.25 % and the seam step by 0.64 counts, and the range is about ±2 %. A larger code lowers G.

The code is found on a tester by the trim procedure (`find_code` in `sound_step/trim.py`, described on the trim page). It reads words at DC inputs on either side of the coarse transition beside 0 V (11.43 mV), four sub-count offsets on each side, and takes the seam step from their means. It starts at code −8, read on two offsets a side, picks a code from that step and the designed sensitivity, confirms it with a second reading, fits a line through its readings and reads the code nearest the line's zero before taking it. It takes two to five readings, 12 to 36 conversions (20 for most parts in the error model), and about a millisecond of converter time. The procedure is run at 27 °C and 1.8 V, and the code is then held over temperature and supply.

On transistors at tt the procedure read −5.6 counts at code −8 (two offsets a point), +0.8 at +1 and 0.0 at 0000, and chose 0000 (`trim` in the CI run of commit 25c08fe, 20 conversions, no wrong decision, the chop line in its state throughout; the same readings as in the CI run of commit ed6d3d1, which read code −8 on four offsets a point in 24 conversions). In the error model of that run every seam step of every one of the 40 mismatch samples at every corner stayed within 0.43 LSB after trim (`model`).

## Results

Every figure in the table below comes from the CI run of commit 25c08fe (`.ci/run` on a clean clone, 8 cores), tabulated from its report by `doc/results_table.py`. "Transistors" is the whole converter or its block in ngspice, with ss_ota as its extracted layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. "Model" is the error model (model page), which takes every parameter from block runs at the same corner in the same bench. "Routed layout" is the stock OpenROAD flow of ss_control, timed with its extracted parasitics. Rows marked (own) are the project's checks of its design review and its blocks, the others are the specification's. Limits are the specification's. Figures at four crossed corners are on the crossed-corners page.

| Row | Limit | Unit | tt | slow_cold | fast_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| trim_seam | ≤ 1 | LSB | 0 |  |  | transistors | met |
| bias_startup | ≤ 10 | us | 0.183 | 1.23 | 0.13 | transistors | met |
| ota_pm | ≥ 55 | deg | 63.27 | 65.08 | 62.35 | transistors | met |
| ota_cm_pm | ≥ 45 | deg | 64.05 | 63.98 | 62.57 | transistors | met |
| ota_residue_pm | ≥ 45 | deg | 56.03 | 58.1 | 55.19 | transistors | met |
| ota_dc_gain | ≥ 72 | dB | 114.5 | 113.8 | 113.2 | transistors | met |
| conv_offset | ±16 | LSB | 0.9 | 0.3 | 1.2 | transistors | met |
| conv_gain_error | ±2 | % | 0.057 | 0.0326 | 0.118 | transistors | met |
| conv_offset_mismatch | ±16 | LSB | 2.1 (sample 1), 0.9 (sample 2), -0.9 (sample 3), 1.5 (sample 4), 2.1 (sample 5), 4.5 (sample 6), 0.3 (sample 7), 1.5 (sample 8) |  |  | transistors | met |
| model_agreement | ≤ 8 | LSB | 1.2 | 3 | 3.6 | transistors and model | met |
| supply_current | ≤ 100 | uA | 87.44 |  |  | transistors | met |
| model_inl | ≤ 2 | LSB | 0.7625 | 0.7903 | 0.7748 | model | met |
| model_dnl | ≥ -0.9 | LSB | -0.7499 | -0.7498 | -0.7498 | model | met |
| model_seam | ≥ 38 |  | 40 | 40 | 40 | model | met |
| model_seam_untrimmed | ≤ 1 | LSB | 0.3429 | 0.7714 | 0.3429 | model | met (stretch) |
| model_noise | ≤ 60 | uVrms | 29.57 (temp=85) | 28.56 (temp=85) | 30.83 (temp=85) | model | met |
| model_sndr | ≥ 78 | dB | 82.07 | 82.5 | 81.67 | model | met (stretch) |
| logic_failures | ≤ 0 |  | 0 |  |  | RTL | met |
| logic_checked | ≥ 1000 |  | 1241 |  |  | RTL | met |
| logic_reset | ≤ 0 |  | 0 |  |  | RTL | met |
| flow_violations | ≤ 0 |  | 0 |  |  | routed layout | met |
| flow_setup_slack | ≥ 0 | ns | 0.7273 |  |  | routed layout | met |
| flow_hold_slack | ≥ 0 | ns | 0.2284 |  |  | routed layout | met |
| integrator_sum_cm (own) | ≤ 120 | mV |  | 73.48 (vincm=0.5), 78.44 (vincm=0.7) |  | transistors | met |
| cold_start_offset (own) | ±16 | LSB |  | 0.3 | 1.5 | transistors | met |
| cmfb_recovery (own) | ≤ 8 | us | 2.184 | 1.18 | 1.671 | transistors | met |
| convert_decisions (own) | ≤ 0 |  | 0 | 0 | 0 | transistors | met |
| convert_zero_decisions (own) | ≤ 0 |  | 0 (sample 1), 0 (sample 2), 0 (sample 3), 0 (sample 4), 0 (sample 5), 0 (sample 6), 0 (sample 7), 0 (sample 8) |  |  | transistors | met |
| convert_cold_decisions (own) | ≤ 0 |  |  | 0 | 0 | transistors | met |
| trim_decisions (own) | ≤ 0 |  | 0 |  |  | transistors | met |
| convert_start_cm (own) | ±30 | mV | 11.37 | 7.116 | 16.67 | transistors | met |
| convert_start_diff (own) | ±2 | mV | 0.009 | 0.009 | 0.007 | transistors | met |
| convert_start_drift (own) | ±1 | mV | -0.142 | 0.162 | -0.046 | transistors | met |
| switch_in_ron (own) | ≤ 8 | kOhm | 0.1891 | 7.536 | 0.06427 | transistors | met |
| switch_ron_levels (own) | ≤ 2 | kOhm | 0.4654 | 1.219 | 0.2162 | transistors | met |
| switch_ron_vrefp (own) | ≤ 2 | kOhm | 0.4654 | 0.8076 | 0.2162 | transistors | met |
| phase_nonoverlap (own) | ≥ 2 | ns | 4.82 | 8.159 | 3.377 | transistors | met |
| phase_ph2_delay (own) | ≥ 5, ≤ 15 | ns | 7.781 | 12.49 | 5.681 | transistors | met |
| phase_ph1e_lead (own) | ≥ 1, ≤ 5 | ns | 2.062 | 3.063 | 1.571 | transistors | met |
| strongarm_threshold (own) | ≥ 340, ≤ 380 | mV | 363.7 | 363.7 | 363.7 | transistors | met |
| strongarm_threshold_mismatch (own) | ≥ 0, ≤ 600 | mV | 307.3 to 404.4 (60 values, 30 samples) |  |  | transistors | met |
| strongarm_threshold_cm_low (own) | ≤ 600 | mV | 550.8 to 648.3 (60 values, 30 samples) |  |  | transistors | missed |
| strongarm_threshold_cm_high (own) | ≥ 0 | mV | 128.4 to 195.2 (59 values, 30 samples) |  |  | transistors | met |
| strongarm_threshold_cm_corners (own) | ≤ 600 | mV | 604.4 | 603.5 | 603.1 | transistors | missed |
| strongarm_decide (own) | ≤ 5 | ns | 1.037 | 1.529 | 0.8311 | transistors | met |
| sar_comp_offset (own) | ±1 | mV | -0.0136 | -0.008829 | -0.01577 | transistors | met |
| sar_comp_decide (own) | ≤ 5 | ns | 0.6764 | 1.042 | 0.5145 | transistors | met |
| ladder_vcm (own) | ≥ 0.795, ≤ 0.805 | V | 0.7999, 0.7999 | 0.7999, 0.7999 | 0.7999, 0.7999 | transistors | met |
| ladder_vthp (own) | ≥ 0.975, ≤ 0.985 | V | 0.9799, 0.9799 | 0.9799, 0.9799 | 0.9799, 0.9799 | transistors | met |
| ladder_vthn (own) | ≥ 0.615, ≤ 0.625 | V | 0.62, 0.62 | 0.62 | 0.62, 0.62 | transistors | met |
| cosim_code (own) | ≥ -5900, ≤ -5900 |  | -5900 | -5900 | -5900 | transistors | met |
| ota_reset_pm (own) | ≥ 40 | deg | 50.94 | 53.24 | 49.79 | transistors | met |
| ph2_end_even_step (own) | ≤ 0.02 | count | 0.004943 | 0.007737 | 0.003063 | transistors | met |
| ph2_end_idle_ripple (own) | ≤ 2 | mV | 1.228 | 1.329 | 1.497 | transistors | met |
| ota_pm_sum_cm (own) | ≥ 55 | deg | 63.7 (sum_cm=0.7), 62.85 (sum_cm=0.9) | 65.76 (sum_cm=0.7), 60.52 (sum_cm=0.9) | 62.8 (sum_cm=0.7), 61.98 (sum_cm=0.9) | transistors | met |
| ota_residue_pm_sum_cm (own) | ≥ 45 | deg | 56.46 (sum_cm=0.7), 55.6 (sum_cm=0.9) | 58.83 (sum_cm=0.7), 53.49 (sum_cm=0.9) | 55.63 (sum_cm=0.7), 54.83 (sum_cm=0.9) | transistors | met |
| chop_swap_step (own) | ≤ 0.25 | count | 0.07198 | 0.1428 | 0.096 | transistors | met |
| chop_after_strobe (own) | ≥ 10 | ns | 63.81 | 93 | 49.25 | transistors | met |
| chop_before_ph2 (own) | ≥ 50 | ns | 174.1 | 137.9 | 192 | transistors | met |
| chop_input_lag (own) | ≥ 0.3 | ns | 0.845 | 1.178 | 0.655 | transistors | met |
| chop_input_break (own) | ≥ 0 | ns | 0.208 | 0.465 | 0.112 | transistors | met |
| convert_chop_state (own) | ≤ 0 |  | 0 | 0 | 0 | transistors | met |
| convert_zero_chop_state (own) | ≤ 0 |  | 0 (sample 1), 0 (sample 2), 0 (sample 3), 0 (sample 4), 0 (sample 5), 0 (sample 6), 0 (sample 7), 0 (sample 8) |  |  | transistors | met |
| convert_cold_chop_state (own) | ≤ 0 |  |  | 0 | 0 | transistors | met |
| trim_chop_state (own) | ≤ 0 |  | 0 |  |  | transistors | met |

Key figures, from the same run:

| Figure | Value | Source |
|---|---|---|
| resolution | 14 bits (dout14), 16-bit word D with 5/3 counts a 14-bit LSB | design |
| conversion time | 38 µs at 2 MHz | design |
| offset, untrimmed | +0.3 to +1.2 LSB over corners, −0.9 to +4.5 LSB over 8 mismatch samples | transistors |
| gain error | +0.03 to +0.12 % | transistors |
| INL, DNL after trim | 0.79 LSB, −0.75 LSB, worst of 40 samples and three corners | model |
| seam after trim | within 0.43 LSB in every sample and corner | model |
| input-referred noise at 85 °C | 28.6 to 30.8 µVrms, estimated from .noise and kT/C | model |
| SNDR, −1 dBFS, 109 Hz | 81.7 to 82.5 dB | model |
| supply current, VDDA, tt | 87.4 µA | transistors |
| model against transistors, ±0.9 of full scale | 1.2, 3.0 and 3.6 LSB at tt, slow_cold and fast_hot | model and transistors |
| logic timing | 0.73 ns setup and 0.23 ns hold slack at the worse corner | routed layout |

Every row of the specification in the table is met. The project's own rows strongarm_threshold_cm_low and strongarm_threshold_cm_corners are not: with its inputs 120 mV below vcm the StrongARM's threshold reads up to 648 mV over 30 samples and 603 to 604 mV without mismatch, against 600 mV, and both stay open (design note on the StrongARM's threshold under mismatch and common mode).

## Plots

![INL and DNL of the model after trim](plots/model_linearity.png)

![Seam step before and after trim over 40 mismatch samples, model](plots/model_seam.png)

![Input-referred noise by source at 85 °C, model](plots/model_noise.png)

![Loop gain of the extracted ss_ota](plots/ota_loop.png)

![ss_ota layout](plots/ss_ota_layout.png)

![ss_control after the stock OpenROAD flow](plots/ss_control_layout.png)

The linearity, seam and noise plots are drawn by `doc/plots/model_plots.py` from the `model` and `model_noise` runs at tt of the CI run of commit ea88083. The INL and DNL show the nominal converter and the mismatch sample with the lowest DNL, after trim. The seam plot gives the largest seam step over all 104 coarse transitions of each sample, at code 0000 and after trim. At tt the untrimmed seam is already small, and the procedure's reading beside 0 V sits about a quarter count above the seam elsewhere, so trimming leaves up to 0.43 LSB. The loop gain is drawn by `doc/plots/ota_loop_plot.py` from the `ota_loop` run of `signoff sim signoff/ss_ota.toml ota_loop --corner tt` (extracted ss_ota, work tree of commit 5a01cc2). The layouts are drawn by `doc/plots/ss_ota_layout_plot.py` from the GDS that `make layout` writes and by `doc/plots/ss_control_layout_plot.py` from the stock flow's final GDS.

## Conditions of the benches

Every bench drives its supplies, reference, input and clock through a source resistance, the clock and logic inputs with 1 ns edges. The reference comes through 20 Ω, the input through 200 Ω on each side and the clock through 50 Ω. The logic runs in Icarus inside ngspice (d_cosim), and each control output drives the switch driver of its line in the analog blocks (ss_swdrv on the clocked lines and the tracking line, ss_swbuf on the other static lines). Schematics carry junction areas on every transistor and estimated wire loads (the capacitors named Cwire). The drawn ss_ota carries the capacitance extracted from its layout instead.
