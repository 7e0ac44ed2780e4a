Design review
=============

The plan was read by reviewers who had no part in it and got only the requirements and the plan.
They worked concrete cases by hand and reported faults with a failing case each. The plan was
fixed before design work began. A second reading of the plan and the specification added the
cases S1 to S4, which were checked against the first-cut circuits here.

The last column names the bench or test that shows the fix, or says that none does yet.
Bench figures are printed by ``signoff run signoff/sound_step.toml`` and are listed with their
results in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Shorting Ci at reset put the summing nodes at a 0.9 V output common mode, where a PMOS
       input pair is cut off at slow_cold. With 0 V in, no DAC event ever pulls it back.
     - serious
     - One level, vcm = 0.8 V, for the summing nodes and the OTA outputs, and an
       nfet_01v8_lvt input pair.
     - ``integrator_cm`` at slow_cold with input common mode 0.5 and 0.7 V (summing-node
       common mode at the end of each of the first 8 integrations, within 0.8 V ± 0.12 V).
   * - R2
     - pfet_01v8 needs 1.14 V of VSG at 0.1 µA/µm at ss and −40 °C, so every PMOS-input stage
       fails above about 0.35 V of input common mode at 1.62 V.
     - serious
     - Every signal input is an nfet_01v8_lvt pair (OTA, StrongARMs, SAR preamp).
     - ``ota_dc``, ``strongarm`` and ``sar_comp`` at slow_cold.
   * - R3
     - dout14 = round(0.6·D) is 8192 at +1 V and wraps to −8192.
     - serious
     - dout14 saturates to −8192…8191 and ``ovr`` is added.
     - ``tests/test_digital.py`` (D = ±13652, ±13653, ±16383) and the RTL bench ``logic``.
       The model ramp to ±1.1 V waits for the model.
   * - R4
     - The integrator peaks at 0.86 V differential at full scale, and a ±0.45 V swing per side
       left 40 mV for threshold errors.
     - major
     - OTA linear swing of ±0.55 V per side around vcm.
     - ``model`` (row ``model_inl``) and ``convert`` (row ``model_agreement``, the model's codes
       beside the transistors'). The model's block run ``ota_gain`` reads the OTA's gain at 13
       differential outputs from −1 to +1 V on the circuit of ``ota_dc``, and every integration
       takes its summing-node error from the integral of du/A(u) over that table (error model page).
   * - R5
     - Connecting the SAR array to the OTA at the residue cycle dropped the output by up to
       0.9 V and took the summing node below ground.
     - major
     - The SAR bottom plates are parked by the p-to-n short from cycle 0, and a 10 kΩ series
       resistor feeds the array.
     - ``ota_residue`` (phase margin with the array load). A transient of cycles 63 to 67 is not
       built yet.
   * - R6
     - Top plates reset to 0.45 V went to −0.23 V in the first trial.
     - major
     - Top plates reset to vrefp.
     - ``convert`` at fast_hot (codes at ±0.9 of full scale). A dedicated top-plate transient is not
       built yet.
   * - R7
     - With the reference-library MIM card a 4 fF SAR unit fails DNL in one part in six.
     - major
     - The model takes capacitor mismatch from the kit as signoff simulates it, with a recorded
       sensitivity run at 2.8 %·µm.
     - ``make mim-sensitivity`` (bench ``mim_sensitivity`` in
       ``signoff/reference/mim_sensitivity.toml``, outside CI): the ``model`` bench's 40 samples at
       tt, drawn once with the kit's card (0.47 %·µm) and once with 2.8 %·µm. With 2.8 %·µm the
       model reads a DNL of −1.00 LSB in 9 of 40 samples, model_seam 33 and model_seam_untrimmed
       1.11 LSB, against −0.75 LSB, 40 and 0.34 LSB with the kit's card. The 4 fF SAR units alone
       at 2.8 %·µm close a code in 8 samples (error model page, run on commit 4670a2f).
   * - R8
     - A 7 fF trim step exceeds 0.4 % of G at the cap-high corner with mismatch.
     - major
     - Trim step of one 5 fF unit against Ci = 400 units of the same cell (0.25 %), range ±8
       units.
     - Built in ``ss_integrator``. ``model`` (row ``model_seam``): in each of 40 mismatch samples
       at every corner the trim procedure reads the seam at code −8 and at the codes next to its
       fitted crossing, and every seam step over full scale must be within one LSB at the chosen
       code. The bench prints the 40 codes. No sweep of all 16 codes is run. With 2.8 %·µm,
       ``make mim-sensitivity`` found codes from −4 to +3 at tt and rejected no sample.
   * - R9
     - One noiseless transistor conversion is quantized to a whole count, more than a trim step.
     - major
     - Each trim point is the mean over four sub-count input offsets, and the run starts from the
       far code.
     - ``trim`` at tt (row ``trim_seam``); the procedure is in the trim document.
   * - R10
     - CI needs about 30 transistor conversions, which do not fit 30 minutes at 8 minutes each.
     - major
     - One conversion must stay under 5 minutes on one core at the slowest corner.
     - ``convert`` records the CPU time of its conversions (README).
   * - R11
     - A 0.35 mV offset budget needs 500 µm² input devices, which drops β below the plan's value.
     - minor
     - 0.5 mV (σ) from about 250 µm² per device, β ≈ 0.5 carried into GBW and noise.
     - ``convert_zero`` (8 mismatch samples), ``ota_loop``.
   * - R12
     - Cs/Ci mismatch was budgeted at 0.03 % against 0.11 % from the kit card.
     - minor
     - Budget 0.1 % (σ), taken from the kit.
     - ``model`` (row ``model_seam_untrimmed``): the largest seam step at code 0000 over the 40
       mismatch samples, whose Cs, Ci and trim groups are drawn with the kit's unit sigma.
       ``make mim-sensitivity`` gives the same figure with 2.8 %·µm, 1.11 LSB at tt.
   * - R13
     - A 5/10 µm transmission gate measures 29 kΩ at 0.9 and 1.0 V at slow_cold (57 kΩ at
       0.95 V), a range that the input and residue switches pass.
     - major
     - The input switch (ss_tg_in, 40/60 µm) is sized for its time constant at that point, and so
       are the residue switches of the three largest SAR bits.
     - ``switch_ron`` at every corner.
   * - S1
     - After a long idle at 85 °C the CMFB capacitors leak and both outputs can drift to 0 V.
       A reset that then pulls the summing nodes low could hold the NMOS pair off, and one CMFB
       refresh before integration is not enough.
     - serious
     - The phases run freely, so the CMFB is refreshed every cycle in idle, and the control holds
       reset (Ci shorted) in idle. The summing nodes are not switched to vcm as well, because with
       Ci shorted that ties the amplifier's outputs to the ladder tap (a design note has the run).
       After power-up the datasheet asks 16 idle cycles before the first start.
     - ``ota_cm_start`` (row ``cmfb_recovery``: common mode back within 20 mV of vcm from
       discharged CMFB capacitors and low outputs) and ``convert_cold`` (row
       ``cold_start_offset``: a conversion 16 cycles after every node was at 0 V).
   * - S2
     - At slow_cold a PMOS with its source at 1.2 V and its well at 1.62 V was expected to barely
       conduct, so the top-plate reset and the vrefp switches would be too slow for the residue
       cycle.
     - none
     - The case does not hold. The ss_tg transmission gate measures 0.81 kΩ at 1.2 V at
       slow_cold, so no bootstrapped switch is needed. Its weak point is near 0.95 V (25.6 kΩ),
       so the residue switches of the three largest SAR bits use ss_tg_in (7.5 kΩ worst).
     - ``switch_ron`` (rows ``switch_ron_vrefp``, ``switch_in_ron``, ``switch_ron_levels``).
   * - S3
     - Trimming again at each corner hides the drift of a part trimmed once in production.
     - major
     - The trim code is found at 27 °C and 1.8 V for each process corner and mismatch sample and
       then held for every after-trim figure at the extremes.
     - ``model`` (rows ``model_inl``, ``model_dnl``, ``model_seam`` and ``model_sndr``): a second
       set of block runs on a copy of the corner's header at 27 °C and 1.8 V gives the model at the
       trim condition. The nominal converter and each mismatch sample, drawn with the same seed at
       both conditions, are trimmed at 27 °C and 1.8 V and judged at the corner with that code.
       ``convert`` (rows
       ``conv_offset``, ``conv_gain_error`` and ``model_agreement``) converts ±0.9 of full scale on
       transistors at the code that the trim procedure finds on the model at the trim condition.
       At tt the corner is the trim condition, and one set of block runs serves both.
   * - S4
     - No configuration holds the drawn OTA to DRC, LVS and the extracted phase margin, so a
       faulty layout could pass.
     - major
     - A configuration of kind analog for ss_ota, and converter benches that fail without the
       extracted netlist.
     - ``signoff/ss_ota.toml`` (kind analog: DRC, LVS, extraction and ``ota_pm`` on the drawn
       OTA, with the planted fault ``pair_drain_crossed``). ``signoff/sound_step.toml`` gives
       ss_ota its layout, and a run without the GDS stops with "there is no file".

Review of the first cut
-----------------------

The first cut was read from its netlists, benches and waveforms, with short scratch runs of the
converter and its blocks. Each finding below has a failing case from those runs. The fixes are in
the circuits and benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - At slow_cold a conversion at −0.4321 V read −5953 against −5900. ngspice crossed the SAR
       strobe of cycle 69 and the whole regeneration in one 637 ps step, so the comparator
       decided 0 on +92.6 mV. Two quantizer strobes were crossed the same way.
     - serious
     - Every converter bench measures the strobe's delay at its corner, forces steps of about
       0.25 ns across each judged strobe, and counts the decisions that disagree with the
       comparator's input by more than 40 mV (quantizer) or 15 mV (SAR).
     - Rows ``convert_decisions``, ``convert_zero_decisions`` and ``convert_cold_decisions``
       (none wrong); ``tests/test_decisions.py``. The failing case reads −5903 with no wrong
       decision. Not yet covered: the bits that the logic registers at the rising edge (one
       mismatch sample read code 128 in CI with every checked decision right, and code 4 with
       wider breakpoints).
   * - D2
     - The warm start's ``.ic`` on the CMFB control node was an operating-point guess, not the
       level the running CMFB holds. At slow_cold the output common mode was still 1.02 V at
       the end of the reset cycle and the first integrations carried −12 counts.
     - serious
     - Each bench idles the converter in reset for 8 cycles (24 at first) and starts every
       conversion from the node voltages at the end of that run.
     - Rows ``convert_start_cm``, ``convert_start_diff`` and ``convert_start_drift``.
   * - D3
     - One conversion cost 1588 s of CPU, and a whole CI run 81 minutes. Most time points sat
       at the clock edges, and 70% of the transistors never switch in the coarse cycles.
     - serious
     - One buffer between the logic and each switch, light drivers on static lines (986 to 650
       transistors), trapezoidal integration at trtol 7 with a 20 ns ceiling, forced steps only
       at judged strobes. The target of 300 s is still missed (377 to 468 s).
     - CPU time per conversion in ``doc/convert-runtime.md`` and the README; ``make window``
       and ``make reference`` against tight tolerances.
   * - D4
     - ``conv_offset_mismatch`` failed five of eight samples (−33.9 to +26.7 LSB). The fold
       sources, sinks and pair give 1.93, 0.73 and 0.53 mV rms.
     - serious
     - ss_ota is chopped once per conversion, at cycle 32, with choppers at the pair's gates,
       between the folding nodes and the PMOS cascodes, and between the sinks and the NMOS
       cascodes.
     - ``conv_offset_mismatch`` (8 samples); ``ota_offset`` in both chop states.
   * - D5
     - ``ota_cm`` broke the CMFB loop at its control node while a second common-mode loop
       (outputs, Ci, summing nodes, tail, folding nodes) stayed closed, so it read −178°.
     - serious
     - ss_ota gets CMFB sense pins (cmsp, cmsn). The bench breaks every common-mode loop at the
       output-device drains, checks the loop's sign at 1 kHz, and runs the integration, sampling
       and residue phases.
     - ``ota_cm_pm`` at every corner.
   * - D6
     - ``cmfb_recovery`` read 8.74 µs at slow_cold against 8, and the cold start ran at fast_hot
       only.
     - major
     - CMFB refresh capacitors from 5 to 10 µm square. A preset of the control node was tried
       and dropped (a design note gives the run). On the drawn OTA the replica's current copies
       are held at their diodes' drain voltages by a sense pair and cascodes (design note on the
       CMFB replica).
     - ``cmfb_recovery``; ``convert_cold`` at slow_cold and fast_hot (``cold_start_offset``).
   * - D7
     - The quantizer's low threshold read 0.318 to 0.341 V in the converter against 0.364 V on
       its bench, and more than 90 mV off in the first cycles. No budget said how much the
       overlap absorbs.
     - minor
     - Budget: each threshold may sit 0.24 V high at full scale before the integrator leaves
       the amplifier's ±1.1 V linear swing; lowering is free until the two cross.
     - Design note on the quantizer threshold budget, with a sweep of the ideal loop.
   * - D8
     - The end of ph2 has no early phase on the summing-node side, so the DAC switches' charge
       could reach Ci and depend on d.
     - minor
     - Measured, and no ph2e added. The step that follows d is at most 0.147 count a cycle
       (fast_hot), 0.06% of a coarse step. It changes the DAC step, which the trim cannot tell
       from the interstage gain at a seam, so it stays as a gain error of the whole converter
       and the error model carries it (M4). The step that follows the size of d is at most
       0.0077 count a cycle (slow_cold), about 0.4 count of bow over the 53 nonzero decisions
       of a full-scale input.
     - Rows ``ph2_end_even_step`` (at most 0.02 count) and ``ph2_end_idle_ripple``.
   * - C1
     - Choppers at the output pins sit inside every loop. With the summing nodes at 0.9 V the
       integration-phase margin fell to 45° at slow_cold.
     - serious
     - Choppers inside ss_ota at nodes that hardly move; the input chopper at 60 µm, because
       10 µm lost 19° at 0.9 V.
     - ``ota_pm_sum_cm`` and ``ota_residue_pm_sum_cm`` at 0.7 and 0.9 V.
   * - C2
     - Swapping at the output pins moved the held output by up to 4.1 counts.
     - serious
     - No output-pin swap. The inner choppers move first and the input chopper about 1 ns
       later, break before make.
     - ``chop_swap_step`` at ±0.88 and 0 V; ``chop_input_lag``, ``chop_input_break``.
   * - C3
     - A chop bit that clears after cycle 64 swaps again in the residue cycle.
     - serious
     - The request is high from cycle 32 to 75 and low in cycle 76, idle and reset.
     - The RTL testbench checks chop in every cycle (``logic_failures``).
   * - C4
     - 32 conversions at 646 s are 43 minutes on 8 cores for conversions alone.
     - serious
     - As D3; CI runs about 16 conversions.
     - The whole ``.ci/run`` time, recorded in the README.
   * - C5
     - A chop flip-flop on the rising edge switches 4 to 11 ns before ph2, and the SAR
       comparator's 5 mV offset exceeds its late-bit inputs.
     - minor
     - ss_chop latches the request on the strobe delayed by about 80 ns, so the swap falls
       between the decision and the next ph2. The strobe of ss_phase_gen ends at the rising
       clock edge, so retiming from its end would have been the edge again. The SAR decision
       check uses a 15 mV overdrive.
     - ``chop_after_strobe`` and ``chop_before_ph2``.
   * - D9
     - Mismatch sample 7 of ``convert_zero`` read lo = 1 in cycle 32 on an input 273 mV below
       its threshold. A 12 ns step across the chopper swap, which an RC delay in ss_chop times
       and no source marks, left the held StrongARM at its metastable point. The same step
       moved another sample's code by 8 counts.
     - serious
     - The benches time the swap at their corner, force 0.5 ns steps across it and check that
       both chopper edges fall inside the forced span.
     - ``convert_zero_decisions`` over eight samples at tt; the swap's edges printed by each
       conversion.
   * - D10
     - The decision check read each comparator 1 ns before the clock edge, not the bit that
       ss_control registered. In the CI run of commit 8b12bef mismatch sample 7 read code 128
       with every checked decision right.
     - serious
     - Each conversion also judges the bits the logic registered (the DAC selection of the next
       cycle, the SAR register and the last bit of the code), forces steps across the rising
       edges that take them, and stops when a code differs from the one its registered bits make.
     - ``latched_wrong_decisions`` and ``registered_wrong_decisions`` in every conversion bench;
       ``tests/test_decisions.py``.
   * - D11
     - In the CI run of commit 6f4f912 mismatch sample 6 registered a step up in cycle 34 on an
       input 350 mV below the threshold. The comparator had latched right, and a 14.5 ns step in
       a quiet part of the cycle moved its held outputs to the other state through the ringing
       that the trapezoidal rule leaves in capacitor currents.
     - serious
     - The fast runs damp the trapezoidal rule (xmu 0.45) and keep steps under 10 ns; the damping
       alone left three flips in the CI run of commit 47bc576.
     - ``convert_zero_decisions`` over eight samples at tt, and every converter bench's
       ``wrong_decisions``.
   * - P1
     - Found while measuring D8: in reset the amplifier sits in unity feedback through the
       reset switch. The loop read −12° at tt and −20° at fast_hot on the drawn OTA, and a
       start with the outputs near 1.8 V rang at 7.7 MHz for over 10 µs.
     - serious
     - A poly resistor of about 48 kΩ in series with each reset switch.
     - ``ota_reset_pm`` (at least 40°) at every corner.
   * - P2
     - Found while chasing ``chop_swap_step``: on the drawn OTA the held output rang at about
       15 MHz after the strobe and after the swap, each half swing a third smaller than the one
       before. The hold loop had 51° of phase margin but only about 5 dB of gain margin, and
       the output stage ran below its current for microseconds after a start at the rail,
       because a six-device triode chain fed its gates.
     - serious
     - Output stage at 16 µA and a two-device chain (design note on the ringing after the
       strobe and the swap).
     - ``chop_swap_step`` at every corner, ``ota_pm``, ``ota_residue_pm``, ``ota_reset_pm``.
   * - M1
     - Found while building the error model: its first noise estimate let each integration leave
       (1 − β) of the OTA's sampled output noise on Ci, as if the OTA's 1.6 pF input capacitance
       left the summing node with Cs. It read 64.2 µVrms at tt and 73.7 µVrms at fast_hot at 85 °C.
     - major
     - Only Cs carries noise charge away, so each integration leaves (Cs/Ci)·β of it (design
       note on the input-referred noise).
     - ``model_noise`` at every corner; the charge-integration test in ``tests/test_model.py``.
   * - M2
     - The trim procedure read the seam in grains of 0.4 count and moved a code only beyond 0.52
       count, so in 2 of 40 model samples at slow_cold and 11 of 40 at fast_hot it settled one
       code from the best. Seam steps of up to 0.86 count then closed one-count dout14 codes and
       the model's DNL read −1.0 LSB.
     - serious
     - The procedure fits a line through all its readings, the far code's included, and takes
       the read code nearest its crossing (design note on the trimmed seam and DNL).
     - ``model_dnl`` at every corner; ``test_chosen_code_is_never_far_from_the_best``.
   * - C6
     - At slow devices, 1.98 V and −40 °C (a crossed corner) the OTA testbenches found no
       operating point, because the start point of the output gates followed the supply as at
       the signed-off corners, 1.09 V against a vbp near 0.86 V.
     - minor
     - The start point is the configuration's parameter gate_start (design note on the
       ota_loop start point).
     - ``make crossed``, crossed-corners page.
   * - M3
     - In the CI run of commit ea88083 the transistors at fast_hot read 12296 and −12312 at ±0.9 of
       full scale and the error model 12288 and −12289, 13.8 LSB apart against the 8 LSB allowed.
     - major
     - Split into F1 and F2 below. The fast step control was 7 to 12 counts off at fast_hot, and
       the circuit carries a gain error that the model lacked.
     - ``model_agreement`` at every corner.
   * - F1
     - The fast step control was wrong at fast_hot over a whole conversion. It read 12296 and
       −12312 at ±0.9 of full scale where the tight settings read 12303 and −12300, and the SAR
       alone read 19 counts off the held output at −0.9. An 8-cycle window had agreed within
       0.2 count.
     - serious
     - reltol 1e-4 at fast_hot (2.8 times the CPU), the other corners unchanged; every bench prints
       the held output at the end of cycle 64 and the word an ideal SAR makes of it (design note on
       the step control at fast_hot).
     - ``make reference`` and ``make reference-finer``, recorded in the converter run-time document.
   * - F2
     - With a right step control the circuit still carried a gain error at fast_hot that the model
       did not have: the coarse loop alone read +15.9 and −11.8 counts at ±0.9 of full scale
       (tight run), about +0.11 %.
     - serious
     - Part of it is the ph2-end charge step that follows d, which the ph2_end testbench misread at
       its default tolerance (row M4), and part the reference's drop across its source resistance
       at the bottom plates. Both are model terms from block runs at the corner (design note on the
       converter's gain error).
     - ``model_agreement`` at every corner.
   * - F3
     - The decision check judged hi on u − (vthp − vthn) with 40 mV of overdrive. In mismatch
       sample 50001 at tt the output common mode sat 30 mV below vcm, the threshold rose by about
       90 mV, and six right decisions of the hi StrongARM were counted wrong twice each.
     - serious
     - Each quantizer decision is judged against its comparator's own threshold at the corner,
       sample and strobe common mode, measured in the same bench with the run's mismatch draw
       (design note on the quantizer decisions judged against the taps).
     - ``convert_zero_decisions`` and every converter bench's ``wrong_decisions``.
   * - F6
     - Found while checking F1: at several step controls, ss_chop's retiming flip-flop flipped in a
       quiet step of about 0.8 ns while its clock sat at the rails, and the amplifier swapped about
       280 ns early, inside the integration of cycle 32. The tight runs retime correctly.
     - serious
     - Forced steps 0.5 ns apart from the chop request at the rising edge of cycle 32 to past the
       swap (design note on the retiming flip-flop).
     - The chop-edge check of every conversion; ss_chop alone at eight step controls.
   * - F7
     - Found while building F3: the StrongARM's threshold follows the output common mode at about
       2 mV a mV, and mismatch of the CMFB takes the common mode at the strobes to about −110 mV.
       With the inputs 120 mV below vcm the threshold reads 604 mV without mismatch and up to
       649 mV over 30 samples (648 mV in the CI run of commit ed6d3d1), beyond the 0.24 V budget
       above 0.36 V.
     - major
     - Not fixed. Centring the reference pair on the output common mode would remove the
       dependence (design notes on the StrongARM's threshold and on the output common mode under
       mismatch).
     - ``strongarm_threshold_cm_low`` and ``strongarm_threshold_cm_corners``, open in
       ``signoff/pending``.
   * - F8
     - Found while cutting CI's run time: in the trim bench at tt one conversion of eight at code
       0 read 203 where its neighbours read 206 and 207. ss_chop's retimed chop line fell in one
       7.4 ns step in the residue cycle, with the request high, so the amplifier swapped back and
       forth while the SAR array tracked the residue, which arrived 7.7 mV low.
     - serious
     - Forced steps 0.5 ns apart across both edges of ss_chop's delayed strobe in cycles 64 to
       75, and every converter bench reads the retimed chop line twice a cycle and counts the
       reads off their state (design note on the chop line flipping in the residue cycle). The
       circuit is unchanged.
     - ``convert_chop_state``, ``convert_zero_chop_state``, ``convert_cold_chop_state`` and
       ``trim_chop_state``.
   * - M5
     - CI would not finish on two cores. The landing CI of commit b8e8245 took 93.5 minutes on 8
       cores for 40 transistor conversions of 470 to 650 s of CPU each, and ``.ci/run`` gave
       signoff one job on two cores. The landing CI of commit c252e01 stopped ``convert`` at
       fast_hot after its 50-minute time-out, with more ngspice processes than cores.
     - serious
     - Simulator slots, as many as cores, for every ngspice run of the command benches, and a
       signoff job for every core; the quantizer thresholds searched only at the points that
       bracket the strobes; an idle seed of 8 cycles; the trim's far reading on two offsets a
       point (20 conversions at tt instead of 24); time-outs that leave room for waiting on
       slots (converter run-time document).
     - The CPU total that ``.ci/run`` prints: 36,215 CPU-s and 82 minutes on 8 cores in the CI
       run of commit 25c08fe, against the goal of 12,000 CPU-s and 45 minutes. Not met; the
       machine ran at about half its earlier speed in that run (README).
   * - M4
     - The ph2_end testbench and D8 took the part of the ph2-end step that follows d for an
       interstage-gain error that the trim takes up. It is an error ε of the DAC step. With the
       interstage gain G(1 + g) the word is D = (1 + g)·X − 256·N·(g − ε), so D − X = g·r +
       256·N·ε whatever trim code is chosen, r being the fine part of X. At fast_hot the odd
       part of +0.147 count a cycle gives +6.9 counts at +0.9 of full scale.
     - minor
     - The testbench's comment is corrected, and the error model takes the constant, odd and
       even parts of the step from a run of the ph2_end testbench at its corner (error model
       page).
     - The ph2-end tests in ``tests/test_model.py``; the ``model`` bench prints the three parts
       at every corner. The testbench had read the odd part at fast_hot as −0.009 count at the
       default reltol. It now runs at reltol 2e-4, trtol 1 and a 1 ns ceiling and agrees with
       reltol 1e-5 within 0.001 count on every part at the three corners (design note on the
       ph2_end testbench's step control and start).
