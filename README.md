# Sound-step

Sound-step is a 14-bit extended-range analog-to-digital converter hard macro on SKY130 for the precision sensor input of a microcontroller. A first-order incremental switched-capacitor loop integrates the input for 64 cycles of a 2 MHz clock and counts the decisions of a three-level quantizer (coarse code N). The charge left on the integrator is then converted by a 10-bit SAR (fine code S), and the output word is D = 256·N + S − 512, one count being Vref/16384. Two SAR bits overlap the coarse code, so the coarse comparators may be off by tens of millivolts. A 4-bit trim of the integration capacitor sets the interstage gain so that the seam between the two codes stays within one LSB. The amplifier is chopped once per conversion, at cycle 32, so that its offset integrates with one sign for half the coarse cycles and with the other for the rest. Full scale is ±1 V differential, the supply 1.62 to 1.98 V and the temperature range −40 to 85 °C.

```
 vinp,vinn ──► ss_integrator ──── outp,outn ───┬──► ss_quantizer (2 × ss_strongarm) ──► hi, lo ──┐
 (Cs, Ci + trim, ss_ota, switches)             └─R─► ss_sar (CDAC + ss_sar_comp) ──► sar_q ──────┤
        ▲ d·Vref (refp, refn, short)                 ▲ bits                                       ▼
        └──────── dac_up, dac_dn, dac_zr ◄──────────┴─────────── ss_control (SystemVerilog) ◄────┘
 vrefp ─► ss_ladder ─► vthp, vcm, vthn              clk ─► ss_phase_gen ─► ph1, ph1e, ph2, stb
 ss_bias ─► ib_ota, ib_sar                            ss_control ─► code, dout14, ovr, done
```

## Results

Every figure in the table below comes from the CI run of commit 25c08fe (`.ci/run` on a clean clone, 8 cores, empty HOME, `signoff run` of both configurations, table made from its report by `doc/results_table.py`). "Transistors" is the converter or its block in ngspice, with ss_ota as its extracted layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. "Model" is the converter's error model (model page), whose every parameter comes from block runs at the same corner inside the same bench. "Routed layout" is ss_control after the stock OpenROAD flow, timed with its extracted parasitics. Limits are the specification's, and rows marked (own) are the project's checks of its design review and its blocks.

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

The converter configuration ended in SIGNOFF OPEN: every row of the specification is met, its two planted faults were caught, and the two rows left open are the project's own, strongarm_threshold_cm_low and strongarm_threshold_cm_corners, both in `signoff/pending`. The StrongARM's threshold follows the output common mode at about 2 mV a mV, so with its inputs 120 mV below vcm, where mismatch of the CMFB can put them, it reads 603 to 604 mV without mismatch and up to 648 mV over 30 samples, against the 600 mV that the quantizer threshold budget allows (design notes on the StrongARM's threshold and on the output common mode under mismatch). The drawn OTA's configuration ended in SIGNOFF PASS: DRC clean, LVS matched, ota_pm on the extracted netlist, and its three planted faults caught.

The transistor conversions at ±0.9 of full scale read 12296 and −12294 at tt, 12292 and −12292 at slow_cold and 12304 and −12301 at fast_hot, against an ideal ±12288, at the trim code that the model finds at 27 °C and 1.8 V for each process. The model read 12296 and −12292, 12297 and −12297, and 12301 and −12295, so model_agreement is 1.2, 3.0 and 3.6 LSB. The model now carries the ph2-end charge step and the reference's drop at the DAC's bottom plates, which together make most of the converter's gain error of +0.06 % at tt and +0.12 % at fast_hot (design note on the converter's gain error). Every converter bench decided every judged comparison right, each quantizer decision against its own comparator's threshold measured with the run's mismatch draw, and ss_chop's retimed chop line held its state in every cycle of every conversion. The trim procedure on transistors at tt read the seam at code −8 (−5.6 counts, on two offsets a point), +1 (+0.8) and 0 (0.0) and chose 0000 in 20 conversions (trim page). The model's rows are met at every corner: INL at most 0.79 LSB, DNL no lower than −0.75 LSB, all 40 mismatch samples within one LSB of seam after trim, noise 28.6 to 30.8 µVrms at 85 °C, and SNDR 81.7 to 82.5 dB (stretch). The stock OpenROAD flow routed ss_control with no violation and 0.73 ns of setup and 0.23 ns of hold slack at its worse corner (page on the stock flow). Figures at four crossed corners are on the crossed-corners page. The commits after 25c08fe change only documents.

The drawn OTA is 445.7 × 98.1 µm (43,862 µm², `ss_ota.area_um2`), pictured in `doc/plots/ss_ota_layout.png`. The datasheet repeats this table with its plots.

### Run time

In that run one transistor conversion cost 658 s of CPU at tt, 676 s at slow_cold and 1565 s at fast_hot in `convert`, with the shares of the idle seed and of the threshold run, 574 to 699 s in the eight samples of `convert_zero`, 620 and 1356 s in `convert_cold` at slow_cold and fast_hot, and 549 s in `trim`, one ngspice thread each and measured inside the bench. fast_hot costs twice as much because it runs at reltol 1e-4, which its whole conversions need (design note on the step control at fast_hot). These figures are about twice those of a run of the commit before (c558fe0, stopped after 27 conversions to add the forced steps at ss_chop's delayed strobe), where the conversions took 250 to 320 s at tt and 740 to 780 s at fast_hot with eight simulators side by side. The same deck at tt needed about the same Newton iterations in both runs (98,000 and 105,000), but 4.5 ms of device load an iteration in this run against 2.1 ms in that one, so the machine itself ran slower for this run. The target of 300 s is missed. The first cut took 1588 s, and every attempt since is in the converter run-time document. The model converts 109,000 to 116,000 inputs a second on one thread (`model` in the same run).

The benches run trapezoidal integration at trtol 7 and xmu 0.45 with a 10 ns step ceiling, at reltol 1e-3 at tt and slow_cold and 1e-4 at fast_hot, with forced steps across every judged strobe, across the rising clock edge where the logic takes that decision, from the chop request to past the chopper swap and across both edges of ss_chop's delayed strobe in the residue and SAR cycles. They start from an idle run at their corner, print the held output at the end of cycle 64 and the word an ideal SAR makes of it, and count the decisions that disagree with the comparator input, as the comparators latched them and as ss_control registered them. A quantizer decision is judged against its comparator's own threshold, measured in the same bench with the run's mismatch draw at the common mode of its strobe. Whole conversions at ±0.9 and ±0.6 of full scale with these settings read within one count of the tight references at every corner (converter run-time document), and `make reference` and `make reference-finer` rerun them.

The whole `.ci/run` of commit 25c08fe took 4899 s (82 minutes) of wall time on 8 cores and used 36,215 CPU seconds, as `.ci/run` prints at its end (user and system time of every process it started and waited for). It ran 36 transistor conversions (20 in `trim`), against 40 before, with the threshold search cut to the points that bracket the strobes and the idle seed to 8 cycles, and never more than 8 simulators of the command benches at once (simulator slots, converter run-time document). The goal of 12,000 CPU-s, which two cores would finish in about 100 minutes, and of 45 minutes on 8 cores is missed by three times and by 37 minutes, so on two cores this CI would not finish within its 120 minutes. Part of the miss is the machine's slower run above. The limit for a CI run is 120 minutes.

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, Icarus Verilog, Yosys and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which is printed at the end of every CI run.

On a fresh machine two commands do all the set-up, each installing the Python packages it needs and building the netlists and the logic first:

```
make convert          # the model's block runs, then one transistor conversion at each of +0.9 and -0.9 of full scale at tt; prints the codes (about 20 minutes)
make test             # the Python and RTL tests
```

CI runs `bash .ci/run`, which also installs missing system packages, builds the netlists, the logic and the OTA's layout, runs `make test` and then `signoff run` on every configuration in `signoff/` (`sound_step.toml`, kind models, and `ss_ota.toml`, kind analog), and prints `signoff/pending`. It gives signoff a job for every core, at least two, and every ngspice run of the command benches one of as many simulator slots as there are cores (`SOUND_STEP_SLOTS`), so that the command benches never run more simulators than cores and a two-core machine runs two at a time (converter run-time document).

Longer runs are make targets outside CI: `make reference` compares whole conversions at ±0.9 and ±0.6 of full scale with the fast and the tight step control at the three corners (about two hours on 8 cores), `make reference-finer` reruns the tight one at fast_hot with a 2 ns step ceiling, `make window` compares the first 8 cycles, `make mim-sensitivity` runs the model's DNL and seam at tt with the older 2.8 %·µm MIM card (model page), and `make crossed` runs each block's short testbenches at four crossed corners. `make flow` hardens ss_control with the stock OpenROAD flow and redraws its picture (page on the stock flow). CI runs the same flow in the `flow` bench.

While designing, one bench at one corner is run with `signoff sim signoff/sound_step.toml BENCH --corner tt`.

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

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells on nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 |
| `netlist/` | hand-written SPICE levels: ss_integrator, ss_quantizer, ss_sar, ss_analog, ss_digital (the logic through d_cosim) and sound_step |
| `rtl/` | ss_control in SystemVerilog, its self-checking testbench and reset test |
| `flow/` | the stock OpenROAD flow of ss_control: its script, settings, SDC and per-corner slack report (`make flow` writes build/flow/) |
| `benches/` | ngspice decks and the command benches (`convert.py`, `trim.py`, `model.py`, `logic.py`, `flow.py`) |
| `sound_step/` | Python: the output word's equations, the conversion measurements, the production trim procedure, the error model and its block runs |
| `layout/` | the Magic script that draws ss_ota (`make layout` writes build/layout/ss_ota.gds) |
| `signoff/` | the sign-off configurations (the converter, and the drawn OTA of kind analog), the locked limits, the open items, and the reference runs in `signoff/reference/` |
| `corners/` | the crossed-corner configuration, run by `make crossed` |
| `tests/` | Python tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, error model, trim procedure, stock flow, converter run time, crossed corners, design notes, plots with their scripts, and the results-table script |
