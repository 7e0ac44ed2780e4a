#!/usr/bin/env python3
"""The converter's error model at one corner, on parameters from block runs at that corner."""

import argparse
import concurrent.futures
import sys
import time
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sound_step import blocks, model, trim  # noqa: E402

LIMITS = ROOT / "signoff/sound_step.limits.toml"
SAMPLES = range(1, 41)
SINE_PERIOD = 38e-6
SINE_LENGTH = 4096
SINE_SEED = 11
FULL_SCALE = [0.9, -0.9]


def trim_code(params):
    """Trim code from the product procedure at the transition that the tester uses.

    A part that the procedure rejects is a failing part. It keeps code 0000, as an untrimmed part
    would, so that its figures are still printed and judged, and it never counts as passing the seam.
    """
    try:
        return model.find_trim(params), None
    except trim.TrimError as error:
        return Rejected(), str(error)


class Rejected:
    code, far_code, far_step, step = 0, 0, float("nan"), float("nan")


def mismatch_samples(corner, trimmed_at, mismatch, units, vins):
    """Linearity and seam of every mismatch sample at the corner, at the code found at the trim condition."""
    found = {"inl": 0.0, "dnl": 0.0, "passing": 0, "untrimmed": 0.0, "trimmed": 0.0, "falling": 0, "rejected": 0,
             "codes": [], "dnl_by_sample": [], "before": [], "after": [], "curves": {}}
    for seed in SAMPLES:
        at_corner = model.draw(corner, mismatch, units, seed)
        at_trim = model.draw(trimmed_at, mismatch, units, seed)
        result, refused = trim_code(at_trim)
        found["rejected"] += int(refused is not None)
        found["codes"].append(result.code)
        _, before = model.seam_steps(at_corner, 0)
        _, after = model.seam_steps(at_corner, result.code)
        found["before"].append(before)
        found["after"].append(after)
        line = model.linearity(vins, model.codes(at_corner, vins, result.code))
        found["inl"] = max(found["inl"], float(np.abs(line["inl"]).max()))
        if line["dnl"].min() < found["dnl"] or not found["curves"]:
            found["curves"] = {"worst_levels": line["levels"], "worst_inl": line["inl"], "worst_dnl": line["dnl"],
                               "worst_seed": seed}
        found["dnl"] = min(found["dnl"], float(line["dnl"].min()))
        found["dnl_by_sample"].append(float(line["dnl"].min()))
        found["falling"] = max(found["falling"], line["falling"])
        found["untrimmed"] = max(found["untrimmed"], float(np.abs(before).max()) / model.LSB_COUNTS)
        found["trimmed"] = max(found["trimmed"], float(np.abs(after).max()) / model.LSB_COUNTS)
        found["passing"] += int(np.abs(after).max() <= model.LSB_COUNTS and refused is None)
    return found


def spec_limit(name, side):
    """A limit of the locked specification's row, which a failure count is taken against."""
    with open(LIMITS, "rb") as file:
        rows = [row for row in tomllib.load(file).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or side not in rows[0]:
        raise SystemExit(f"model: {LIMITS.name} has no {side} limit of row {name}")
    return float(rows[0][side])


def mim_sensitivity(env, corner, trimmed_at, mismatch, units, card):
    """DNL and seam over the mismatch samples, with the kit's MIM card and with another card in % um."""
    try:
        present = blocks.kit_mim_card(env["header"])
        other = blocks.card_mismatch(card / 100)
    except blocks.BlockError as error:
        raise SystemExit(f"model: {error}") from None
    dnl_limit = spec_limit("model_dnl", "min")
    integrator_side, sar_side = blocks.UNIT_SIDES["integrator"], blocks.UNIT_SIDES["sar"]
    print(f"# kit card: sw_mm_cmim of {present * 100:.3f} % um as the header's models apply it, "
          f"{mismatch.integrator_unit * 100:.3f} % (5 fF) and {mismatch.sar_unit * 100:.3f} % (4 fF) a unit measured on "
          f"{blocks.MISMATCH_UNITS} units each, seed {blocks.MISMATCH_SEED} (the card over the drawn area gives "
          f"{present / integrator_side * 100:.3f} % and {present / sar_side * 100:.3f} %)")
    print(f"# {card:g} % um card: {other.integrator_unit * 100:.3f} % (5 fF, {integrator_side} um square) and "
          f"{other.sar_unit * 100:.3f} % (4 fF, {sar_side} um square) a unit, the card over the drawn area")
    vins = model.ramp(corner.vref)
    cards = [("kit", "kit card", mismatch), (f"card{card:g}".replace(".", "p"), f"{card:g} % um card", other)]
    for prefix, label, spread in cards:
        found = mismatch_samples(corner, trimmed_at, spread, units, vins)
        failing = sum(value < dnl_limit for value in found["dnl_by_sample"])
        print(f"# {label}: trim codes {' '.join(str(code) for code in found['codes'])}")
        print(f"# {label}: lowest DNL by sample {' '.join(f'{value:+.2f}' for value in found['dnl_by_sample'])} LSB")
        print(f"# {label}: {failing} of {len(SAMPLES)} samples below the DNL limit of {dnl_limit:+g} LSB, "
              f"{found['rejected']} rejected by the trim, seam within 1 LSB after trim in {found['passing']}, "
              f"largest seam step {found['trimmed']:.3f} LSB after trim and {found['untrimmed']:.3f} LSB at code 0")
        print(f"{prefix}_dnl_min_lsb = {found['dnl']:.4f}")
        print(f"{prefix}_dnl_failing_count = {failing}")
        print(f"{prefix}_trim_rejected = {found['rejected']}")
        print(f"{prefix}_seam_pass_count = {found['passing']}")
        print(f"{prefix}_seam_trimmed_lsb = {found['trimmed']:.4f}")
        print(f"{prefix}_seam_untrimmed_lsb = {found['untrimmed']:.4f}")
        print(f"{prefix}_inl_lsb = {found['inl']:.4f}")


def show(params, label):
    sources = params.sources
    print(f"# {label}: Cs {params.sampling * 1e12:.4f} pF, Ci {params.integration * 1e12:.4f} pF "
          f"+ trim {params.trim_units.sum() * 1e15:.2f} fF, summing node {params.summing_parasitic * 1e15:.0f} fF "
          f"(OTA input {sources['ota_input_capacitance'] * 1e15:.0f} fF), feedback factor {sources['feedback_factor']:.3f}, "
          f"G {params.interstage_gain(0):.5f} at code 0")
    print(f"# {label}: OTA gain {20 * np.log10(params.gains.max()):.1f} dB at its peak, "
          f"{20 * np.log10(params.gains.min()):.1f} dB at {params.gain_outputs[np.argmin(params.gains)]:+.2f} V, "
          f"loop {params.unity_frequency / 1e6:.2f} MHz at {params.phase_margin:.1f} deg, "
          f"slew {params.slew_rate / 1e6:.1f} V/us, step tail {params.settling_time * 1e9:.1f} ns, "
          f"integration {params.integration_time * 1e9:.1f} ns")
    print(f"# {label}: swap step {params.swap_steps[0] * 1e6:+.1f} uV at {params.swap_outputs[0]:+.3f} V and "
          f"{params.swap_steps[1] * 1e6:+.1f} uV at {params.swap_outputs[1]:+.3f} V, residue loop "
          f"{params.residue_unity_frequency / 1e6:.2f} MHz with {params.residue_resistance / 1e3:.2f} kOhm")
    print(f"# {label}: quantizer threshold {params.threshold_high * 1e3:.2f} mV, SAR comparator offset "
          f"{params.sar_offset * 1e3:+.3f} mV and noise {params.sar_noise * 1e6:.0f} uVrms (.noise of the preamp)")
    count = 2 * params.vref / 1024
    print(f"# {label}: ph2-end step {params.ph2_end_constant / count:+.4f} count constant, "
          f"{params.ph2_end_odd / count:+.4f} odd and {params.ph2_end_even / count:+.4f} even in d, a cycle; "
          f"DAC reference {params.dac_reference * 1e3:.3f} mV at the bottom plates")


def noise_bench(env, folder):
    params, context = blocks.noise_parameters(env, folder)
    terms = model.noise_terms(params)
    print("# An estimate: kT/C of Cs, Ci and the SAR array, and the OTA's and the SAR preamp's .noise "
          "densities, because ngspice devices are silent in transient")
    print(f"# {params.temperature:.0f} C, OTA input capacitance {params.sources['ota_input_capacitance'] * 1e15:.0f} fF, "
          f"feedback factor {params.sources['feedback_factor']:.3f}, OTA output noise "
          f"{params.sources['sampled_output_noise'] * 1e6:.0f} uVrms a sample with the chop's signs")
    for name, value in terms.items():
        print(f"# {name}: {value * 1e6:.2f} uVrms at the input")
    print(f"# block runs took {sum(context.seconds.values()):.0f} s of CPU")
    for name, value in terms.items():
        print(f"noise_{name}_uvrms = {value * 1e6:.3f}")
    print(f"noise_uvrms = {model.total_noise(params) * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise", action="store_true", help="input-referred noise of one conversion")
    parser.add_argument("--mim-card", type=float, metavar="PERCENT_UM",
                        help="DNL and seam with the kit's MIM mismatch card and with this one, in %% um")
    args = parser.parse_args()
    try:
        env = blocks.environment()
        folder = Path(env["dir"])
        if args.noise:
            noise_bench(env, folder)
            return

        # block runs
        started = time.process_time()
        if float(env["temp"]) == blocks.TRIM_CONDITION["temp"] and float(env["vdd"]) == blocks.TRIM_CONDITION["vdd"]:
            corner, details = blocks.parameters(env, folder, "corner")
            trimmed_at, trim_details = corner, details
            print("# the corner is the trim condition, so one set of block runs serves both")
        else:
            # both sets side by side, two ngspice processes
            with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
                at_trim = pool.submit(blocks.parameters, env, folder, "trim")
                corner, details = blocks.parameters(env, folder, "corner")
                trimmed_at, trim_details = at_trim.result()
        mismatch = blocks.mismatch(details["context"], env)
        seconds = sum(details["context"].seconds.values())
        if trim_details is not details:
            seconds += sum(trim_details["context"].seconds.values())
        print(f"# block runs took {seconds:.0f} s of CPU")
        sets = [details] if trim_details is details else [details, trim_details]
        step_seconds = " and ".join(f"{item['context'].seconds['ph2_end']:.0f}" for item in sets)
        print(f"# of which the ph2_end runs took {step_seconds} s")
    except blocks.BlockError as error:
        raise SystemExit(f"model: {error}") from None
    show(corner, "corner")
    if trim_details is not details:
        show(trimmed_at, "trim condition")
    print(f"# capacitor mismatch of one unit: {mismatch.integrator_unit * 100:.3f} % (5 fF), "
          f"{mismatch.sar_unit * 100:.3f} % (4 fF), seed {blocks.MISMATCH_SEED}")
    if args.mim_card is not None:
        mim_sensitivity(env, corner, trimmed_at, mismatch, details["units"], args.mim_card)
        return

    # speed
    vins = model.ramp(corner.vref)
    model.codes(corner, vins[:10])
    clock = time.perf_counter()
    words = model.codes(corner, vins, 0)
    rate = vins.size / (time.perf_counter() - clock)
    print(f"# {vins.size} conversions of the ramp at {rate:.0f} conversions a second, one thread")

    # nominal converter
    nominal, nominal_refused = trim_code(trimmed_at)
    place = trim.nominal_transition(corner.vref)
    if nominal_refused:
        print(f"# nominal: the trim procedure rejected the converter ({nominal_refused}); figures at code 0000")
    words = model.codes(corner, vins, nominal.code)
    found = model.linearity(vins, words)
    curves = {"nominal_levels": found["levels"], "nominal_inl": found["inl"], "nominal_dnl": found["dnl"]}
    print(f"# nominal: trim code {nominal.code} (far code {nominal.far_code} read {nominal.far_step:+.2f} counts, "
          f"{nominal.step:+.2f} at the code) at the transition at {place:+.5f} V; "
          f"INL {np.abs(found['inl']).max():.3f} LSB, DNL {found['dnl'].min():+.3f} to {found['dnl'].max():+.3f} LSB")

    # full scale, as convert converts it
    full_scale = model.run(corner, FULL_SCALE, nominal.code)
    without = model.codes(replace(corner, ph2_end_constant=0.0, ph2_end_odd=0.0, ph2_end_even=0.0), FULL_SCALE,
                          nominal.code)
    count = 2 * corner.vref / 1024
    for vin, word, coarse, other in zip(FULL_SCALE, full_scale.codes, full_scale.coarse, without):
        print(f"# nominal at {vin:+.1f} V: {word} against an ideal {vin * model.COUNTS_PER_VREF / corner.vref:.1f}, "
              f"{other} without the ph2-end step, whose odd part gives N = {coarse} times "
              f"{corner.ph2_end_odd / count:+.4f} = {coarse * corner.ph2_end_odd / count:+.2f} counts")

    # mismatch samples
    samples = mismatch_samples(corner, trimmed_at, mismatch, details["units"], vins)
    curves.update(samples["curves"])
    worst_inl, worst_dnl, codes = samples["inl"], samples["dnl"], samples["codes"]
    passing, untrimmed, trimmed, rejected = samples["passing"], samples["untrimmed"], samples["trimmed"], samples["rejected"]
    steps_before, steps_after = samples["before"], samples["after"]
    print(f"# {len(SAMPLES)} mismatch samples: trim codes {' '.join(str(code) for code in codes)}")
    print(f"# the ramp's dout14 steps back at most {samples['falling']} times in one sample")
    print(f"# seam steps over {len(model.transitions(corner, nominal.code))} transitions a sample, "
          f"largest {trimmed:.3f} LSB after trim and {untrimmed:.3f} LSB at code 0")

    # curves for the datasheet's plots, kept in the run folder only
    width = max(len(item) for item in steps_before + steps_after)
    padded = [np.pad(np.asarray(item, float), (0, width - len(item)), constant_values=np.nan) for item in steps_before + steps_after]
    np.savez_compressed(Path(env["dir"]) / "model_curves.npz", codes=np.array(codes),
                        before=np.array(padded[:len(SAMPLES)]), after=np.array(padded[len(SAMPLES):]), **curves)

    # sine
    sine = model.sine_record(corner, nominal.code, SINE_SEED, length=SINE_LENGTH, period=SINE_PERIOD)
    print(f"# sine: -1 dBFS at {sine['tone_hz']:.2f} Hz ({sine['cycles']} cycles in {SINE_LENGTH} conversions, "
          f"one every {SINE_PERIOD * 1e6:.0f} us), noise on, nominal converter")
    print(f"# model CPU {time.process_time() - started:.0f} s in all")

    print(f"conversions_per_s = {rate:.0f}")
    print(f"trim_code = {nominal.code}")
    print(f"code_pos = {full_scale.codes[0]}")
    print(f"code_neg = {full_scale.codes[1]}")
    print(f"trim_rejected = {rejected + int(nominal_refused is not None)}")
    print(f"inl_lsb = {worst_inl:.4f}")
    print(f"dnl_min_lsb = {worst_dnl:.4f}")
    print(f"seam_pass_count = {passing}")
    print(f"seam_trimmed_lsb = {trimmed:.4f}")
    print(f"seam_untrimmed_lsb = {untrimmed:.4f}")
    print(f"sndr_db = {sine['sndr_db']:.2f}")
    print(f"noise_model_uvrms = {model.total_noise(corner, nominal.code) * 1e6:.2f}")


if __name__ == "__main__":
    main()
