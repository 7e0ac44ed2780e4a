#!/usr/bin/env python3
"""Production trim on transistor conversions at the coarse transition beside 0 V, run as a signoff command bench."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import convert as bench  # noqa: E402
from sound_step import measure, trim  # noqa: E402


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}"


def check_bracket(results, code):
    """The bench sees the coarse counts a tester cannot, and holds the points to one transition between them."""
    half = len(results) // 2
    below = {item["coarse"] for item in results[:half]}
    above = {item["coarse"] for item in results[half:]}
    print(f"# trim code {code:+d}: coarse counts {sorted(below)} below and {sorted(above)} above the transition, "
          f"words {[item['code'] for item in results]}")
    if len(below) != 1 or len(above) != 1 or above.pop() - below.pop() != 1:
        raise SystemExit(f"trim: the points at trim code {code:+d} do not straddle exactly one coarse transition")


def main():
    env = bench.environment()
    folder = Path(env["dir"])
    vref = float(env["vref"])
    started = time.time()
    try:
        transition = trim.nominal_transition(vref)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}") from None
    print(f"# nominal transition from coarse count 0 to 1 at {transition * 1e3:.4f} mV")
    delays, chopper, draw, overhead = bench.prepare(env, folder)
    results = []

    def convert(inputs, code):
        nonlocal overhead
        seed = f"seed_{label(code)}"
        cpu, nodes = bench.idle_seed(env, folder, delays, code, seed)
        overhead += cpu
        print(f"# trim code {code:+d}: idle run seeded {nodes} nodes in {cpu:.0f} s of CPU")
        found = bench.batch(env, folder, inputs, f"trim_{label(code)}_", delays, chopper, draw, trim=code, seed=seed)
        check_bracket(found, code)
        results.extend(found)
        return [item["code"] for item in found]

    try:
        result = trim.find_code(convert, transition, vref=vref)
    except trim.TrimError as error:
        raise SystemExit(f"trim: {error}") from None

    lsb = vref / 2**14 / measure.LSB_V
    print("# seam step by trim code: " + ", ".join(f"{code:+d} {step:+.3f} counts" for code, step in sorted(result.steps.items())))
    if 0 not in result.steps:
        untrimmed = result.far_step - result.far_code * trim.SENSITIVITY
        print(f"# code 0 was not measured; the far step and the designed sensitivity put its seam near {untrimmed:+.2f} counts")
    print(f"trim_code = {result.code}")
    print(f"far_code = {result.far_code}")
    print(f"far_step_counts = {result.far_step:.3f}")
    print(f"step_counts = {result.step:.3f}")
    print(f"seam_lsb = {abs(result.step) * lsb:.3f}")
    print(f"conversions = {result.conversions}")
    bench.summary(results, overhead, started)


if __name__ == "__main__":
    main()
