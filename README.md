# Sound-step

Sound-step is a 14-bit extended-range analog-to-digital converter hard macro on SKY130 for the precision sensor input of a microcontroller. A first-order incremental switched-capacitor loop integrates the input for 64 cycles of a 2 MHz clock and counts the decisions of a three-level quantizer (coarse code N). The charge left on the integrator is then converted by a 10-bit SAR (fine code S), and the output word is D = 256·N + S − 512, one count being Vref/16384. Two SAR bits overlap the coarse code, so the coarse comparators may be off by tens of millivolts. A 4-bit trim of the integration capacitor sets the interstage gain so that the seam between the two codes stays within one LSB. Full scale is ±1 V differential, the supply 1.62 to 1.98 V and the temperature range −40 to 85 °C.

```
 vinp,vinn ──► ss_integrator ──── outp,outn ───┬──► ss_quantizer (2 × ss_strongarm) ──► hi, lo ──┐
 (Cs, Ci + trim, ss_ota, switches)             └─R─► ss_sar (CDAC + ss_sar_comp) ──► sar_q ──────┤
        ▲ d·Vref (refp, refn, short)                 ▲ bits                                       ▼
        └──────── dac_up, dac_dn, dac_zr ◄──────────┴─────────── ss_control (SystemVerilog) ◄────┘
 vrefp ─► ss_ladder ─► vthp, vcm, vthn              clk ─► ss_phase_gen ─► ph1, ph1e, ph2, stb
 ss_bias ─► ib_ota, ib_sar                            ss_control ─► code, dout14, ovr, done
```

## Results

Every figure below comes from `signoff run signoff/sound_step.toml` in the CI run of commit 7635a56 (`.ci/run` on a clean clone), on the schematics with estimated wire loads. No layout is drawn and the error model is not built yet, so no figure comes from an extracted layout or from the model. Limits are the specification's. Rows marked as the project's own are checks of the design review and of the blocks.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| bias_startup | start-up after the supply ramp (µs) | ≤ 10 | 0.18 | 1.23 | 0.13 | met |
| ota_dc_gain | OTA DC gain (dB) | ≥ 72 | 114.9 | 114.3 | 113.4 | met |
| ota_pm | OTA loop phase margin, integration phase (°) | ≥ 55 | 62.4 | 63.5 | 61.9 | met on the schematic; the extracted layout is open |
| ota_cm_pm | common-mode loop phase margin (°) | ≥ 45 | no value | no value | no value | open: the bench's loop sign is unresolved |
| ota_residue_pm | OTA phase margin in the residue cycle (°) | ≥ 45 | 55.3 | 56.7 | 54.7 | met |
| conv_offset | offset from ±0.9 of full scale (LSB) | ±16 | 0.0 | 0.9 | 0.0 | met |
| conv_gain_error | gain error from ±0.9 of full scale (%) | ±2 | 0.045 | −0.081 | 0.110 | met |
| supply_current | VDDA current over a conversion (µA) | ≤ 100 at tt | 72.8 | (49.2) | (119.2) | met |
| conv_offset_mismatch | offset at 0 V, 8 mismatch samples at tt (LSB) | ±16 | −23.1, 3.9, −33.9, 12.3, 26.7, 20.7, −7.5, 22.5 | | | open: five of eight samples outside |
| model_agreement, trim_seam, model_inl, model_dnl, model_seam, model_noise | | | | | | open: the model and the trim procedure are not built |
| logic_checked, logic_failures, logic_reset | RTL conversions checked, failures, unknown bits after reset | ≥ 1000, 0, 0 | 1241, 0, 0 | | | met |
| flow_violations, flow_setup_slack, flow_hold_slack | | | | | | open: the flow is not set up |
| integrator_sum_cm (own) | summing-node common mode off 0.8 V, first 8 integrations, input common mode 0.5 and 0.7 V (mV) | ≤ 120 | | 78.6 (0.5 V), 75.2 (0.7 V) | | met |
| cold_start_offset (own) | offset at 0 V, 16 cycles after an all-zero start (LSB) | ±16 | | | −0.3 | met |
| cmfb_recovery (own) | common mode back within 20 mV from discharged CMFB capacitors (µs) | ≤ 8 | 4.33 | 8.74 | 2.76 | open: 17 cycles at slow_cold |
| switch_in_ron (own) | ss_tg_in worst on-resistance, 0 to 1.2 V (kΩ) | ≤ 8 | 0.19 | 7.54 | 0.06 | met |
| switch_ron_vrefp (own) | ss_tg at 1.2 V (kΩ) | ≤ 2 | 0.47 | 0.81 | 0.22 | met |
| phase_nonoverlap (own) | ph1 to ph2 gap (ns) | ≥ 2 | 4.8 | 8.2 | 3.4 | met |
| phase_ph2_delay, phase_ph1e_lead (own) | clk to ph2, ph1e ahead of ph1 (ns) | 5 to 15, 1 to 5 | 7.78, 2.06 | 12.49, 3.06 | 5.68, 1.57 | met after the fix below |
| strongarm_threshold (own) | quantizer threshold of u (mV) | 340 to 380 | 363.7 | 363.7 | 363.7 | met |
| cosim_code (own) | code of a replayed conversion through d_cosim | −5900 | −5900 | −5900 | −5900 | met |

In that CI run the phase_gen testbench also printed its delays in seconds under the names in nanoseconds, so phase_ph2_delay and phase_ph1e_lead failed there. The deck was corrected afterwards, and the figures in their row come from `signoff sim signoff/sound_step.toml phase_gen` at each corner on the corrected deck.

The transistor conversions at ±0.9 of full scale read 12293 and −12294 at tt, 12279 and −12277 at slow_cold and 12301 and −12302 at fast_hot in that CI run, against an ideal ±12288, all at trim code 0000. The slow_cold pair was 12 counts low because the warm start began far from the idle state. The benches now start from an idle run at their corner and check every comparator decision, and they read the figures in the table below (`signoff sim` of each bench on the work tree, schematics). The untrimmed seam, the trimmed figures and the model's agreement wait for the trim procedure and the model.

### Run time

| Bench, corner | Codes | Wrong decisions | Start cm, diff, drift (mV) | CPU a conversion with its seed share (s) |
|---|---|---|---|---|
| convert, tt | 12294, −12295 | 0 | +5.72, 0.00, +0.18 | 448 |
| convert, slow_cold | 12291, −12292 | 0 | +19.94, 0.00, +0.12 | 504 |
| convert, fast_hot | 12299, −12300 | 0 | −12.70, 0.00, +0.15 | 466 |
| convert_zero, tt, mismatch samples 1 and 2 | −16 and 48 | 0 and 0 | +35.98, −1.07, +0.07 and +15.75, +3.24, −0.03 | 483 and 483 |
| convert_cold, slow_cold | −1 | 0 | +20.33, 0.00, −0.16 | 468 |
| convert_cold, fast_hot | −1 | 0 | −12.76, 0.00, 0.00 | 415 |
| convert_tight (reference), tt | 12293 | 0 | +4.92, 0.00, 0.00 | 2280 |

The own rows convert_decisions, convert_zero_decisions and convert_cold_decisions (at most 0) hold all of them, and convert_start_cm (±30 mV), convert_start_diff (±2 mV) and convert_start_drift (±1 mV) hold the start of `convert`, which has no mismatch. The start figures are taken 5 ns before cycle 0; the common mode sits where the running CMFB balances it at each corner.

A conversion costs 377 to 450 s of CPU (one ngspice thread, measured inside the bench), 415 to 504 s with its share of the idle seed, against a target of 300 s. The first cut took 1588 s. The converter holds 650 transistors (986 in the first cut) after the logic lost its output buffers and the static SAR and trim lines got light drivers. The benches run trapezoidal integration at trtol 7, a 20 ns step ceiling and forced steps across every strobe whose decision is judged, start from an idle run at their corner and count the comparator decisions that disagree with the comparator input. The settings, the comparison with tight tolerances, where the time goes and every attempt are in the converter run-time document (`doc/convert-runtime.md`). `make window` and `make convert-tight` rerun the references.

The loop gain of the OTA at tt is plotted in `doc/plots/ota_loop.png` (made by `doc/plots/ota_loop_plot.py` from the `ota_loop` testbench).
The drawn OTA is pictured in `doc/plots/ss_ota_layout.png` (made by `doc/plots/ss_ota_layout_plot.py` from the GDS that `make layout` draws).


## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, xschem, Icarus Verilog, Yosys and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which is printed at the end of every CI run.

On a fresh machine two commands do all the set-up, each installing the Python packages it needs and building the netlists and the logic first:

```
make convert          # one transistor conversion at each of +0.9 and -0.9 of full scale at tt; prints the codes (about 12 minutes)
make test             # the Python and RTL tests
```

CI runs `bash .ci/run`, which also installs missing system packages, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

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
| ovr | out | over-range |
| done | out | high for one cycle when code is valid, 76 cycles (38 µs) after start |

dout14, the saturated 14-bit word round(0.6·D), is computed by the logic and leaves the logic block only in the RTL, because no bench of the converter reads it.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells on nfet_01v8, nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 |
| `netlist/` | hand-written SPICE levels: ss_integrator, ss_quantizer, ss_sar, ss_analog, ss_digital (the logic through d_cosim) and sound_step |
| `rtl/` | ss_control in SystemVerilog, its self-checking testbench and reset test |
| `benches/` | ngspice decks and the command benches (`convert.py`, `logic.py`) |
| `sound_step/` | Python: the output word's equations and the conversion measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | design review, design notes |
