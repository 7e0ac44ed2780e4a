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

Every figure below comes from the CI run of commit 47bc576 (`.ci/run` on a clean clone, 8 cores, empty HOME, `signoff run` of both configurations), unless a row says otherwise. The amplifier ss_ota is its extracted layout (capacitance only) in every testbench, and the other blocks are schematics with estimated wire loads. Rows marked as the model's come from the converter's error model (error model page), from single `signoff sim` runs of the work tree at commit 4696f95. Limits are the specification's; rows marked as the project's own are checks of the design review and of the blocks.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| bias_startup | start-up after the supply ramp (µs) | ≤ 10 | 0.18 | 1.23 | 0.13 | met |
| ota_dc_gain | OTA DC gain (dB) | ≥ 72 | 114.5 | 113.8 | 113.2 | met |
| ota_pm | OTA loop, integration phase, extracted, worse chop state (°) | ≥ 55 | 63.3 | 65.1 | 62.3 | met |
| ota_cm_pm | common-mode loop, worst of integration, sampling and residue phases (°) | ≥ 45 | 64.1 | 64.0 | 62.6 | met |
| ota_residue_pm | OTA loop in the residue cycle (°) | ≥ 45 | 56.0 | 58.1 | 55.2 | met |
| conv_offset | offset from ±0.9 of full scale (LSB) | ±16 | 0.9 | 0.6 | 3.3 | met |
| conv_gain_error | gain error from ±0.9 of full scale (%) | ±2 | 0.057 | 0.029 | 0.090 | met |
| supply_current | VDDA current over a conversion (µA) | ≤ 100 at tt | 87.9 | | | met |
| conv_offset_mismatch | offset at 0 V, 8 mismatch samples at tt (LSB) | ±16 | +2.7, +0.9, −0.9, +1.5, +2.1, +4.5, +0.3, +1.5 | | | met |
| trim_seam | seam step after the trim procedure, one mid-scale transition (LSB) | ≤ 1 | 0.000 (code 0) | | | met in a single run (`signoff sim` of the work tree of commit 23fd77c, tt), not yet in CI |
| trim_decisions (own) | wrong comparator decisions, latched and registered, over the 24 conversions of the trim | 0 | 0 | | | met in the same single run |
| model_inl (model) | INL after trim, worst of 40 mismatch samples (LSB) | ≤ 2 | 0.50 | 0.74 | 0.61 | met |
| model_dnl (model) | DNL after trim, worst of 40 mismatch samples (LSB) | ≥ −0.9 | −0.75 | **−1.00** | **−1.00** | open: the trim settles one code off in some samples |
| model_seam (model) | samples of 40 with every seam step within 1 LSB after trim | ≥ 38 | 40 | 40 | 40 | met |
| model_noise (model) | input-referred noise at 85 °C, estimated from .noise (µVrms) | ≤ 60 | 29.6 | 28.6 | 30.8 | met (design note on the input-referred noise) |
| model_sndr (model, stretch) | −1 dBFS, 109 Hz sine (dB) | ≥ 78 | 79.2 | 80.5 | 77.6 | printed |
| logic_checked, logic_failures, logic_reset | RTL conversions checked, failures, unknown bits after reset | ≥ 1000, 0, 0 | 1241, 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | route violations, worst setup and hold slack of the slow and fast corners with 5% derate (ns), from `signoff sim` of `flow` on commit 5b5aed7 | 0, ≥ 0, ≥ 0 | 0, 0.727, 0.228 | | | met |
| convert_decisions (own) | wrong comparator decisions, latched and registered, ±0.9 of full scale | 0 | **3** | 0 | 0 | failed in this run; see below |
| convert_zero_decisions (own) | the same, 0 V, 8 mismatch samples | 0 | **2** (sample 2), 0 in the others | | | failed in this run; see below |
| convert_cold_decisions (own) | the same, 16 cycles after an all-zero start | 0 | | 0 | 0 | met |
| convert_start_cm, convert_start_diff, convert_start_drift (own) | idle state before cycle 0 (mV) | ±30, ±2, ±1 | 11.4, 0.009, −0.18 | 7.6, 0.009, −0.43 | 14.9, 0.007, −0.06 | met |
| cold_start_offset (own) | offset at 0 V, 16 cycles after an all-zero start (LSB) | ±16 | | 0.3 | 0.9 | met |
| cmfb_recovery (own) | common mode within 20 mV of vcm from discharged CMFB capacitors (µs) | ≤ 8 | 2.18 | 1.18 | 1.67 | met |
| ota_reset_pm (own) | loop in reset and idle, Ci shorted through switch and resistor (°) | ≥ 40 | 50.9 | 53.2 | 49.8 | met |
| ota_pm_sum_cm, ota_residue_pm_sum_cm (own) | both loops with the summing nodes at 0.7 and 0.9 V, worst (°) | ≥ 55, ≥ 45 | 62.9, 55.6 | 60.5, 53.5 | 62.0, 54.8 | met |
| chop_swap_step (own) | held output moved by one chopper swap (count) | ≤ 0.25 | 0.072 | 0.143 | 0.096 | met |
| chop_after_strobe, chop_before_ph2 (own) | swap after the strobe, before the next ph2 (ns) | ≥ 10, ≥ 50 | 63.8, 174.1 | 93.0, 137.9 | 49.3, 192.0 | met |
| chop_input_lag, chop_input_break (own) | input chopper after the inner ones, break before make (ns) | ≥ 0.3, ≥ 0 | 0.85, 0.21 | 1.18, 0.47 | 0.66, 0.11 | met |
| ph2_end_even_step, ph2_end_idle_ripple (own) | ph2-end step that follows the size of d (count), idle ripple (mV) | ≤ 0.02, ≤ 2 | 0.0173, 1.23 | 0.0002, 1.18 | 0.0137, 1.46 | met |
| integrator_sum_cm (own) | summing-node common mode off 0.8 V, input common mode 0.5 and 0.7 V (mV) | ≤ 120 | | 73.5, 78.4 | | met |
| switch_in_ron, switch_ron_levels, switch_ron_vrefp (own) | switch on-resistance (kΩ) | ≤ 8, ≤ 2, ≤ 2 | 0.19, 0.47, 0.47 | 7.54, 1.22, 0.81 | 0.06, 0.22, 0.22 | met |
| phase_nonoverlap, phase_ph2_delay, phase_ph1e_lead (own) | (ns) | ≥ 2, 5 to 15, 1 to 5 | 4.82, 7.78, 2.06 | 8.16, 12.49, 3.06 | 3.38, 5.68, 1.57 | met |
| strongarm_threshold, strongarm_decide (own) | quantizer threshold of u (mV), decision at 1 mV (ns) | 340 to 380, ≤ 5 | 363.7, 1.04 | 363.7, 1.53 | 363.7, 0.83 | met |
| sar_comp_offset, sar_comp_decide (own) | (mV), decision at 0.5 mV (ns) | ±1, ≤ 5 | −0.014, 0.68 | −0.009, 1.04 | −0.016, 0.51 | met |
| ladder_vcm, ladder_vthp, ladder_vthn (own) | ladder taps (V) | ±5 mV | 0.7999, 0.9799, 0.6200 | 0.7999, 0.9799, 0.6200 | 0.7999, 0.9799, 0.6200 | met |
| cosim_code (own) | code of a replayed conversion through d_cosim | −5900 | −5900 | −5900 | −5900 | met |

The converter configuration ended in SIGNOFF FAIL in that run, on two rows. The conversion at +0.9 of full scale at tt latched hi low in cycle 56 on an input 256 mV above its threshold and lo high in cycle 63 on one 1125 mV below it, and the logic registered the first of them (3 wrong in `convert`). Mismatch sample 2 of `convert_zero` latched and registered hi high in cycle 36 on −354 mV. We did not look at those waveforms. In the CI run before it (commit 6f4f912) mismatch sample 6 failed the same way, and its waveforms showed a StrongARM that had decided right at its strobe and whose held outputs moved to the other state in a quiet 14.5 ns step, through the ringing that the trapezoidal rule leaves in capacitor currents (design note on trapezoidal ringing); the damping added after that run (xmu 0.45) was not enough. The codes there still read 12296 and +1. The deck of the first conversion, rerun by hand to the end of cycle 64, failed the same two decisions at the 20 ns step ceiling of that commit and decided every cycle right at 10 ns and at 5 ns, and sample 2's deck decided every cycle right at 10 ns. The benches now use the 10 ns ceiling. No whole CI ran at that setting; single runs at it (`signoff sim` of commit 8e2aaf0, tt) read 12296 and −12294 in `convert` and 4, 1, −2, 2, 3, 7, 0 and 2 in the eight mismatch samples of `convert_zero`, all with no wrong decision, at 610 to 645 s of CPU a conversion (712 s a conversion in `convert` with its share of the seed).

The drawn OTA's own configuration (`signoff/ss_ota.toml`, kind analog) ended in SIGNOFF PASS in the same run: DRC clean in KLayout's deck and Magic's full rules, LVS matched, ota_pm 63.3°, 65.1° and 62.3° on the extracted netlist, and its three planted faults caught. The cell is 445.7 × 98.1 µm (43,862 µm², `ss_ota.area_um2`), and it is pictured in `doc/plots/ss_ota_layout.png` (made by `doc/plots/ss_ota_layout_plot.py` from the GDS that `make layout` draws). Its output stage runs at 16 µA, and its CMFB replica takes its current through a sensed path of its own (design notes on the ringing after the strobe and the swap, and on the CMFB replica).

The transistor conversions at ±0.9 of full scale read 12296 and −12308 at tt, 12292 and −12291 at slow_cold and 12304 and −12294 at fast_hot, against an ideal ±12288, all at trim code 0000. The trim procedure picks code 0000 at tt (trim document), with a seam step of −5.6 counts at code −8, +0.8 at +1 and 0.0 at 0000, so those conversions are also the trimmed ones at tt. The untrimmed seam over mismatch and the model's agreement wait for the model. Figures at four crossed corners are on the crossed-corners page (`doc/crossed-corners.md`).

### Run time

In the CI run above one conversion cost 573 to 625 s of CPU in `convert` (589, 624 and 573 s at tt, slow_cold and fast_hot for +0.9 of full scale), 562 to 608 s in `convert_zero` and 583 and 628 s in `convert_cold` at fast_hot and slow_cold (one ngspice thread, measured inside the bench, six to eight simulators sharing 8 cores), plus 100 to 150 s of idle seed a bench. The target of 300 s is missed. The 10 ns step ceiling adds about 10% (the hand reruns above). The first cut took 1588 s. The converter holds 650 transistors (986 in the first cut). Raising chgtol from 1e-14 to 3e-14 C took a conversion at tt from about 640 to 490 s, but the common mode then drifted −0.79 mV over the last idle cycle against the ±1 mV of convert_start_drift, so the benches keep the default (converter run-time document).

The benches run trapezoidal integration at trtol 7 and xmu 0.45, a 10 ns step ceiling, and forced steps across every judged strobe, across the rising clock edge where the logic takes that decision and across the chopper swap, whose edges each conversion checks. They start from an idle run at their corner. They count the decisions that disagree with the comparator input, both as the comparators latched them and as ss_control registered them (the DAC selection of the next cycle, the SAR register and the last bit of the code), and they stop when a code differs from the one its registered bits make. The settings, the comparison with tight tolerances, where the time goes and every attempt are in the converter run-time document. `make window` and `make convert-tight` rerun the references.

The whole `.ci/run` took 57 minutes (294 CPU-minutes) with six signoff jobs, while two other simulators ran beside it for part of the time.

The loop gain of the OTA at tt is plotted in `doc/plots/ota_loop.png` (made by `doc/plots/ota_loop_plot.py` from the `ota_loop` testbench).

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Magic, Icarus Verilog, Yosys and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which is printed at the end of every CI run.

On a fresh machine two commands do all the set-up, each installing the Python packages it needs and building the netlists and the logic first:

```
make convert          # one transistor conversion at each of +0.9 and -0.9 of full scale at tt; prints the codes (about 12 minutes)
make test             # the Python and RTL tests
```

CI runs `bash .ci/run`, which also installs missing system packages, builds the netlists, the logic and the OTA's layout, runs `make test` and then `signoff run` on every configuration in `signoff/` (`sound_step.toml`, kind models, and `ss_ota.toml`, kind analog), and prints `signoff/pending`.

Longer runs are make targets outside CI: `make window` and `make convert-tight` compare the fast step control with tight tolerances, and `make crossed` runs each block's short testbenches at four crossed corners. `make flow` hardens ss_control with the stock OpenROAD flow and redraws its picture (page on the stock flow). CI runs the same flow in the `flow` bench.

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
| `doc/` | datasheet, design review, trim procedure, converter run time, crossed corners, design notes and plots |
