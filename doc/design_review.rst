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
     - Not yet: the OTA gain against output swing is a model input, and the model is not built.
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
     - Not yet: waits for the model.
   * - R8
     - A 7 fF trim step exceeds 0.4 % of G at the cap-high corner with mismatch.
     - major
     - Trim step of one 5 fF unit against Ci = 400 units of the same cell (0.25 %), range ±8
       units.
     - Built in ``ss_integrator``. The model sweep of all 16 codes waits for the model.
   * - R9
     - One noiseless transistor conversion is quantized to a whole count, more than a trim step.
     - major
     - Each trim point is the mean over four sub-count input offsets, and the run starts from the
       far code.
     - Not yet: waits for the trim procedure.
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
     - Not yet: waits for the model's untrimmed seam.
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
     - Not yet: a rule for the model and the trim procedure, which are not built.
   * - S4
     - No configuration holds the drawn OTA to DRC, LVS and the extracted phase margin, so a
       faulty layout could pass.
     - major
     - A configuration of kind analog for ss_ota, and converter benches that fail without the
       extracted netlist.
     - Not yet: the OTA layout is not drawn.
