#!/usr/bin/env python3
"""RTL bench of ss_control: model vectors and the reset test, both in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sound_step import digital  # noqa: E402

RTL = ROOT / "rtl" / "ss_control.sv"
CONTROL_BENCH = ROOT / "rtl" / "tb_control.sv"
RESET_BENCH = ROOT / "rtl" / "tb_reset.sv"
CONVERSIONS = 1200
SEED = 20240
MINUTES = 10


class BenchError(RuntimeError):
    pass


def vector_line(conversion):
    hi = sum(int(bit) << index for index, bit in enumerate(conversion.hi))
    lo = sum(int(bit) << index for index, bit in enumerate(conversion.lo))
    bits = digital.fine_code(conversion.bits)
    return (f"{hi:016x} {lo:016x} {bits:03x} {conversion.code & 0xFFFF:04x} "
            f"{conversion.dout14 & 0x3FFF:04x} {int(conversion.ovr)}")


def write_vectors(path, count=CONVERSIONS, seed=SEED):
    conversions = digital.bench_conversions(count, seed)
    path.write_text("".join(vector_line(conversion) + "\n" for conversion in conversions))
    return len(conversions)


def _run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]} did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}")
    return done.stdout


def figures(text, names):
    """The integer figures `name = N`, each printed exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(values)}")
        found[name] = int(values[0])
    return found


def compile_bench(bench, rtl, work):
    image = work / (bench.stem + ".vvp")
    _run(["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl)], work / (bench.stem + ".compile.log"))
    return image


def run(work, count=CONVERSIONS, seed=SEED, rtl=RTL):
    work.mkdir(parents=True, exist_ok=True)
    vectors = work / "vectors.txt"
    written = write_vectors(vectors, count, seed)

    image = compile_bench(CONTROL_BENCH, rtl, work)
    command = ["vvp", "-n", str(image), f"+vectors={vectors}", f"+seed={seed}", f"+chop_from={digital.CHOP_REQUEST_CYCLE}"]
    text = _run(command, work / "tb_control.log")
    control = figures(text, ("checked", "failures"))
    if control["checked"] != written:
        raise BenchError(f"the bench checked {control['checked']} of {written} conversions")

    image = compile_bench(RESET_BENCH, rtl, work)
    text = _run(["vvp", "-n", str(image)], work / "tb_reset.log")
    reset = figures(text, ("reset_checks", "reset_unknowns", "reset_wrong"))
    if reset["reset_checks"] == 0:
        raise BenchError("the reset test made no check")

    # a wrong idle value after reset counts as a failed output, like a wrong code
    return {
        "checked": control["checked"],
        "failures": control["failures"] + reset["reset_wrong"],
        "reset_unknowns": reset["reset_unknowns"],
    }


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        result = run(work)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name in ("checked", "failures", "reset_unknowns"):
        print(f"{name} = {result[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
