#!/usr/bin/env python3
"""Transistor conversions of the whole converter, run as a signoff command bench."""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sound_step import measure  # noqa: E402

LEVELS = ["ss_integrator", "ss_quantizer", "ss_sar", "ss_analog", "ss_digital", "sound_step"]
PERIOD = 500e-9
# A warm start begins with the CMFB at its balance and idles 3 cycles; a cold start begins with
# every node at 0 V and idles 16 cycles, which the datasheet asks after power-up.
WARM_START = 3 * PERIOD
COLD_START = 16 * PERIOD
CMFB = "xdut.xanalog.xint.xota"
CODE = [f"code{bit}" for bit in range(15, -1, -1)]


def environment():
    names = ["DIR", "HEADER", "NETLIST", "VDD", "VREF", "VCCD", "VINCM", "CORNER"]
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SystemExit("convert: not run by signoff, missing " + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def levels_text(folder):
    """The SPICE levels above the leaf cells, with the logic's compiled model linked into the run folder."""
    vvp = ROOT / "build/rtl/ss_control.vvp"
    if not vvp.is_file():
        raise SystemExit(f"convert: {vvp} is missing; run make first")
    link = folder / "ss_control.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(vvp)
    parts = []
    for name in LEVELS:
        text = (ROOT / "netlist" / f"{name}.spice").read_text()
        # ngspice lowers the case of sim_args, so the model is named by a link in the run folder.
        text = re.sub(r'sim_args\s*=\s*\[\s*"[^"]*ss_control\.vvp"', 'sim_args=["./ss_control.vvp"', text)
        parts.append(text.replace("$ROOT", str(ROOT)))
    return "\n".join(parts)


def deck(env, vin, start, balance=None):
    done_edge = start + 76 * PERIOD
    saves = " ".join(f"v({node})" for node in ["done"] + CODE)
    measures = "\n".join(f"meas tran {node} find v({node}) at={done_edge + 0.3 * PERIOD:.4g}" for node in CODE)
    initial = f".ic v({CMFB}.cmc)={balance:.6f}" if balance is not None else ""
    analysis = f"tran 1n {done_edge + 0.6 * PERIOD:.4g} 0 10n" + ("" if balance is not None else " uic")
    return f"""* sound-step conversion at {vin:+.4f} V
.include "{env['header']}"
.include "{env['netlist']}"
.include "levels.spice"

* supplies and reference through their source resistance
vvdda vdda_src 0 dc {{vdd}}
rvdda vdda_src vdda 0.5
vvccd vccd_src 0 dc {{vccd}}
rvccd vccd_src vccd 0.5
vvref vref_src 0 dc {{vref}}
rvref vref_src vrefp 20
rvrefn vrefn 0 1

* input, differential around the common mode
vvinp vinp_src 0 dc {{vincm + {vin / 2:.6f}}}
vvinn vinn_src 0 dc {{vincm - {vin / 2:.6f}}}
rvinp vinp_src vinp 200
rvinn vinn_src vinn 200

* clock, reset and start, 1 ns edges through 50 ohm
vclk clk_src 0 pulse(0 {{vccd}} 0 1n 1n {PERIOD / 2 - 1e-9:.4g} {PERIOD:.4g})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {PERIOD:.4g} 0 {PERIOD + 1e-9:.4g} {{vccd}})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 {start - 0.6 * PERIOD:.4g} 0 {start - 0.6 * PERIOD + 1e-9:.4g} {{vccd}}
+ {start + 0.4 * PERIOD:.4g} {{vccd}} {start + 0.4 * PERIOD + 1e-9:.4g} 0)
rstart start_src start 50

* trim at 0000, the middle of the range, until the trim procedure sets it
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xdut vdda 0 vccd 0 vinp vinn vrefp vrefn clk rst_n start trim3 trim2 trim1 trim0 done ovr
+ {' '.join(CODE)} sound_step

.save {saves} i(vvdda)
{initial}
.options klu
.control
{analysis}
meas tran tdone when v(done)={float(env["vccd"]) / 2:.4g} rise=1
meas tran ivdda avg i(vvdda) from={start:.4g} to={done_edge:.4g}
{measures}
.endc
.end
"""


def cmfb_balance(env, folder):
    """The CMFB control level at balance, from an operating point of the same circuit."""
    text = deck(env, 0.0, WARM_START).split(".save")[0] + f"""
.options klu
.control
op
print v({CMFB}.vbcm)
.endc
.end
"""
    (folder / "balance.sp").write_text(text)
    log = folder / "balance.log"
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", "balance.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=True)
    name = f"v({CMFB}.vbcm)".lower()
    for line in log.read_text(errors="replace").splitlines():
        if line.strip().lower().startswith(name):
            return float(line.split("=")[1])
    raise SystemExit(f"convert: no {name} in {log}")


def convert(env, folder, vins, tag, cold=False):
    """Run one conversion for each input side by side, one ngspice thread each; return codes and currents."""
    (folder / "levels.spice").write_text(levels_text(folder))
    start = COLD_START if cold else WARM_START
    balance = None if cold else cmfb_balance(env, folder)
    done_edge = start + 76 * PERIOD
    runs = []
    started = time.time()
    for index, vin in enumerate(vins):
        path = folder / f"{tag}{index}.sp"
        path.write_text(deck(env, vin, start, balance))
        log = open(folder / f"{tag}{index}.log", "w")
        runs.append((vin, path, log, subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    results = []
    for vin, path, log, process in runs:
        process.wait()
        log.close()
        text = (folder / f"{path.stem}.log").read_text(errors="replace")
        if process.returncode != 0:
            raise SystemExit(f"convert: ngspice failed on {path.name} (exit {process.returncode})")
        values = measure.read_values(text, ["tdone", "ivdda"] + CODE)
        if abs(values["tdone"] - done_edge) > 0.2 * PERIOD:
            raise SystemExit(f"convert: done rose at {values['tdone'] * 1e6:.3f} us, not {done_edge * 1e6:.3f} us")
        code = measure.code_from_levels([values[name] for name in CODE], float(env["vccd"]))
        results.append((vin, code, -values["ivdda"]))
        print(f"# {path.stem}: vin = {vin:+.4f} V, code = {code}, ivdda = {-values['ivdda'] * 1e6:.2f} uA")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {usage.ru_utime + usage.ru_stime:.0f} s for {len(vins)} conversions, wall {time.time() - started:.0f} s")
    print(f"cpu_per_conversion_s = {(usage.ru_utime + usage.ru_stime) / len(vins):.0f}")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--zero", action="store_true", help="one conversion at 0 V")
    parser.add_argument("--cold", action="store_true", help="start from every node at 0 V")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])
    vref = float(env["vref"])
    if args.zero:
        (vin, code, current), = convert(env, folder, [0.0], "zero", args.cold)
        print(f"offset_lsb = {measure.offset_of_zero(code, vref):.3f}")
        print(f"code = {code}")
        return
    results = convert(env, folder, [0.9, -0.9], "fs", args.cold)
    offset, gain_error = measure.offset_and_gain([(vin, code) for vin, code, _ in results], vref)
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"ivdda_ua = {max(current for _, _, current in results) * 1e6:.2f}")
    print(f"code_pos = {results[0][1]}")
    print(f"code_neg = {results[1][1]}")


if __name__ == "__main__":
    main()
