"""Known answers of the error model and failures of its block readings."""

import math
from dataclasses import replace

import numpy as np
import pytest

from sound_step import blocks, digital, model

VREF = 1.2


def ideal():
    return model.nominal(VREF)


def test_ideal_model_gives_the_codes_of_the_ideal_loop():
    rng = np.random.default_rng(3)
    vins = rng.uniform(-1.0, 1.0, 200)
    expected = [digital.convert(*digital.ideal_decisions(float(vin), VREF)[:3]).code for vin in vins]
    assert list(model.codes(ideal(), vins)) == expected


def test_dout14_matches_the_logic():
    words = np.array([-16640, -13654, -13653, -1, 0, 1, 255, 13652, 13653, 16383])
    assert list(model.dout14(words)) == [digital.dout14(int(word)) for word in words]


def test_ideal_converter_shows_only_the_requantization():
    vins = model.ramp(VREF, -0.2, 0.2, lsb_fraction=0.05)
    found = model.linearity(vins, model.codes(ideal(), vins))
    assert found["missing"] == 0
    assert np.abs(found["inl"]).max() < 0.45
    assert found["dnl"].min() == pytest.approx(-0.4, abs=0.06)
    assert found["dnl"].max() == pytest.approx(0.2, abs=0.06)


@pytest.mark.parametrize("error", [0.004, -0.004, 0.002])
def test_gain_error_gives_its_seam_step_with_its_sign(error):
    params = replace(ideal(), sampling=ideal().sampling * (1 + error))
    _, steps = model.seam_steps(params, 0)
    assert steps.size > 90
    assert np.mean(steps) == pytest.approx(-256 * error, abs=0.1)
    assert np.all(np.sign(steps) == -np.sign(error))


def test_linearity_counts_a_seam_that_steps_back():
    params = replace(ideal(), sampling=ideal().sampling * 1.006)
    vins = model.ramp(VREF, -0.2, 0.2)
    found = model.linearity(vins, model.codes(params, vins))
    assert found["falling"] > 0
    assert found["dnl"].max() > 0.5


def test_ideal_seam_is_flat():
    _, steps = model.seam_steps(ideal(), 0)
    assert np.abs(steps).max() < 0.1


def test_larger_trim_code_lowers_the_gain_by_a_quarter_percent():
    params = ideal()
    assert params.interstage_gain(0) == pytest.approx(0.5)
    assert params.interstage_gain(1) / params.interstage_gain(0) == pytest.approx(400 / 401)
    assert params.interstage_gain(-8) > params.interstage_gain(0) > params.interstage_gain(7)
    with pytest.raises(model.ModelError):
        params.trim_split(8)


def test_finite_gain_gives_the_leaky_integrator_residue():
    gain, parasitic = 1000.0, 0.3e-12
    params = replace(ideal(), gains=np.full(5, gain), summing_parasitic=parasitic)
    vin = 0.004
    on, off = params.trim_split(0)
    g = params.sampling / (params.integration + on)
    p = (parasitic + off) / (params.integration + on)
    leak = (1 + (1 + p) / gain) / (1 + (1 + g + p) / gain)
    step = g * vin / (1 + (1 + g + p) / gain)
    expected = step * (1 - leak**64) / (1 - leak)
    residue = model.run(params, [vin]).residues[0]
    assert residue == pytest.approx(expected, rel=1e-9)
    assert residue < 64 * g * vin * (1 - 1 / gain)


def test_slow_loop_loses_charge_and_fast_loop_does_not():
    vin = 0.004
    fast = model.run(ideal(), [vin]).residues[0]
    assert fast == pytest.approx(64 * 0.5 * vin, rel=1e-9)
    slow = replace(ideal(), settling_time=80e-9, phase_margin=89.0)
    time = slow.integration_time / 80e-9
    left = (1 + time) * math.exp(-time)
    assert model.run(slow, [vin]).residues[0] == pytest.approx(fast * (1 - left), rel=0.05)


def test_slewing_leaves_more_of_a_large_step():
    params = replace(ideal(), settling_time=20e-9, phase_margin=60.0, slew_rate=3e6)
    natural, zeta, linear = model.settling(params)
    assert linear == pytest.approx(0.06)
    small = model._settled(0.05, 240e-9, natural, zeta, linear, params.slew_rate) / 0.05
    large = model._settled(0.5, 240e-9, natural, zeta, linear, params.slew_rate) / 0.5
    assert model._settled(-0.5, 240e-9, natural, zeta, linear, params.slew_rate) / -0.5 == pytest.approx(large)
    assert abs(large) > 100 * abs(small)


def test_error_table_integrates_the_inverse_gain():
    # 1/A = a + b u gives the error a u + b u^2 / 2, zero at u = 0
    outputs = np.linspace(-1.2, 1.2, 5)
    a, b = 1e-4, 2e-5
    params = replace(ideal(), gain_outputs=outputs, gains=1 / (a + b * outputs))
    grid, error = model.error_table(params)
    assert error == pytest.approx(a * grid + b * grid**2 / 2, abs=1e-12)


@pytest.mark.parametrize("margin", [30.0, 45.0, 60.0, 65.5, 75.0])
def test_damping_has_the_phase_margin_of_the_two_pole_loop(margin):
    # closed form of the two-pole loop: zeta = tan(PM) sqrt(cos PM) / 2
    angle = math.radians(margin)
    assert model.damping(margin) == pytest.approx(math.tan(angle) * math.sqrt(math.cos(angle)) / 2, rel=1e-9)


def test_transitions_sit_where_the_coarse_count_steps_up():
    places = model.transitions(ideal())
    assert places.size > 90 and np.all(np.diff(places) > 0)
    below = model.run(ideal(), places - 1e-6).coarse
    above = model.run(ideal(), places + 1e-6).coarse
    assert np.all(above - below == 1)


def test_halving_cs_doubles_the_ktc_noise_power():
    full = ideal()
    half = replace(full, sampling=full.sampling / 2, integration=full.integration / 2, trim_units=full.trim_units / 2)
    ratio = model.noise_terms(half)["sampling"] ** 2 / model.noise_terms(full)["sampling"] ** 2
    assert ratio == pytest.approx(2.0)

    def simulated(params):
        result = model.run(params, np.full(4000, 0.001), seed=9)
        return np.std(result.residues) / (64 * params.interstage_gain(0))

    assert simulated(half) ** 2 / simulated(full) ** 2 == pytest.approx(2.0, rel=0.12)
    assert simulated(full) == pytest.approx(math.hypot(model.noise_terms(full)["sampling"],
                                                       model.noise_terms(full)["integration_reset"]), rel=0.06)


def test_white_noise_sampled_with_the_chop_keeps_its_power():
    frequencies = np.geomspace(100, 1e9, 321)
    density = np.full(frequencies.size, 1e-8)
    expected = 1e-8 * math.sqrt(1e9)
    assert model.sampled_noise(frequencies, density, 500e-9) == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("signs", [None, np.ones(64)])
def test_sum_of_64_samples_keeps_white_noise_power_below_the_split(signs):
    # Over each 2 MHz period of the 500 ns sampling the sum's response integrates to 64 times the period,
    # so a white density that ends just above the 4 MHz split keeps its whole power.
    frequencies = np.append(np.geomspace(100, 4e6, 200), 4.1e6)
    density = np.full(frequencies.size, 1e-8)
    found = model.sampled_noise(frequencies, density, 500e-9, signs=signs)
    assert found == pytest.approx(1e-8 * math.sqrt(4.1e6), rel=0.005)


def test_chop_takes_out_slow_noise():
    frequencies = np.geomspace(100, 1e9, 321)
    drift = np.hypot(1e-3 / frequencies, 1e-12)
    chopped = model.sampled_noise(frequencies, drift, 500e-9)
    held = model.sampled_noise(frequencies, drift, 500e-9, signs=np.ones(64))
    assert chopped < 0.3 * held


def test_sine_sndr_of_the_ideal_converter_is_its_requantization():
    # At 0 K the ideal converter is noiseless, so the spectrum must give the time-domain ratio of the sine to
    # the error of dout14 (about 83.9 dB, 0.11 LSB^2 from the count of D and the 0.6 requantization).
    params = model.nominal(VREF, temperature=-model.CELSIUS)
    found = model.sine_record(params, 0, seed=3)
    scale = 0.6 * 2**14 / VREF
    vins = 10 ** (-1 / 20) * np.sin(2 * np.pi * found["tone_hz"] * np.arange(4096) * 38e-6)
    error = model.dout14(model.codes(params, vins, 0, seed=3)) - scale * vins
    assert found["cycles"] == 17
    assert found["sndr_db"] == pytest.approx(10 * math.log10(np.mean((scale * vins) ** 2) / np.var(error)), abs=0.05)
    assert found["sndr_db"] == pytest.approx(83.9, abs=0.3)


def test_garbled_noise_spectrum_fails():
    frequencies = np.geomspace(100, 1e9, 50)
    with pytest.raises(model.ModelError):
        model.sampled_noise(frequencies, -np.ones(50), 500e-9)
    with pytest.raises(model.ModelError):
        model.sampled_noise(frequencies[:20], np.ones(20), 500e-9)


def test_garbled_gain_table_fails():
    with pytest.raises(model.ModelError):
        model.run(replace(ideal(), gains=np.array([1e5, -1.0, 1e5, 1e5, 1e5])), [0.1])
    with pytest.raises(model.ModelError):
        model.run(replace(ideal(), gain_outputs=np.array([0.0, -0.5, 0.5, 1.0, 1.2])), [0.1])


def test_missing_or_garbled_spectrum_file_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(path)
    path.write_text("\n".join(f"{100 * 10 ** (k / 10):.6e} nan" for k in range(20)))
    with pytest.raises(blocks.BlockError):
        blocks.read_spectrum(path)
    path.write_text("\n".join(f"{100 * 10 ** (k / 10):.6e} {1e-8:.3e}" for k in range(20)))
    frequencies, density = blocks.read_spectrum(path)
    assert frequencies.size == 20 and density[0] == pytest.approx(1e-8)


def test_threshold_reads_the_first_high_decision():
    levels = [0.35, 0.36, 0.37, 0.38]
    values = {"u0": 0.35, "u1": 0.36, "u2": 0.37, "u3": 0.38, "q0": 0.0, "q1": 0.0, "q2": 1.8, "q3": 1.8}
    assert blocks._threshold(values, levels, "test") == pytest.approx(0.365)
    values.update(q1=1.8, q2=0.0)
    with pytest.raises(blocks.BlockError):
        blocks._threshold(values, levels, "test")
    values.update(q0=1.8, q1=1.8, q2=1.8)
    with pytest.raises(blocks.BlockError):
        blocks._threshold(values, levels, "test")


def test_capacitors_are_read_from_the_netlists():
    integrator = blocks.capacitor_instances(blocks.ROOT / "netlist/ss_integrator.spice")
    sar = blocks.capacitor_instances(blocks.ROOT / "netlist/ss_sar.spice")
    assert integrator["xcsp"]["m"] == 200 and integrator["xcin"]["mult"] == 392
    assert [sar[f"xc{bit}p"]["m"] for bit in range(8, -1, -1)] == [2 ** bit for bit in range(9, 0, -1)]
    assert integrator["xct0n"]["w"] == pytest.approx(1.43) and sar["xcdp"]["w"] == pytest.approx(1.26)


def test_header_copies_change_exactly_their_lines(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.param MC_MM_SWITCH=0\n.option seed=1 \n.temp -40\n.param vdd=1.62\n.param vref=1.2\n"
                      ".param vccd=1.62\n")
    env = {"header": str(header)}
    trimmed = blocks.trim_header(env, tmp_path).read_text()
    assert ".temp 27\n" in trimmed and ".param vdd=1.8\n" in trimmed and ".param vccd=1.8\n" in trimmed
    assert "-40" not in trimmed and "1.62" not in trimmed
    drawn = blocks.mismatch_header(env, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in drawn and f".option seed={blocks.MISMATCH_SEED}" in drawn
    header.write_text("* no temperature\n.param vdd=1.8\n.param vccd=1.8\n")
    with pytest.raises(blocks.BlockError):
        blocks.trim_header(env, tmp_path)


def test_mismatch_draw_is_fixed_by_its_seed_and_scaled_by_units():
    params = ideal()
    units = {"sampling": 200, "integration": 392, "trim": [8, 4, 2, 1], "sar": [2 ** bit for bit in range(9, 0, -1)],
             "sar_dummy": 2}
    spread = model.Mismatch(integrator_unit=0.003, sar_unit=0.003)
    first = model.draw(params, spread, units, 4)
    again = model.draw(params, spread, units, 4)
    other = model.draw(params, spread, units, 5)
    assert first.sampling == again.sampling and first.sampling != other.sampling
    samples = [model.draw(params, spread, units, seed) for seed in range(400)]
    msb = np.std([sample.sar_bits[0] for sample in samples]) / params.sar_bits[0]
    lsb = np.std([sample.sar_bits[-1] for sample in samples]) / params.sar_bits[-1]
    assert msb == pytest.approx(0.003 / math.sqrt(2 * 512), rel=0.15)
    assert lsb == pytest.approx(0.003 / math.sqrt(2 * 2), rel=0.15)


def test_kit_mim_card_is_read_through_the_header(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_lvt = 1.0e-03\n+ sw_mm_cmim = 4.700e-03 ;  MIM capacitor Ca CBCM data\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param mismatch_factor=1\n.include {models}\n.temp 27\n")
    assert blocks.kit_mim_card(header) == pytest.approx(0.0047)
    header.write_text(f"* tt\n.param mismatch_factor=2\n.include {models}\n")
    assert blocks.kit_mim_card(header) == pytest.approx(0.0094)
    header.write_text(f"* tt\n.param mismatch_factor=1\n.include {models}\n.include {models}\n")
    with pytest.raises(blocks.BlockError):
        blocks.kit_mim_card(header)
    header.write_text(f"* tt\n.include {models}\n")
    with pytest.raises(blocks.BlockError):
        blocks.kit_mim_card(header)
    header.write_text(f"* tt\n.param mismatch_factor=1\n.include {tmp_path / 'missing.spice'}\n")
    with pytest.raises(blocks.BlockError):
        blocks.kit_mim_card(header)


def test_card_gives_the_unit_sigma_over_its_drawn_area():
    # 2.8 %um over a 1.43 um and a 1.26 um square unit
    spread = blocks.card_mismatch(0.028)
    assert spread.integrator_unit == pytest.approx(0.01958, rel=1e-3)
    assert spread.sar_unit == pytest.approx(0.02222, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.card_mismatch(2.8)


def integrate_with_summing_noise(cs, ci, cp, noise, rng, cycles=64, runs=4000):
    """Output of an ideal-OTA integrator at zero input whose OTA noise sits on the summing node.

    The OTA forces the summing node to its noise sample in both phases. In each integration Cs, which
    sampled 0 V, joins the node, and the output follows from the charge on the node; Cs then leaves
    with the charge of the summing node's voltage. Returns the output's spread after the last cycle.
    """
    charge = np.zeros(runs)
    for _ in range(cycles):
        summing = noise * rng.standard_normal(runs)
        output = summing - (charge - (cp + cs) * summing) / ci
        charge = ci * (summing - output) + cp * summing
    summing = noise * rng.standard_normal(runs)
    output = summing - (charge - cp * summing) / ci
    return np.std(output)


@pytest.mark.parametrize("cp", [0.0, 1.6e-12])
def test_ota_noise_left_on_ci_follows_cs_not_cp(cp):
    cs, ci, noise = 1.0e-12, 2.0e-12, 100e-6
    rng = np.random.default_rng(17)
    seen = integrate_with_summing_noise(cs, ci, cp, noise, rng)
    last = (ci + cp) / ci * noise
    accumulated = math.sqrt(seen**2 - last**2)
    expected = math.sqrt(64) * (cs / ci) * noise
    assert accumulated == pytest.approx(expected, rel=0.08)

    # the model's share of the sampled output noise, whose in-band level is noise / beta
    params = replace(ideal(), sampling=cs, integration=ci - 8 * ideal().trim_units[-1], summing_parasitic=cp)
    beta = params.feedback_factor(0)
    assert math.sqrt(64) * blocks.island_share(params) * noise / beta == pytest.approx(expected, rel=0.03)


def test_bench_keeps_a_rejected_part_at_code_0000():
    import importlib.util
    from pathlib import Path
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    result, refused = bench.trim_code(ideal())
    assert refused is None and result.code == 0
    far_off = replace(ideal(), sampling=ideal().sampling * 1.05)
    result, refused = bench.trim_code(far_off)
    assert result.code == 0 and "beyond any trim" in refused


# ph2-end step

COUNT = 2 * VREF / 1024


def full_scale_errors(params, trim_code=0):
    """D - X at +0.9 and -0.9 V, each the mean over 8 inputs a count apart, and the coarse counts."""
    offsets = np.arange(8) / 8 * VREF / 2**14
    errors, coarse = [], []
    for vin in (0.9, -0.9):
        inputs = vin + offsets
        result = model.run(params, inputs, trim_code)
        errors.append(float(np.mean(result.codes - inputs * 2**14 / VREF)))
        coarse.append(result.coarse)
    return np.array(errors), coarse


def with_step(constant=0.0, odd=0.0, even=0.0):
    return replace(ideal(), ph2_end_constant=constant * COUNT, ph2_end_odd=odd * COUNT, ph2_end_even=even * COUNT)


@pytest.mark.parametrize("odd", [0.25, -0.25])
def test_odd_ph2_end_step_is_a_gain_error_of_n_steps(odd):
    base, _ = full_scale_errors(ideal())
    errors, coarse = full_scale_errors(with_step(odd=odd))
    moved = errors - base
    assert moved == pytest.approx([np.mean(coarse[0]) * odd, np.mean(coarse[1]) * odd], abs=0.3)
    assert moved == pytest.approx([48 * odd, -48 * odd], abs=1.0)


def test_trim_cannot_take_out_the_odd_step():
    # A DAC step 0.5 % short. seam_steps takes out a slope between the transitions that this error does
    # not have, so it reads the step 256/224 too large.
    epsilon = 0.005
    params = with_step(odd=256 * epsilon)
    _, untrimmed = model.seam_steps(params, 0)
    assert np.mean(untrimmed) == pytest.approx(256 * epsilon * 256 / 224, abs=0.1)
    code = model.find_trim(params).code
    assert code < 0

    # D - X = g r + 256 N epsilon at any interstage gain error g, r being the fine part of X
    gain = params.interstage_gain(code) / params.interstage_gain(0) - 1
    offsets = np.arange(8) / 8 * VREF / 2**14
    errors, _ = full_scale_errors(params, code)
    base, _ = full_scale_errors(ideal())
    for index, vin in enumerate((0.9, -0.9)):
        inputs = vin + offsets
        coarse = model.run(params, inputs, code).coarse
        ideal_words = inputs * 2**14 / VREF
        expected = np.mean(gain * (ideal_words - 256 * coarse) + 256 * coarse * epsilon)
        assert errors[index] - base[index] == pytest.approx(expected, abs=0.5)
    assert errors - base == pytest.approx([epsilon * 12288, -epsilon * 12288], abs=3.0)


def test_even_ph2_end_step_moves_both_ends_alike():
    base, _ = full_scale_errors(ideal())
    errors, _ = full_scale_errors(with_step(even=0.25))
    moved = errors - base
    assert moved == pytest.approx([12.0, 12.0], abs=1.0)
    assert moved[0] - moved[1] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("drop", [0.001, -0.0005])
def test_dac_reference_below_vref_is_a_gain_error_of_n_steps(drop):
    # The DAC step short by a fraction of vref leaves 256 N times that fraction on the word, as the
    # odd ph2-end step does, whatever the trim. A drop of 0.1 % is +12.3 counts at +0.9 of full scale.
    base, _ = full_scale_errors(ideal())
    errors, coarse = full_scale_errors(replace(ideal(), dac_reference=VREF * (1 - drop)))
    moved = errors - base
    assert moved == pytest.approx([256 * np.mean(coarse[0]) * drop, 256 * np.mean(coarse[1]) * drop], abs=0.3)
    assert moved[0] == pytest.approx(-moved[1], abs=0.5)
    assert np.sign(moved[0]) == np.sign(drop)


def test_ph2_end_block_run_reads_the_dac_reference():
    values = blocks.measure.read_values(STEP_LOG, blocks.PH2_END_FIGURES)
    assert blocks.ph2_end_parts(values, VREF, "test")["reference"] == pytest.approx(1.19976)


def test_constant_ph2_end_step_is_an_offset_of_64_steps():
    base, _ = full_scale_errors(ideal())
    errors, _ = full_scale_errors(with_step(constant=-0.1))
    assert errors - base == pytest.approx([-6.4, -6.4], abs=0.3)


STEP_LOG = """step_up_count = 0.0298
step_zero_count = 0.0522
step_dn_count = 0.0472
dac_ref_v = 1.19976
u_up_v = -0.5993
u_dn_v = 0.5991
start_cm_mv = 14.4
"""


def test_ph2_end_parts_split_by_d():
    values = blocks.measure.read_values(STEP_LOG, blocks.PH2_END_FIGURES)
    parts = blocks.ph2_end_parts(values, VREF, "test")
    assert parts["constant"] / COUNT == pytest.approx(0.0522)
    assert parts["odd"] / COUNT == pytest.approx(-0.0087)
    assert parts["even"] / COUNT == pytest.approx(-0.0137)
    values.update(step_up_count=0.0472, step_dn_count=0.0298)
    assert blocks.ph2_end_parts(values, VREF, "test")["odd"] / COUNT == pytest.approx(0.0087)


@pytest.mark.parametrize("change", [
    {"step_dn_count": None}, {"u_up_v": None}, {"step_zero_count": math.nan}, {"step_up_count": 3.0},
    {"u_up_v": 0.5993, "u_dn_v": -0.5991}, {"u_dn_v": 0.0}, {"start_cm_mv": None}, {"start_cm_mv": 180.0},
    {"start_cm_mv": -45.0}, {"dac_ref_v": None}, {"dac_ref_v": -1.19976}, {"dac_ref_v": 0.6}])
def test_missing_or_garbled_ph2_end_reading_fails(change):
    values = blocks.measure.read_values(STEP_LOG, blocks.PH2_END_FIGURES)
    for name, value in change.items():
        if value is None:
            del values[name]
        else:
            values[name] = value
    with pytest.raises(blocks.BlockError):
        blocks.ph2_end_parts(values, VREF, "test")


@pytest.mark.parametrize("log, fails", [
    (STEP_LOG, False),
    (STEP_LOG.replace("step_dn_count = 0.0472\n", ""), True),
    (STEP_LOG.replace("0.0522", "failed"), True),
    (STEP_LOG.replace("-0.5993", "nan"), True),
    (STEP_LOG.replace("start_cm_mv = 14.4", "start_cm_mv = 612.0"), True)])
def test_ph2_end_block_run_reads_the_testbench_log(tmp_path, monkeypatch, log, fails):
    simulator = tmp_path / "bin" / "ngspice"
    simulator.parent.mkdir()
    simulator.write_text('#!/bin/sh\ncat "$STEP_LOG_FILE"\n')
    simulator.chmod(0o755)
    (tmp_path / "step.log").write_text(log)
    monkeypatch.setenv("PATH", f"{simulator.parent}:{blocks.os.environ['PATH']}")
    monkeypatch.setenv("STEP_LOG_FILE", str(tmp_path / "step.log"))
    context = blocks.Context(tmp_path / "runs", tmp_path / "header.spice", tmp_path / "cells.spice", "test")
    context.vref = VREF
    if fails:
        with pytest.raises(blocks.BlockError):
            blocks.ph2_end(context)
        return
    parts = blocks.ph2_end(context)
    assert parts["odd"] / COUNT == pytest.approx(-0.0087)
    deck = (tmp_path / "runs" / "ph2_end.sp").read_text()
    assert "$ROOT" not in deck and f"{blocks.ROOT}/netlist/ss_integrator.spice" in deck
    assert context.seconds["ph2_end"] >= 0
