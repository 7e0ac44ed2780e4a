# Error model

The error model converts DC inputs and sine records the way the converter does, cycle by cycle, with every error taken from short block runs at the corner being judged. It lives in `sound_step/model.py`. The block runs are in `sound_step/blocks.py`, and the signoff command bench `benches/model.py` runs both as the benches `model` and `model_noise`. Linearity, seam and spectra need tens of thousands of conversions, which the transistor converter cannot give in CI, so these rows are judged on the model.

## How a conversion is modelled

Each of the 64 integrations moves the differential output u by the charge of Cs, less what the amplifier leaves behind:

    u[k] = u[k-1] + G·(vin − d·Vref) − ((Ci + Cs + Cp)·e[k] − (Ci + Cp)·e[k-1]) / Ci − s[k]

G is Cs over Ci with the engaged trim units, and Cp is everything else on the summing node: the OTA's input capacitance, the wiring and the trim units parked on vcm. The summing-node error e is the OTA's input offset, with the sign of the chopper (+ for cycles 1 to 32, − for 33 to 64), plus the integral of du/A(u) over the measured gain against output level, so the gain's fall-off at large swing is in it. Because e depends on the new output, each cycle solves the equation by a few fixed-point steps. The settling error s is what remains of the step when ph2 opens. The amplifier slews at the measured rate until the step left is the slew rate times the tail time constant, and from there it settles as a second-order loop whose envelope has that time constant and whose damping comes from the loop's phase margin.

As ph2 falls, the switches leave a charge on Ci that depends on the decision of that integration, and u moves by c + o·d + b·|d|. The constant part c adds 64·c to every conversion, an offset. The odd part o sums to N·o, which is a DAC step of Vref·(1 − o/256). The trim cannot take that out, because at a seam it looks like an interstage-gain error and the trim answers it with g, which leaves D − X = g·r + N·o (r being the fine part of the word). So o is a gain error of the whole converter, N·o counts at the input whose coarse count is N. The even part b sums over the nonzero decisions, which is a bow.

After the strobe of cycle 32 the chopper swaps. The held output moves by the step that the swap run measured at that output level, and the change of the offset's sign moves charge through Cp. The quantizer decides hi and lo on u against its measured threshold, and the decision after cycle k sets d for cycle k + 1. N is the sum of the 63 decisions that are applied.

In cycle 65 the SAR array tracks u through its series resistor, and the tracked residue falls short by exp(−t/τ), where τ is the residue loop's time constant plus the resistor times the array. The SAR then compares the residue against levels made by its own capacitors: after each decision the next level moves by ± C_bit·Vref / C_total, with C_total the sum of the switched bits and the dummy. The comparator's offset is added to every comparison. D = 256·N + S − 512 and dout14 are formed as in ss_control.

With a seed, the model adds noise: kT/C of both Cs plates in both phases (4kT/Cs a cycle, differential), the OTA's noise a cycle, kT/C of the array at the end of tracking, and the SAR comparator's noise in every comparison. Without a seed it is noiseless, which is how INL, DNL and the seam are taken.

Mismatch is drawn per sample on each side of every capacitor instance (Cs, Ci, each trim group, each SAR bit and the dummy) with the relative sigma of one unit over the square root of its unit count, which is how the kit scales an instance with `mult`. The P and N sides are averaged.

## Parameters

| Parameter | Block run | How it is read | tt |
|---|---|---|---|
| Cs, Ci, trim units, SAR bits and dummy | `capacitors` | every cap_mim_m3_1 instance of ss_integrator and ss_sar as written (w, l, mult, m), in an AC run at 1 MHz with the corner's kit parameters | Cs 0.999 pF, Ci 1.957 pF + 75 fF of trim |
| residue series resistor | `capacitors` | xrsp of ss_sar in the same AC run | 10.07 kΩ |
| unit mismatch (5 fF and 4 fF units) | `mismatch` | 200 separate units of each size in a copy of the header with MC_MM_SWITCH=1 and seed 7 | 0.332 %, 0.339 % |
| OTA gain against output | `ota_gain` | the circuit of `ota_dc` with level shifts in its DC feedback, 13 output levels from −1 to +1 V, gain at 1 Hz | 114.5 dB at 0 V, 112.6 dB at ±1 V |
| OTA offset | `ota_gain` | input difference at 0 V output | below 1 nV |
| OTA input capacitance | `feedback` | the circuit of `ota_loop`, input over output at 100 kHz, less the bench's Cs and Ci | 1.63 pF |
| loop unity-gain frequency and phase margin | `ota_loop` | the project's testbench as it stands | 6.84 MHz, 63.3° |
| slew rate and tail time constant | `ota_slew` | the circuit of `ota_dc` with a 0.8 V differential step through Cs: slope from 20 to 80 %, and the time from 20 mV to 2 mV left | 7.5 V/µs, 12.3 ns |
| swap step | `ota_swap` | the circuit of `ota_swap`, u held near +0.86 and −0.86 V, output moved by the swap | +136 µV, −186 µV |
| integration and tracking time | `phases` | ss_phase_gen's ph2 delay after the rising clock edge | 242 ns, 484 ns |
| residue loop | `ota_residue` | the project's testbench as it stands | 7.89 MHz |
| quantizer threshold | `quantizer` | two ss_strongarm on the ladder's taps, strobed every 100 ns over a staircase of u in 2.5 mV steps | 363.75 mV |
| SAR comparator offset | `sar_offset` | ss_sar_comp strobed every 250 ns over a staircase in 0.2 mV steps at 1.0 V common mode | +0.1 mV |
| SAR comparator noise | `sar_noise` | `.noise` of the preamp from 1 kHz to 10 GHz over its gain | 143 µVrms |
| OTA noise | `ota_noise` | the circuit of `ota_noise`, output density from 100 Hz to 1 GHz | 76 nV/√Hz white at the output |
| ph2-end step by d | `ph2_end` | the project's testbench as it stands: u before and after ph2 falls for d = +1, 0 and −1, each integration from reset at 0 V in, split into the step at d = 0, half the difference and the mean of the other two less the step at d = 0 | +0.037, +0.084 and −0.005 count a cycle (constant, odd, even; run `model2-tt` below) |

The OTA's noise enters as the charge it leaves on Ci. When Cs opens, the summing node holds β times the output noise, and Cs carries that charge away. The OTA's input capacitance and the idle trim units stay on the summing node, so their share returns in the next integration, and each integration adds (Cs/Ci)·β times the output noise to u, with the chopper's sign (design note on the input-referred noise). The variance of that chopped sum of 64 samples is taken from the output density with the sum's own frequency response, so the flicker noise that one chop per conversion cancels is left out and what it does not cancel stays in. The figure is an estimate from `.noise`, because ngspice devices are silent in transient.

The ph2-end step is taken in the chopper's direct state and at 0 V in, and the model adds it in both halves of the conversion and at every input. Its run fails when u after the d = +1 or d = −1 integration is more than 5 % of Vref from ∓Vref/2, or when a step is beyond one count, because that means the testbench read u at the wrong moment. It also fails when the output common mode before the first integration is more than 40 mV off vcm, because the testbench idles only 4 cycles after a servo has set its CMFB at the operating point, and a start that failed would leave the outputs far off.

The step is tens of microvolts on outputs near 0.8 V, so the testbench runs at reltol 2e-4, trtol 1 and a 1 ns step ceiling. Against its deck at reltol 1e-5, trtol 1 and a 0.5 ns ceiling it agrees within 0.001 count a cycle on every part at tt, slow_cold and fast_hot (largest differences 0.0009, 0.0010 and 0.0001 count, all in the odd part), where ngspice's default reltol of 1e-3 was off by up to 0.155 count. At the trim condition it comes within 0.0013 count at slow_cold and 0.0020 count at fast_hot. In scratch runs the reference took 308, 231 and 323 s of CPU at the three corners and the chosen settings 165, 134 and 162 s (design note on the ph2_end testbench's step control and start).

A run that gives no figure, a figure that is not a number, a decision pattern that is not one clean step over a staircase, or an operating point off its target fails the bench. Nothing has a default.

## Trim

The trim code of each mismatch sample is found by the product procedure (`sound_step/trim.py`) on the model with the parameters of the trim condition: the corner's process at 27 °C and 1.8 V, from a second set of block runs on a copy of the header. The procedure starts at the far code −8 and reads the transition nearest +0.5 V that the model predicts. The code is then held for every figure at the corner's own temperature and supply. At tt the two conditions are the same and one set of runs serves both.

## Figures

The rows are taken as follows. INL and DNL come from a quarter-LSB ramp over ±1 V (65,537 conversions), noiseless, on dout14, with INL against the end-point line. Both are the worst over the 40 mismatch samples. The seam step is measured at every coarse transition (104 of them over full scale) from 8 inputs a count apart on each side, 16 counts from the transition, with the fine part's slope taken out. A sample passes when every step is within one LSB (5/3 count) after trim. SNDR is a −1 dBFS sine at 109.2 Hz (17 cycles in 4,096 conversions, one conversion every 38 µs) with noise on, on the nominal converter.

The figures below are from the model, with the extracted ss_ota and the other blocks as schematics in the block runs, from the `model` and `model_noise` benches of the CI run of commit ea88083. The noise is taken at 85 °C at every corner.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| model_inl (LSB) | ≤ 2 | 0.85 | 0.75 | 0.77 |
| model_dnl (LSB) | ≥ −0.9 | −0.75 | −0.75 | −0.50 |
| model_seam (samples of 40) | ≥ 38 | 40 | 40 | 40 |
| model_seam_untrimmed (LSB, stretch) | ≤ 1 | 0.26 | 0.60 | 0.17 |
| largest seam step after trim (LSB) | | 0.43 | 0.51 | 0.43 |
| model_sndr (dB, stretch) | ≥ 78 | 81.9 | 82.7 | 81.8 |
| model_noise at 85 °C (µVrms) | ≤ 60 | 29.6 | 28.6 | 30.8 |
| trim code of the nominal converter | | −1 | −1 | 0 |

Every row is met. The first version of the model, before the trim procedure fitted a line through its readings and before the noise estimate was corrected, read a DNL of −1.00 LSB at slow_cold and fast_hot and a noise of 64.2, 56.8 and 73.7 µVrms (work tree of branch `model` at commit 4696f95; design notes on the trimmed seam and DNL and on the input-referred noise). At tt the procedure's reading beside 0 V sits about a quarter count above the seam elsewhere, so the trim leaves a larger seam there than code 0000 does, 0.43 against 0.26 LSB, still well within the row.

### With the ph2-end step

The table below compares single runs of the `model` bench without the ph2-end step, with the step as the testbench read it at ngspice's default reltol, and with the step from the testbench at reltol 2e-4, trtol 1 and a 1 ns ceiling, one corner at a time. The commands were `signoff sim signoff/sound_step.toml model --corner CORNER --out DIR` on a copy of commit 6aff747 (folders `/work/wt/ph2end-runs/base-model-CORNER`), on the work tree of commit ebf46a0 (`model-CORNER`) and on that of commit e3a65d0 (`model2-CORNER`; at fast_hot commit 99dd0d8, which changed only a comment of the testbench). Every figure comes from the model, with the extracted ss_ota and the other blocks as schematics in the block runs. The codes are those of the nominal converter at its trim code. For the runs without the step they were computed afterwards from the parameters that each run recorded, with the model of commit 6aff747.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| ph2-end step at the corner: constant, odd, even (count a cycle) | | none → +0.046, +0.085, −0.017 → +0.037, +0.084, −0.005 | none → +0.020, +0.159, −0.000 → +0.018, +0.117, −0.008 | none → +0.052, −0.009, −0.014 → +0.057, +0.147, −0.003 |
| the same at the trim condition | | as at the corner | none → +0.030, +0.086, −0.012 → +0.030, +0.068, −0.008 | none → +0.048, +0.097, −0.006 → +0.048, +0.109, −0.003 |
| model_inl (LSB) | ≤ 2 | 0.85 → 0.91 → 0.71 | 0.75 → 0.81 → 0.71 | 0.77 → 0.99 → 0.86 |
| model_dnl (LSB) | ≥ −0.9 | −0.75 → −0.75 → −0.75 | −0.75 → −0.75 → −0.75 | −0.50 → −0.50 → −0.75 |
| model_seam (samples of 40) | ≥ 38 | 40 → 40 → 40 | 40 → 40 → 40 | 40 → 40 → 40 |
| model_seam_untrimmed (LSB, stretch) | ≤ 1 | 0.26 → 0.34 → 0.26 | 0.60 → 0.77 → 0.69 | 0.17 → 0.26 → 0.26 |
| largest seam step after trim (LSB) | | 0.43 → 0.43 → 0.43 | 0.51 → 0.34 → 0.34 | 0.43 → 0.51 → 0.43 |
| model_sndr (dB, stretch) | ≥ 78 | 81.9 → 81.4 → 82.1 | 82.7 → 82.6 → 82.4 | 81.8 → 81.4 → 81.5 |
| trim code of the nominal converter | | −1 → −1 → 0 | −1 → −1 → −1 | 0 → 0 → −1 |
| codes at +0.9 and −0.9 of full scale | | 12288, −12289 → 12294, −12291 → 12293, −12290 | 12287, −12288 → 12296, −12294 → 12294, −12293 | 12288, −12289 → 12290, −12285 → 12299, −12293 |

Every row is still met. The odd part moves the codes at ±0.9 of full scale by N·o with N = ±47: ±3.95 counts at tt, ±5.47 at slow_cold and ±6.89 at fast_hot with the corrected step. The constant part adds 64·c to both ends (+2.4, +1.1 and +3.6 counts), and the even part about 47·b (−0.2, −0.4 and −0.1 counts). Because an input near 0 V makes almost no nonzero decisions, the even part bends the transfer curve into a shallow V, up to 47·|b| from the end-point line, now at most 0.36 count (0.22 LSB, slow_cold). The trim code of the nominal converter moved from −1 to 0 at tt and from 0 to −1 at fast_hot.

The transistor codes of the CI run of commit ea88083 (12297 and −12295 at tt, 12292 and −12292 at slow_cold, 12296 and −12312 at fast_hot) are 3.0, 1.2 and 11.4 LSB from the model's codes with the corrected step, against 5.4, 3.0 and 13.8 LSB without it. That comparison mixes runs, and the fast_hot transistor codes came from the fast step control, which the design review of the landed specification (F1) found wrong there. Its tight conversions at fast_hot read 12303 and −12300, 4 and 7 counts (4.2 LSB) from the model's corrected codes. `convert` was not run on this change.

The DAC step in the model then took the reference across Cs's bottom plates as ph2 ends, which the same ph2_end run reads as `dac_ref_v` (0.21 to 0.24 mV below vref with the benches' 20 Ω source, design note on the converter's gain error). In the CI run of commit ed6d3d1 `convert` read the model at 12296 and −12293, 12297 and −12297, and 12301 and −12295 at tt, slow_cold and fast_hot against transistor codes of 12297 and −12295, 12292 and −12292, and 12304 and −12301, so model_agreement is 1.2, 3.0 and 3.6 LSB.

### With the older MIM mismatch card

The kit that signoff simulates draws a MIM capacitor's mismatch as 0.47 %·µm over the square root of its area (`sw_mm_cmim` of the combined models, with `mismatch_factor` at 1), and the model takes its unit sigma from that draw. The reference library's model of cap_mim_m3_1 uses 2.8 %·µm, about six times more. `make mim-sensitivity` runs the model's mismatch samples at tt under both cards so that the margin of the capacitor-mismatch rows can be seen. It runs the bench `mim_sensitivity` of the configuration `signoff/reference/mim_sensitivity.toml` (`python3 benches/model.py --mim-card 2.8`), outside CI. The block runs are those of the `model` bench. The 40 samples are then drawn twice, once with the unit sigma measured on the kit as for `model` and once with 2.8 %·µm over the drawn area of each unit (1.43 µm and 1.26 µm squares), each sample trimmed as in the `model` bench. The bench reads the kit's card through the header that signoff gives it, and fails when that header's models do not set it exactly once. No kit file is edited.

We take the older card over the drawn area rather than scale the measured sigma by the ratio of the cards, because the combined models widen each side of a unit by 0.15 µm and the reference library takes 0.025 µm off each side. Scaling would have given 1.98 % and 2.02 %. The reference library's own sigma would be about 2 % above the figures used here.

The figures below come from the model, from one run of `make mim-sensitivity MIM_OUT=/work/runs/scipy/mim-sensitivity` on commit 4670a2f at tt (block runs 243 s of CPU).

| Figure | Limit | kit card, 0.47 %·µm | reference-library card, 2.8 %·µm |
|---|---|---|---|
| unit sigma of the 5 fF and 4 fF units | | 0.332 % and 0.339 % (measured on 200 units, seed 7) | 1.958 % and 2.222 % |
| model_dnl (LSB) | ≥ −0.9 | −0.75 | −1.00 |
| samples with DNL below −0.9 LSB, of 40 | | 0 | 9 |
| model_seam (samples of 40) | ≥ 38 | 40 | 33 |
| model_seam_untrimmed (LSB, stretch) | ≤ 1 | 0.34 | 1.11 |
| largest seam step after trim (LSB) | | 0.34 | 1.46 |
| model_inl (LSB) | ≤ 2 | 0.76 | 1.66 |
| trim codes | | −1 and 0 | −4 to +3 |
| samples rejected by the trim procedure | | 0 | 0 |

With the kit's card the figures are those of the `model` bench at tt in the CI run of commit ed6d3d1. With 2.8 %·µm, 9 of the 40 samples close a dout14 code (DNL −1.00 LSB), about one part in four where the design review stated one part in six (R7), and 7 samples keep a seam step beyond one LSB after trim. Every sample still trims within the range.

The failures come from the SAR array. A scratch script (`/work/runs/scipy/split.py`, outside the repository) ran the bench's own sample loop of commit 4670a2f on the parameters that this run recorded, with 2.8 %·µm on one array at a time. With the 4 fF SAR units alone at 2.8 %·µm, 8 samples closed a code and 33 passed the seam (largest step 1.37 LSB after trim). With Cs, Ci and the trim units alone at 2.8 %·µm, no sample closed a code, all 40 passed the seam, and the untrimmed seam read 0.69 LSB.

## Numerics

The numerical steps outside the conversion loop are scipy's. The summing-node error table is a cumulative trapezoid of 1/A(u) on 801 points (`scipy.integrate.cumulative_trapezoid`). The damping is the root of the two-pole loop's phase-margin relation between ζ of 0.001 and 1 (`scipy.optimize.brentq`), and a margin beyond 76.3° gives ζ = 1. The response of the chopped sum of 64 samples is `scipy.signal.freqz` of the chop's signs on the noise grid. The coarse transitions are located together by `scipy.optimize.elementwise.find_root` to 6 pV, which needs scipy 1.15 or later. The sine's spectrum is `scipy.fft.rfft`. The conversion loop itself is compiled by numba. Each of these steps has a known-answer test in `tests/test_model.py`.

## Speed and run time

The model converts 63,000 to 67,000 inputs a second on one thread in the CI run (79,000 to 92,000 in earlier single runs on a quieter machine), so the 65,537-point ramp takes about a second after a few seconds of numba compilation. One transistor conversion takes about 620 s of CPU. A whole `model` bench took 226 s of ngspice CPU for the block runs at tt, where one set of runs serves both conditions, and 520 to 530 s at slow_cold and fast_hot, where the trim condition needs a second set, which runs beside the first. The two swap transients take most of each set. The model itself adds about 70 s, mostly the 40 samples' ramps and seam scans. The `ph2_end` run takes 175 s of CPU at tt and 119 to 135 s for each of the two conditions at slow_cold and fast_hot in the `model2` runs of the table above, where the block runs took 318, 541 and 487 s in all. At the default reltol and with 30 reset cycles it took 96 s and 61 to 69 s, and the block runs 214, 360 and 333 s (161, 264 and 349 s without the step). The machine was shared with other work during those runs, so these times move by tens of seconds from run to run. `model_noise` runs only the capacitors, the feedback factor, the OTA noise and the SAR comparator, in about 15 s.

The scipy routines left the speed of the conversion loop unchanged. On the parameters recorded by the `model2-tt` run (with the DAC reference, which that run did not record, 0.24 mV below vref), timed as the bench times its ramp on one thread, the model converted 101,000 to 125,000 inputs a second over 20 repeats on commit c252e01 and 112,000 to 123,000 over 10 repeats on commit 1a8cbd5. The `model` bench at tt (`signoff sim signoff/sound_step.toml model --corner tt` on commit 9f4030f) printed 117,102 conversions a second and the same figures on its rows and codes as the CI run of commit ed6d3d1 at tt.

## Using the model from another bench

`blocks.parameters(env, folder)` runs the block runs at the bench's corner and returns the parameters and the unit counts for mismatch. `model.codes(params, vins, trim_code)` then returns the words D of DC inputs, and `model.run` also returns N, S and the residue.
