#!/usr/bin/env python3
"""Transistor conversions of the whole converter, run as a signoff command bench."""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sound_step import blocks, decisions, measure, model, slots, thresholds  # noqa: E402

LEVELS = ["ss_integrator", "ss_quantizer", "ss_sar", "ss_analog", "ss_digital", "sound_step"]
PERIOD = 500e-9
CYCLES = 76
# Conversions start 3 cycles into a run that is seeded from the idle state. A cold start begins
# with every node at 0 V and idles 16 cycles, which the datasheet asks after power-up. The idle run
# starts from the CMFB's balance, and 8 cycles of it gave the same codes and start figures as 24 at
# tt and slow_cold for a third of its CPU.
WARM_START = 3 * PERIOD
COLD_START = 16 * PERIOD
IDLE = 8 * PERIOD
WINDOW_CYCLES = 8
QUANTIZER_CYCLES = range(1, 64)
SAR_CYCLES = range(66, 76)
CMFB = "xdut.xanalog.xint.xota"
OUTP, OUTN = "xdut.xanalog.outp", "xdut.xanalog.outn"
STROBE = "xdut.xanalog.stb"
CODE = [f"code{bit}" for bit in range(15, -1, -1)]
DAC = ["xdut.dac_up", "xdut.dac_dn", "xdut.dac_zr"]
REGISTER = [f"xdut.sar_up{bit}" for bit in range(8, -1, -1)]

# Step control. XSPICE devices lower trtol to 1 for the whole circuit unless xtrtol restores it.
# Every judged strobe gets breakpoints a fraction of a nanosecond apart, so that no step crosses a
# regeneration. They span the strobe's own timing error in the run (the strobe comes from RC
# delays, which a fast run placed up to 2.3 ns early, and a mismatch sample's own delay moved one
# 1.1 ns late against the timing run) and 2.5 ns of regeneration after it. The rising clock edges
# where the logic takes a judged decision get breakpoints too, from before the clock source moves
# until the logic's outputs have switched (0.8 ns after the bridge sees the edge).
# chgtol stays at its default. A larger charge floor saves time points but loosens the charge on the
# switched-capacitor nodes: at 3e-14 C the common mode drifted up to 0.8 mV over the last idle cycle
# (0.1 mV at the default), and at 1e-13 C both codes at +-0.9 of full scale moved by 5 to 6 counts.
# Trapezoidal integration leaves the current of a capacitor ringing from step to step, and the voltage
# error of that ringing grows with the step. After a comparator had latched, one 14.5 ns step in a
# quiet part of the cycle flipped its held outputs that way, so the fast runs damp the rule a little
# (xmu 0.45, where 0.5 is the pure trapezoidal rule). That alone did not stop it, so the step ceiling
# is 10 ns, where the deck that had flipped two decisions at 20 ns decided every one right.
FAST = {"name": "fast", "xtrtol": 7, "reltol": 1e-3, "chgtol": 1e-14, "xmu": 0.45, "max_step": 10e-9, "spacing": 0.5e-9,
        "edge_spacing": 0.5e-9}
# At fast_hot a relative tolerance of 1e-3 let charge wander on the integrator and on the SAR's
# floating top plates: whole conversions at +-0.9 of full scale read 12296 and -12312 where the
# tight runs read 12303 and -12300, the SAR part alone 19 counts off at -0.9. At 1e-4 they read
# the tight codes exactly, for 2.8 times the CPU.
FAST_BY_CORNER = {"fast_hot": dict(FAST, name="fast_fine", reltol=1e-4)}
TIGHT = {"name": "tight", "xtrtol": 1, "reltol": 1e-4, "chgtol": 1e-14, "xmu": 0.5, "max_step": 10e-9, "spacing": 0.2e-9,
         "edge_spacing": 0.2e-9}
FINER = dict(TIGHT, name="finer", max_step=2e-9)
REGENERATION = 2.5e-9
# The chopper swaps during the strobe of cycle 32, timed by an RC delay in ss_chop, and no source
# edge forces a small step there. A 12 ns step across the swap once left a held StrongARM decision
# at its metastable point, so the swap gets forced steps of its own, over a wider span than the
# strobes because its delay is ten times longer. The span starts at the rising edge of cycle 32,
# where the logic raises the request: while the RC node of ss_chop crawls through its inverter's
# threshold, steps of a nanosecond or more flipped the retiming flip-flop with its clock at rest
# and swapped the amplifier up to 280 ns early (ss_chop alone, several step controls).
CHOP_REQUEST = -PERIOD / 2
CHOP_CYCLE = 32
CHOP = "xdut.xanalog.ota_chop"
# The retimed chop line is read in every cycle up to the last SAR cycle, after which the request falls.
CHOP_CHECKED = range(1, decisions.CHOP_LAST_CYCLE + 1)
# In the residue and SAR cycles the integrator is quiet, and steps of several nanoseconds across an
# edge of ss_chop's delayed strobe flipped its flip-flop in cycles 65 and 67 of two trim conversions.
# Those cycles get forced steps across both edges, and one cycle's edges are checked against them.
RETIME = "xdut.xanalog.xchop.dstb"
RETIMED_CYCLES = range(64, decisions.CHOP_LAST_CYCLE + 1)
RETIME_CHECKED = 70
CHOP_INPUT = "xdut.xanalog.ota_chx"
# The integrator holds its last output through the sampling phase of cycle 64, before the residue cycle.
HELD_CYCLE = 64
EDGE_SPAN = (-0.5e-9, 1.5e-9)
THRESHOLD_DECK = ROOT / "benches/strongarm_threshold.sp"


def fast_settings(env):
    """The fast step control of the corner."""
    return FAST_BY_CORNER.get(env["corner"], FAST)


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


def run(folder, name, text):
    """Write one deck, which finish then simulates."""
    (folder / f"{name}.sp").write_text(text)
    return name


def simulate(folder, name):
    """ngspice on one deck, one thread, once a simulator slot is free; its log and CPU seconds."""
    try:
        with slots.slot():
            with open(folder / f"{name}.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
                _, status, usage = os.wait4(process.pid, 0)
    except slots.SlotError as error:
        raise SystemExit(f"convert: {error}") from None
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SystemExit(f"convert: ngspice failed on {name}.sp (exit {code})")
    return (folder / f"{name}.log").read_text(errors="replace"), usage.ru_utime + usage.ru_stime


def finish(folder, names):
    """Simulate the decks side by side; return each log's text and CPU seconds, failing on any ngspice error."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(names)) as pool:
        pending = {name: pool.submit(simulate, folder, name) for name in names}
        return {name: future.result() for name, future in pending.items()}


def header(env):
    return f""".include "{env['header']}"
.include "{env['netlist']}"
"""


def strobe_timing(env, folder):
    """Delay from the clock's falling edge to the strobes, from ss_phase_gen driving the comparators at this corner."""
    vdd = float(env["vdd"])
    text = f"""* strobe timing at the corner
{header(env)}
vvdda vdda 0 dc {{vdd}}
vclk clk_src 0 pulse(0 {{vccd}} 0 1n 1n {PERIOD / 2 - 1e-9:.4g} {PERIOD:.4g})
rclk clk_src clk 50
xphase vdda 0 clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen
vcm cm 0 dc 0.8
vref ref 0 dc 0.62
vrefp refp 0 dc 0.98
xhi vdda 0 cm cm refp ref stb hi hi_b ss_strongarm
xlo vdda 0 cm cm refp ref stb lo lo_b ss_strongarm
ib vdda ibias dc 2u
xsar vdda 0 ibias vdda cm cm stb q q_b ss_sar_comp
vreq req 0 pwl(0 0 {PERIOD + 0.8e-9:.4g} 0 {PERIOD + 0.85e-9:.4g} {{vdd}})
xchop vdda 0 req stb chop chop_b chd chx ss_chop
.control
set num_threads=1
save v(clk) v(stb) v(xsar.stbi) v(chop) v(chx) v(xchop.dstb)
tran 0.02n {3 * PERIOD:.4g} 0 0.1n
meas tran tstb when v(stb)={vdd / 2:.4g} rise=2
meas tran tstbi when v(xsar.stbi)={vdd / 2:.4g} rise=2
meas tran tchop when v(chop)={vdd / 2:.4g} rise=1
meas tran tchx when v(chx)={vdd / 2:.4g} rise=1
meas tran tdrise when v(xchop.dstb)={vdd / 2:.4g} rise=1 td={PERIOD + PERIOD / 2:.4g}
meas tran tdfall when v(xchop.dstb)={vdd / 2:.4g} fall=1 td={2 * PERIOD:.4g}
.endc
.end
"""
    results = finish(folder, [run(folder, "strobe", text)])
    values = measure.read_values(results["strobe"][0], ["tstb", "tstbi", "tchop", "tchx", "tdrise", "tdfall"])
    fall = PERIOD + PERIOD / 2
    delays = (values["tstb"] - fall, values["tstbi"] - fall)
    if not all(5e-9 < delay < 0.2 * PERIOD for delay in delays):
        raise SystemExit(f"convert: strobe delays of {delays[0] * 1e9:.2f} and {delays[1] * 1e9:.2f} ns are not plausible")
    swap = (values["tchop"] - fall, values["tchx"] - fall)
    if not all(delays[0] < delay < PERIOD / 2 for delay in swap):
        raise SystemExit(f"convert: chopper swap at {swap[0] * 1e9:.2f} and {swap[1] * 1e9:.2f} ns is not inside the strobe")
    retime = (values["tdrise"] - fall, values["tdfall"] - 2 * PERIOD)
    if not (delays[0] < retime[0] < PERIOD / 2 and 0 < retime[1] < PERIOD / 2):
        raise SystemExit(f"convert: ss_chop's delayed strobe rose {retime[0] * 1e9:.2f} ns after a falling edge and fell "
                         f"{retime[1] * 1e9:.2f} ns after a rising edge")
    return delays, swap, retime


def retime_span(delay):
    """Earliest and latest edge of ss_chop's delayed strobe that its breakpoints cover, after the clock edge."""
    return delay - max(4e-9, 0.1 * delay), delay + max(4e-9, 0.1 * delay)


def retime_windows(start, retime):
    """Forced steps across both edges of ss_chop's delayed strobe in the quiet cycles from 64 on."""
    rise, fall = (retime_span(delay) for delay in retime)
    windows = []
    for cycle in RETIMED_CYCLES:
        edge = start + cycle * PERIOD
        windows += [(edge + fall[0], edge + fall[1]), (edge + PERIOD / 2 + rise[0], edge + PERIOD / 2 + rise[1])]
    return windows


def swap_span(swap):
    """Earliest and latest chopper edge that the swap's breakpoints cover, after the clock's falling edge."""
    first, last = min(swap), max(swap)
    return first - max(5e-9, 0.2 * first), last + max(5e-9, 0.2 * last)


def chop_window(swap):
    """Forced steps from the chop request at the rising edge of cycle 32 to past the swap, after its falling edge."""
    return CHOP_REQUEST - EDGE_SPAN[1], swap_span(swap)[1]


def strobe_span(delays):
    """Earliest and latest strobe that the breakpoints cover, after the clock's falling edge."""
    first, last = delays
    return first - max(3e-9, 0.15 * first), last + max(3e-9, 0.15 * last)


def breakpoints(settings, delays, falls, rises, swap=None, windows=()):
    """A PWL source whose corners sit across each strobe after the given falling clock edges, across
    the given rising edges, across the chopper swap and over the given windows; it drives a resistor
    that touches no circuit node."""
    early, late = strobe_span(delays)
    count = int((late + REGENERATION - early) / settings["spacing"]) + 1
    strobe = [early + settings["spacing"] * step for step in range(count + 1)]
    first, last = EDGE_SPAN
    edge = [first + settings["edge_spacing"] * step for step in range(int(round((last - first) / settings["edge_spacing"])) + 1)]
    times = [moment + offset for moment in falls for offset in strobe] + [moment + offset for moment in rises for offset in edge]
    if swap is not None:
        moment, (early, late) = swap
        count = int((late - early) / settings["spacing"]) + 1
        times += [moment + early + settings["spacing"] * step for step in range(count + 1)]
    for early, late in windows:
        count = int((late - early) / settings["spacing"]) + 1
        times += [early + settings["spacing"] * step for step in range(count + 1)]
    times = sorted(set(round(moment, 14) for moment in times))
    pairs = [f"{moment:.7e} {index % 2}" for index, moment in enumerate(times)]
    lines = [" ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8)]
    return "vstep step_src 0 pwl(0 0\n+ " + "\n+ ".join(lines) + ")\nrstep step_src 0 1k"


def falling_edges(start, cycles):
    """Clock falling edges of the cycles whose decisions are judged."""
    return [start + cycle * PERIOD + PERIOD / 2 for cycle in list(cycles["quantizer"]) + list(cycles["sar"])]


def rising_edges(start, cycles):
    """Clock rising edges at which the logic takes a judged decision."""
    return [start + (cycle + 1) * PERIOD for cycle in list(cycles["quantizer"]) + list(cycles["sar"])]


def trim_lines(code):
    """trim3..trim0 as the two's complement of the code, each tied through 1 kOhm to vccd or 0."""
    if not -8 <= code <= 7:
        raise SystemExit(f"convert: trim code {code} lies outside -8..7")
    bits = code & 0xF
    return "\n".join(f"rtrim{bit} trim{bit} {'vccd' if bits >> bit & 1 else '0'} 1k" for bit in range(3, -1, -1))


def circuit(env, vin, start, settings, delays, stop, hold_reset=False, falls=(), rises=(), swap=None, windows=(), trim=0):
    """The converter with its bench: supplies, input, clock, reset, start and trim through real sources."""
    reset = "0" if hold_reset else f"pwl(0 0 {PERIOD:.4g} 0 {PERIOD + 1e-9:.4g} {{vccd}})"
    if hold_reset:
        start_pulse = "0"
    else:
        start_pulse = (f"pwl(0 0 {start - 0.6 * PERIOD:.4g} 0 {start - 0.6 * PERIOD + 1e-9:.4g} {{vccd}}\n"
                       f"+ {start + 0.4 * PERIOD:.4g} {{vccd}} {start + 0.4 * PERIOD + 1e-9:.4g} 0)")
    return f"""* sound-step conversion at {vin:+.4f} V
{header(env)}.include "levels.spice"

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
vrst rst_src 0 {reset}
rrst rst_src rst_n 50
vstart start_src 0 {start_pulse}
rstart start_src start 50

* trim code {trim:+d}
{trim_lines(trim)}

xdut vdda 0 vccd 0 vinp vinn vrefp vrefn clk rst_n start trim3 trim2 trim1 trim0 done ovr
+ {' '.join(CODE)} dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 sound_step

{"* forced time points across every judged strobe, the clock edges that take it and the chopper swap" if falls else ""}
{breakpoints(settings, delays, falls, rises, swap, windows) if falls else ""}
.options klu
"""


def step_control(settings, stop, extra="", step=1e-9):
    return f"""set num_threads=1
set xtrtol={settings['xtrtol']}
option reltol={settings['reltol']:g} chgtol={settings['chgtol']:g} xmu={settings['xmu']:g}
tran {step:.6g} {stop:.6g} 0 {settings['max_step']:.3g} {extra}"""


def cmfb_balance(env, folder, delays, trim=0, name="balance"):
    """The CMFB control level at balance, from an operating point of the same circuit, to start the idle run near it."""
    text = circuit(env, 0.0, WARM_START, FAST, delays, IDLE, hold_reset=True, trim=trim) + f"""
.control
set num_threads=1
op
print v({CMFB}.vbcm)
.endc
.end
"""
    log = finish(folder, [run(folder, name, text)])[name][0]
    node = f"v({CMFB}.vbcm)".lower()
    for line in log.splitlines():
        if line.strip().lower().startswith(node):
            return float(line.split("=")[1])
    raise SystemExit(f"convert: no {node} in {name}.log")


def idle_seed(env, folder, delays, trim=0, name="seed"):
    """Idle the converter in reset and return every node voltage at the end, which seeds the conversions."""
    balance = cmfb_balance(env, folder, delays, trim, name.replace("seed", "balance"))
    # No decision of the idle run is read, so it runs without forced time points.
    text = circuit(env, 0.0, WARM_START, FAST, delays, IDLE, hold_reset=True, trim=trim) + f"""
.ic v({CMFB}.cmc)={balance:.6f}
.options interp
.control
{step_control(fast_settings(env), IDLE + PERIOD, step=IDLE / 4)}
set filetype=ascii
write {name}.raw
.endc
.end
"""
    results = finish(folder, [run(folder, name, text)])
    voltages = measure.raw_point((folder / f"{name}.raw").read_text(), IDLE, tolerance=1e-12)
    inner = {node: value for node, value in voltages.items() if node.startswith("xdut.")}
    if f"{CMFB}.cmc" not in inner or OUTP not in inner:
        raise SystemExit("convert: the idle run did not return the amplifier's nodes")
    lines = [f".ic v({node})={value:.9g}" for node, value in sorted(inner.items())]
    (folder / f"{name}.ic").write_text("\n".join(lines) + "\n")
    return results[name][1], len(lines)


def strobe_measures(start, cycles, delays, vdd):
    """Per strobe: its time, the comparator inputs at it and the decision latched before the next clock edge."""
    lines = []
    for cycle in cycles["quantizer"]:
        strobe = start + cycle * PERIOD + PERIOD / 2 + delays[0]
        latched = start + (cycle + 1) * PERIOD - 1e-9
        lines += [
            f"meas tran ts{cycle} when v({STROBE})={vdd / 2:.4g} rise=1 td={strobe - 5e-9:.6e}",
            f"meas tran qp{cycle} find v({OUTP}) at={strobe:.6e}",
            f"meas tran qn{cycle} find v({OUTN}) at={strobe:.6e}",
            f"meas tran qtp{cycle} find v(xdut.xanalog.vthp) at={strobe:.6e}",
            f"meas tran qtn{cycle} find v(xdut.xanalog.vthn) at={strobe:.6e}",
            f"meas tran qc{cycle} find v(xdut.xanalog.vcm) at={strobe:.6e}",
            f"meas tran qh{cycle} find v(xdut.hi) at={latched:.6e}",
            f"meas tran ql{cycle} find v(xdut.lo) at={latched:.6e}",
        ]
    for cycle in cycles["sar"]:
        strobe = start + cycle * PERIOD + PERIOD / 2 + delays[1]
        latched = start + (cycle + 1) * PERIOD - 1e-9
        lines += [
            f"meas tran ts{cycle} when v({STROBE})={vdd / 2:.4g} rise=1 td={strobe - 5e-9:.6e}",
            f"meas tran sn{cycle} find v(xdut.xanalog.xsar.tpn) at={strobe:.6e}",
            f"meas tran sp{cycle} find v(xdut.xanalog.xsar.tpp) at={strobe:.6e}",
            f"meas tran sq{cycle} find v(xdut.sar_q) at={latched:.6e}",
        ]
    return lines


def registered_measures(start, cycles):
    """The logic's outputs a quarter cycle after the edges that register the judged decisions: the DAC
    selection in the cycle after each quantizer strobe, and sar_up once its last bit is in."""
    lines = []
    for cycle in cycles["registered"]:
        moment = start + (cycle + 1.25) * PERIOD
        lines += [f"meas tran {name} find v({node}) at={moment:.6e}"
                  for name, node in zip(decisions.step_names(cycle), DAC)]
    if cycles["sar"]:
        moment = start + (cycles["sar"][-1] + 0.25) * PERIOD
        lines += [f"meas tran {name} find v({node}) at={moment:.6e}"
                  for name, node in zip(decisions.register_names(), REGISTER)]
    return lines


def conversion(env, vin, start, settings, delays, cycles, seeded, stop=None, swap=None, retime=None, trim=0, seed="seed"):
    """A conversion deck that measures the code, the supply current, the start state and every strobe."""
    vdd = float(env["vdd"])
    done_edge = start + CYCLES * PERIOD
    whole = stop is None
    stop = stop if stop is not None else done_edge + 0.6 * PERIOD
    saves = [OUTP, OUTN, "xdut.xanalog.vcm", "xdut.xanalog.vthp", "xdut.xanalog.vthn", STROBE,
             "xdut.hi", "xdut.lo", "xdut.sar_q", "xdut.xanalog.xsar.tpp", "xdut.xanalog.xsar.tpn"] + DAC
    if cycles["sar"]:
        saves += REGISTER
    if whole:
        saves += ["done"] + CODE
    before = start - 5e-9
    measures = [
        f"meas tran startp find v({OUTP}) at={before:.6e}",
        f"meas tran startn find v({OUTN}) at={before:.6e}",
        f"meas tran startcm find v(xdut.xanalog.vcm) at={before:.6e}",
        f"meas tran earlyp find v({OUTP}) at={before - PERIOD:.6e}",
        f"meas tran earlyn find v({OUTN}) at={before - PERIOD:.6e}",
    ]
    measures += strobe_measures(start, cycles, delays, vdd) + registered_measures(start, cycles)
    measures += chop_measures(start, cycles)
    if cycles["chop"]:
        saves += [CHOP]
    swap_points = None
    if swap is not None:
        moment = start + CHOP_CYCLE * PERIOD + PERIOD / 2
        swap_points = (moment, chop_window(swap))
        saves += [CHOP_INPUT] + ([] if cycles["chop"] else [CHOP])
        measures += [f"meas tran tchop when v({CHOP})={vdd / 2:.4g} rise=1 td={moment:.6e}",
                     f"meas tran tchx when v({CHOP_INPUT})={vdd / 2:.4g} rise=1 td={moment:.6e}"]
    windows = []
    if retime is not None:
        windows = retime_windows(start, retime)
        edge = start + RETIME_CHECKED * PERIOD
        saves += [RETIME]
        measures += [f"meas tran tdfall when v({RETIME})={vdd / 2:.4g} fall=1 td={edge:.6e}",
                     f"meas tran tdrise when v({RETIME})={vdd / 2:.4g} rise=1 td={edge + PERIOD / 2:.6e}"]
    if whole:
        measures += [f"meas tran tdone when v(done)={float(env['vccd']) / 2:.4g} rise=1",
                     f"meas tran ivdda avg i(vvdda) from={start:.4g} to={done_edge:.4g}"]
        measures += [f"meas tran {node} find v({node}) at={done_edge + 0.3 * PERIOD:.4g}" for node in CODE]
        held = start + (HELD_CYCLE + 1) * PERIOD - 2e-9
        measures += [f"meas tran heldp find v({OUTP}) at={held:.6e}",
                     f"meas tran heldn find v({OUTN}) at={held:.6e}"]
    else:
        measures += [f"meas tran endp find v({OUTP}) at={stop - 1e-9:.6e}",
                     f"meas tran endn find v({OUTN}) at={stop - 1e-9:.6e}"]
    initial = f'.include "{seed}.ic"' if seeded else ""
    return circuit(env, vin, start, settings, delays, stop, falls=falling_edges(start, cycles),
                   rises=rising_edges(start, cycles), swap=swap_points, windows=windows, trim=trim) + f"""
.save {' '.join(f'v({node})' for node in saves)} i(vvdda)
{initial}
.control
{step_control(settings, stop, "" if seeded else "uic")}
{chr(10).join(measures)}
rusage all
.endc
.end
"""


def check_strobes(values, start, cycles, delays):
    """Every strobe must rise inside the span of breakpoints, or a step may have crossed its regeneration."""
    early, late = strobe_span(delays)
    for cycle in list(cycles["quantizer"]) + list(cycles["sar"]):
        offset = values[f"ts{cycle}"] - (start + cycle * PERIOD + PERIOD / 2)
        if not early <= offset <= late:
            raise SystemExit(f"convert: the strobe of cycle {cycle} rose {offset * 1e9:.3f} ns after the clock's falling edge, "
                             f"outside the breakpoints at {early * 1e9:.3f} to {late * 1e9:.3f} ns")


def check_retime(values, start, retime):
    """Both edges of ss_chop's delayed strobe in the checked cycle must fall inside their breakpoints."""
    edge = start + RETIME_CHECKED * PERIOD
    for name, moment, delay in (("tdrise", edge + PERIOD / 2, retime[0]), ("tdfall", edge, retime[1])):
        early, late = retime_span(delay)
        offset = values[name] - moment
        if not early <= offset <= late:
            raise SystemExit(f"convert: ss_chop's delayed strobe ({name}) moved {offset * 1e9:.3f} ns after its clock edge "
                             f"in cycle {RETIME_CHECKED}, outside the breakpoints at {early * 1e9:.3f} to {late * 1e9:.3f} ns")


def check_swap(values, start, swap):
    """Both chopper edges must fall inside the swap's breakpoints."""
    early, late = swap_span(swap)
    moment = start + CHOP_CYCLE * PERIOD + PERIOD / 2
    for name in ("tchop", "tchx"):
        offset = values[name] - moment
        if not early <= offset <= late:
            raise SystemExit(f"convert: the chopper edge {name} came {offset * 1e9:.3f} ns after the clock's falling edge, "
                             f"outside the breakpoints at {early * 1e9:.3f} to {late * 1e9:.3f} ns")
    return values["tchop"] - moment, values["tchx"] - moment


def strobe_names(cycles):
    names = []
    for cycle in cycles["quantizer"]:
        names += [f"ts{cycle}"] + decisions.quantizer_names(cycle)
    for cycle in cycles["sar"]:
        names += [f"ts{cycle}"] + decisions.sar_names(cycle)
    for cycle in cycles["registered"]:
        names += decisions.step_names(cycle)
    if cycles["sar"]:
        names += decisions.register_names()
    for cycle in cycles["chop"]:
        names += decisions.chop_names(cycle)
    return names


def chop_measures(start, cycles):
    """The retimed chop line 150 ns into each cycle, after the delayed strobe has fallen, and 2 ns before its end."""
    lines = []
    for cycle in cycles["chop"]:
        middle, end = decisions.chop_names(cycle)
        lines += [f"meas tran {middle} find v({CHOP}) at={start + cycle * PERIOD + 150e-9:.6e}",
                  f"meas tran {end} find v({CHOP}) at={start + (cycle + 1) * PERIOD - 2e-9:.6e}"]
    return lines


def judge(values, cycles, high, levels):
    """Wrong decisions of one run as the comparators latched them, with the closest call of each comparator."""
    quantizer = decisions.quantizer_decisions(values, cycles["quantizer"], levels)
    sar = decisions.sar_decisions(values, cycles["sar"]) if cycles["sar"] else []
    found = decisions.wrong(quantizer, high, decisions.QUANTIZER_OVERDRIVE_V)
    if sar:
        found += decisions.wrong(sar, high, decisions.SAR_OVERDRIVE_V)
    return found, quantizer, sar


def judge_registered(values, cycles, high, levels, code=None):
    """Wrong decisions of one run as the logic registered them. With a code, the SAR register and the
    last bit, which only the code carries, are judged too, and the code must be one the bits can make."""
    steps = decisions.registered_steps(values, cycles["registered"], high, levels)
    found = [f"{step.name} registered {step.step:+d} on hi {step.hi_drive * 1e3:+.1f} mV, lo {step.lo_drive * 1e3:+.1f} mV"
             for step in decisions.wrong_steps(steps, decisions.QUANTIZER_OVERDRIVE_V)]
    count = len(steps)
    if code is not None:
        register = decisions.register_decisions(values, cycles["sar"][:-1], high)
        last = cycles["sar"][-1]
        try:
            bit = decisions.last_bit(code, steps, register, high)
        except measure.MeasurementError as error:
            raise SystemExit(f"convert: {error}") from None
        (compared,) = decisions.sar_decisions(values, [last])
        register.append(decisions.Decision(f"reg{last}", compared.drive, bit * high))
        found += [f"{item.name} registered {int(item.level > high / 2)} on {item.drive * 1e3:+.1f} mV"
                  for item in decisions.wrong(register, high, decisions.SAR_OVERDRIVE_V)]
        count += len(register)
    return found, count, steps


def differing(values, cycles, steps, high):
    """Registered steps and bits that differ from the levels latched 1 ns before the edge that took them."""
    names = []
    for step in steps:
        cycle = int(step.name.removeprefix("step"))
        hi, lo = (values[name] > high / 2 for name in decisions.quantizer_names(cycle)[-2:])
        if step.step != int(hi and not lo) - int(lo and not hi):
            names.append(step.name)
    if cycles["sar"]:
        for cycle, name in zip(cycles["sar"], decisions.register_names()):
            if (values[name] > high / 2) != (values[f"sq{cycle}"] > high / 2):
                names.append(f"reg{cycle}")
    return names


def run_statistics(text):
    """Time points, rejections and iterations from ngspice's rusage."""
    names = {"accepted": "Accepted timepoints", "rejected": "Rejected timepoints",
             "iterations": "Transient iterations", "analysis": "Transient analysis time",
             "load": "Transient load time"}
    found = {}
    for key, label in names.items():
        match = re.search(rf"^{label} = (\S+)", text, flags=re.M)
        if not match:
            raise measure.MeasurementError(f"no '{label}' in the rusage report")
        found[key] = float(match[1])
    return found


def start_figures(values):
    p, n, vcm = values["startp"], values["startn"], values["startcm"]
    early = (values["earlyp"] + values["earlyn"]) / 2
    return {"cm": ((p + n) / 2 - vcm) * 1e3, "diff": (p - n) * 1e3, "drift": ((p + n) / 2 - early) * 1e3}


def quantizer_draw(env, folder, delays):
    """delvto of every StrongARM device in the converter's deck, the run's mismatch draw of the quantizer.

    The kit draws mismatch per device in netlist order, so a testbench of the StrongARMs alone gets
    another draw. The converter's deck is therefore loaded once, without an analysis, to print every
    StrongARM device's delvto, and the threshold testbench runs with those values altered in. The
    draw deck quits from its control section, because ngspice in batch mode fails a deck that runs
    no analysis.
    """
    try:
        devices = thresholds.strongarm_devices(Path(env["netlist"]).read_text())
    except (OSError, measure.MeasurementError) as error:
        raise SystemExit(f"convert: StrongARM devices: {error}") from None
    prints = "\n".join(thresholds.draw_prints(devices))
    text = circuit(env, 0.0, WARM_START, FAST, delays, IDLE, hold_reset=True) + f"""
.control
set num_threads=1
{prints}
quit 0
.endc
.end
"""
    log, cpu = finish(folder, [run(folder, "draw", text)])["draw"]
    try:
        return thresholds.read_draw(log, devices), cpu
    except measure.MeasurementError as error:
        raise SystemExit(f"convert: mismatch draw of the quantizer: {error}") from None


def quantizer_thresholds(env, folder, draw, shifts, name="thresholds"):
    """Each quantizer comparator's threshold against the common mode at the given shifts, with the run's draw."""
    try:
        template = THRESHOLD_DECK.read_text().split("\n", 1)[1]
        deck = "* quantizer thresholds with the converter's mismatch draw\n" + header(env) + \
            thresholds.threshold_deck(template, draw, shifts)
    except (OSError, measure.MeasurementError) as error:
        raise SystemExit(f"convert: threshold testbench: {error}") from None
    log, cpu = finish(folder, [run(folder, name, deck)])[name]
    try:
        levels = thresholds.read_thresholds(log)
    except measure.MeasurementError as error:
        raise SystemExit(f"convert: quantizer thresholds: {error}") from None
    print(f"# quantizer thresholds with this run's draw, taps {levels.taps * 1e3:.1f} mV apart, in {cpu:.0f} s of CPU:")
    for shift, hi, lo in zip(levels.shifts, levels.hi, levels.lo):
        print(f"#   common mode {shift * 1e3:+.0f} mV off vcm: hi {hi * 1e3:.1f} mV, lo {lo * 1e3:.1f} mV")
    return levels, cpu


def strobe_thresholds(env, folder, draw, values, cycles, name):
    """The thresholds at the grid points that bracket the common mode of every judged strobe of the runs."""
    try:
        observed = [shift for item in values for shift in decisions.strobe_shifts(item, cycles["quantizer"])]
        shifts = thresholds.shifts_for(observed)
    except measure.MeasurementError as error:
        raise SystemExit(f"convert: common mode at the strobes: {error}") from None
    return quantizer_thresholds(env, folder, draw, shifts, name)


def prepare(env, folder):
    """The levels in the run folder, the strobe timing and the quantizer's mismatch draw at the corner and sample."""
    (folder / "levels.spice").write_text(levels_text(folder))
    delays, swap, retime = strobe_timing(env, folder)
    print(f"# strobe {delays[0] * 1e9:.2f} ns and SAR strobe {delays[1] * 1e9:.2f} ns after the clock's falling edge, "
          f"chopper swap at {swap[0] * 1e9:.2f} and {swap[1] * 1e9:.2f} ns; ss_chop's delayed strobe rises "
          f"{retime[0] * 1e9:.2f} ns after the falling edge and falls {retime[1] * 1e9:.2f} ns after the rising edge")
    draw, cpu = quantizer_draw(env, folder, delays)
    return delays, (swap, retime), draw, cpu


def batch(env, folder, vins, tag, delays, chopper, draw, start=WARM_START, seeded=True, settings=None, trim=0, seed="seed"):
    """Whole conversions of the inputs side by side, one ngspice thread each, every decision judged."""
    swap, retime = chopper
    settings = settings or fast_settings(env)
    cycles = {"quantizer": QUANTIZER_CYCLES, "sar": SAR_CYCLES, "registered": QUANTIZER_CYCLES, "chop": CHOP_CHECKED}
    done_edge = start + CYCLES * PERIOD
    chosen = settings if isinstance(settings, list) else [settings] * len(vins)
    if len(chosen) != len(vins):
        raise SystemExit("convert: one set of step-control settings per input")
    runs = [run(folder, f"{tag}{index}", conversion(env, vin, start, item, delays, cycles, seeded, swap=swap,
                                                     retime=retime,
                                                     trim=trim, seed=seed))
            for index, (vin, item) in enumerate(zip(vins, chosen))]
    logs = finish(folder, runs)
    high = float(env["vccd"])
    read = []
    for text, _ in logs.values():
        values = measure.read_values(text, ["tdone", "ivdda", "startp", "startn", "startcm", "earlyp", "earlyn",
                                            "tchop", "tchx", "tdrise", "tdfall", "heldp", "heldn"] + CODE +
                                     strobe_names(cycles))
        if abs(values["tdone"] - done_edge) > 0.2 * PERIOD:
            raise SystemExit(f"convert: done rose at {values['tdone'] * 1e6:.3f} us, not {done_edge * 1e6:.3f} us")
        check_strobes(values, start, cycles, delays)
        check_retime(values, start, retime)
        read.append(values)
    levels, search_cpu = strobe_thresholds(env, folder, draw, read, cycles, f"thresholds_{tag.rstrip('_')}")
    results = []
    for (vin, item, values, (name, (text, cpu))) in zip(vins, chosen, read, logs.items()):
        moved = check_swap(values, start, swap)
        code = measure.code_from_levels([values[bit] for bit in CODE], high)
        try:
            found, quantizer, sar = judge(values, cycles, high, levels)
            registered, count, steps = judge_registered(values, cycles, high, levels, code)
        except measure.MeasurementError as error:
            raise SystemExit(f"convert: {name}: {error}") from None
        try:
            swapped = decisions.wrong_chop_states(values, cycles["chop"], high)
        except measure.MeasurementError as error:
            raise SystemExit(f"convert: {name}: {error}") from None
        figures = start_figures(values)
        stats = run_statistics(text)
        near = [decisions.closest_call(quantizer, prefix) for prefix in ("hi", "lo")] + [decisions.closest_call(sar)]
        coarse = sum(step.step for step in steps)
        held = values["heldp"] - values["heldn"]
        vref = float(env["vref"])
        unrounded = measure.held_code(coarse, held, vref)
        ideal = measure.ideal_sar_word(coarse, held, vref)
        print(f"# {name}: vin = {vin:+.4f} V, code = {code}, ivdda = {-values['ivdda'] * 1e6:.2f} uA, cpu {cpu:.0f} s, "
              f"{item['name']} step control")
        print(f"#   chopper swap {moved[0] * 1e9:.2f} and {moved[1] * 1e9:.2f} ns after the clock's falling edge of cycle {CHOP_CYCLE}")
        print(f"#   start: common mode {figures['cm']:+.2f} mV off vcm, differential {figures['diff']:+.2f} mV, "
              f"common mode moved {figures['drift']:+.2f} mV over the last idle cycle")
        print(f"#   {len(quantizer)} quantizer and {len(sar)} SAR decisions, {len(found)} wrong"
              + "".join(f"; {item.name} on {item.drive * 1e3:+.1f} mV read {item.level:.2f} V" for item in found))
        print("#   " + "; ".join(threshold_span(quantizer, prefix) for prefix in ("hi", "lo")))
        print(f"#   closest calls: {near[0].name} {near[0].drive * 1e3:+.2f} mV from {near[0].threshold * 1e3:.1f} mV, "
              f"{near[1].name} {near[1].drive * 1e3:+.2f} mV from {near[1].threshold * 1e3:.1f} mV, "
              f"{near[2].name} on {near[2].drive * 1e3:+.2f} mV")
        print(f"#   {count} registered bits, coarse count {sum(step.step for step in steps):+d}, {len(registered)} wrong"
              + "".join(f"; {item}" for item in registered))
        print(f"#   registered unlike the latched level: {', '.join(differing(values, cycles, steps, high)) or 'none'}")
        print(f"#   chopper off its state: {', '.join(swapped) or 'none'}")
        print(f"#   held u at the end of cycle {HELD_CYCLE} {held * 1e3:+.3f} mV, word {unrounded:.2f} before the SAR, "
              f"{ideal} from an ideal SAR; the coarse loop is {unrounded - measure.ideal_code(vin, vref):+.2f} counts "
              f"off ideal and the SAR {code - ideal:+d} off an ideal SAR")
        print(f"#   {stats['accepted']:.0f} points, {stats['rejected']:.0f} rejected, "
              f"{stats['iterations'] / stats['accepted']:.2f} iterations a point, "
              f"load {100 * stats['load'] / stats['analysis']:.0f}% of the analysis")
        results.append({"vin": vin, "code": code, "current": -values["ivdda"], "wrong": len(found),
                        "registered": len(registered), "chop": len(swapped), "start": figures, "cpu": cpu, "trim": trim,
                        "coarse": coarse, "held_u": held, "unrounded": unrounded, "ideal_sar": ideal,
                        "settings": item["name"], "share": search_cpu / len(vins)})
    return results


def threshold_span(quantizer, prefix):
    """One comparator's threshold over the common modes of its strobes."""
    chosen = [item for item in quantizer if item.name.startswith(prefix)]
    low, high = min(chosen, key=lambda item: item.shift), max(chosen, key=lambda item: item.shift)
    return (f"{prefix} threshold {low.threshold * 1e3:.1f} mV at {low.shift * 1e3:+.1f} mV to "
            f"{high.threshold * 1e3:.1f} mV at {high.shift * 1e3:+.1f} mV of common mode")


def summary(results, overhead, started):
    """CPU a conversion with its share of the seeds and threshold searches, wrong decisions and the start figures
    over all the conversions."""
    total = overhead + sum(item["cpu"] + item["share"] for item in results)
    print(f"# cpu {total:.0f} s in all for {len(results)} conversions, wall {time.time() - started:.0f} s")
    print(f"cpu_per_conversion_s = {total / len(results):.0f}")
    print(f"latched_wrong_decisions = {sum(item['wrong'] for item in results)}")
    print(f"registered_wrong_decisions = {sum(item['registered'] for item in results)}")
    print(f"wrong_decisions = {sum(item['wrong'] + item['registered'] for item in results)}")
    print(f"chop_wrong_states = {sum(item['chop'] for item in results)}")
    print(f"start_cm_mv = {max((item['start']['cm'] for item in results), key=abs):.3f}")
    print(f"start_diff_mv = {max((item['start']['diff'] for item in results), key=abs):.3f}")
    print(f"start_drift_mv = {max((item['start']['drift'] for item in results), key=abs):.3f}")


def convert(env, folder, vins, tag, cold=False, settings=None, trim=0):
    """Run one conversion for each input side by side, one ngspice thread each."""
    started = time.time()
    delays, chopper, draw, overhead = prepare(env, folder)
    if cold:
        start = COLD_START
    else:
        start = WARM_START
        cpu, nodes = idle_seed(env, folder, delays, trim)
        overhead += cpu
        print(f"# idle run seeded {nodes} nodes in {cpu:.0f} s of CPU")
    results = batch(env, folder, vins, tag, delays, chopper, draw, start, not cold, settings, trim)
    summary(results, overhead, started)
    return results


def at_trim_condition(env):
    return (float(os.environ.get("SIGNOFF_TEMP", "nan")) == blocks.TRIM_CONDITION["temp"]
            and float(env["vdd"]) == blocks.TRIM_CONDITION["vdd"])


def model_runs(env, folder):
    """The model's block runs, each set in its own folder, failing the bench on any missing figure."""
    try:
        return blocks.parameters(env, folder / "model", "corner")[0]
    except blocks.BlockError as error:
        raise SystemExit(f"convert: model block runs: {error}") from None


def model_trim(parameters):
    """The trim procedure on the model at the trim condition, as the tester would run it on this part."""
    try:
        found = model.find_trim(parameters)
    except Exception as error:
        raise SystemExit(f"convert: the trim procedure failed on the model: {error}") from None
    print(f"# trim code {found.code:+d} from the model at 27 C and 1.8 V (far code {found.far_code:+d} read "
          f"{found.far_step:+.2f} counts, {found.step:+.2f} at the code)")
    return found


def trim_condition_runs(env, folder):
    try:
        return blocks.parameters(env, folder / "model", "trim")[0]
    except blocks.BlockError as error:
        raise SystemExit(f"convert: model block runs at the trim condition: {error}") from None


def full_scale(env, folder, vref):
    """Both conversions at the trim code that the model finds at 27 C and 1.8 V, and the model's codes beside them."""
    started = time.process_time()
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        if at_trim_condition(env):
            corner = model_runs(env, folder)
            trimmed_at, pending = corner, None
        else:
            trimmed_at = trim_condition_runs(env, folder)
            # The corner's own block runs go beside the conversions, a third ngspice process.
            pending = pool.submit(model_runs, env, folder)
        found = model_trim(trimmed_at)
        results = convert(env, folder, [0.9, -0.9], "fs", trim=found.code)
        corner = pending.result() if pending else corner
    predicted = [int(word) for word in model.codes(corner, [item["vin"] for item in results], found.code)]
    for item, word in zip(results, predicted):
        print(f"# model at {item['vin']:+.4f} V: {word}, transistors {item['code']}, {item['code'] - word:+d} counts")
    print(f"# model block runs and procedure took {time.process_time() - started:.0f} s of this process's CPU; "
          f"the block runs' ngspice CPU is in their folders under model/")
    offset, gain_error = measure.offset_and_gain([(item["vin"], item["code"]) for item in results], vref)
    count = vref / 2**14 / measure.LSB_V
    print(f"trim_code = {found.code}")
    print(f"offset_lsb = {offset:.3f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"ivdda_ua = {max(item['current'] for item in results) * 1e6:.2f}")
    print(f"code_pos = {results[0]['code']}")
    print(f"code_neg = {results[1]['code']}")
    print(f"model_code_pos = {predicted[0]}")
    print(f"model_code_neg = {predicted[1]}")
    print(f"agreement_lsb = {max(abs(item['code'] - word) for item, word in zip(results, predicted)) * count:.3f}")


def window(env, folder):
    """The first 8 cycles of a conversion at +0.9 of full scale, with fast and tight step control side by side."""
    delays, _, draw, _ = prepare(env, folder)
    idle_seed(env, folder, delays)
    start = WARM_START
    stop = start + WINDOW_CYCLES * PERIOD
    cycles = {"quantizer": range(1, WINDOW_CYCLES), "sar": range(0), "registered": range(1, WINDOW_CYCLES - 1),
              "chop": range(1, WINDOW_CYCLES)}
    settings = {"fast": fast_settings(env), "tight": TIGHT}
    runs = [run(folder, f"window_{label}", conversion(env, 0.9, start, item, delays, cycles, True, stop))
            for label, item in settings.items()]
    logs = finish(folder, runs)
    high = float(env["vccd"])
    seen = {}
    read = {label: measure.read_values(logs[f"window_{label}"][0], ["endp", "endn"] + strobe_names(cycles))
            for label in settings}
    levels, _ = strobe_thresholds(env, folder, draw, list(read.values()), cycles, "thresholds_window")
    for label, item in settings.items():
        text, cpu = logs[f"window_{label}"]
        values = read[label]
        values["endu"] = values["endp"] - values["endn"]
        check_strobes(values, start, cycles, delays)
        found, quantizer, _ = judge(values, cycles, high, levels)
        registered, _, _ = judge_registered(values, cycles, high, levels)
        found += registered + decisions.wrong_chop_states(values, cycles["chop"], high)
        stats = run_statistics(text)
        span = (stop) * 1e6
        bits = "".join("1" if decision.level > high / 2 else "0" for decision in quantizer)
        seen[label] = (values["endu"], bits)
        print(f"# {item['name']}: cpu {cpu:.0f} s, {stats['accepted'] / span:.0f} points and {stats['rejected'] / span:.0f} "
              f"rejected a microsecond, {stats['iterations'] / stats['accepted']:.2f} iterations a point, "
              f"{1e3 * stats['analysis'] / stats['iterations']:.2f} ms an iteration, load {100 * stats['load'] / stats['analysis']:.0f}%")
        print(f"# {item['name']}: decisions hi/lo {bits}, u at the end {values['endu'] * 1e3:.3f} mV, {len(found)} wrong")
        print(f"window_{label}_cpu_s = {cpu:.1f}")
        print(f"window_{label}_wrong_decisions = {len(found)}")
    differing = sum(a != b for a, b in zip(seen["fast"][1], seen["tight"][1]))
    print(f"window_decisions_differing = {differing}")
    print(f"window_u_error_mv = {(seen['fast'][0] - seen['tight'][0]) * 1e3:.4f}")


def reference(env, folder, inputs, pairs):
    """Conversions of each input under each pair of step-control settings side by side, and their differences."""
    started = time.time()
    trimmed_at = model_runs(env, folder) if at_trim_condition(env) else trim_condition_runs(env, folder)
    found = model_trim(trimmed_at)
    delays, chopper, draw, overhead = prepare(env, folder)
    cpu, nodes = idle_seed(env, folder, delays, found.code)
    overhead += cpu
    print(f"# idle run seeded {nodes} nodes in {cpu:.0f} s of CPU")
    vins = [vin for vin in inputs for _ in pairs]
    chosen = [item for _ in inputs for item in pairs]
    results = batch(env, folder, vins, "ref", delays, chopper, draw, trim=found.code, settings=chosen)
    worst = 0
    for at in range(0, len(results), len(pairs)):
        first, second = results[at:at + len(pairs)]
        gap = first["code"] - second["code"]
        worst = max(worst, abs(gap))
        print(f"# {first['vin']:+.4f} V: {first['settings']} {first['code']} (coarse {first['coarse']:+d}, "
              f"{first['unrounded']:.2f} before the SAR, cpu {first['cpu']:.0f} s), {second['settings']} {second['code']} "
              f"(coarse {second['coarse']:+d}, {second['unrounded']:.2f} before the SAR, cpu {second['cpu']:.0f} s), "
              f"{gap:+d} counts")
    for item in results:
        name = f"{item['settings']}_{'pos' if item['vin'] > 0 else 'neg'}{round(abs(item['vin']) * 10)}"
        print(f"{name}_code = {item['code']}")
        print(f"{name}_cpu_s = {item['cpu']:.0f}")
    print(f"reference_trim_code = {found.code}")
    print(f"reference_worst_counts = {worst}")
    summary(results, overhead, started)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--zero", action="store_true", help="one conversion at 0 V")
    parser.add_argument("--cold", action="store_true", help="start from every node at 0 V")
    parser.add_argument("--window", action="store_true", help="the first 8 cycles, fast against tight step control")
    parser.add_argument("--reference", action="store_true",
                        help="conversions at +-0.9 and +-0.6 of full scale with the fast and the tight step control")
    parser.add_argument("--finer", action="store_true",
                        help="one conversion at +0.9 of full scale with the tight step control and with a 2 ns ceiling")
    args = parser.parse_args()
    env = environment()
    folder = Path(env["dir"])
    vref = float(env["vref"])
    if args.window:
        window(env, folder)
        return
    if args.reference:
        reference(env, folder, [0.9, -0.9, 0.6, -0.6], [fast_settings(env), TIGHT])
        return
    if args.finer:
        reference(env, folder, [0.9], [TIGHT, FINER])
        return
    if args.zero:
        (result,) = convert(env, folder, [0.0], "zero", args.cold)
        print(f"offset_lsb = {measure.offset_of_zero(result['code'], vref):.3f}")
        print(f"code = {result['code']}")
        return
    if args.cold:
        results = convert(env, folder, [0.9, -0.9], "fs", args.cold)
        offset, gain_error = measure.offset_and_gain([(item["vin"], item["code"]) for item in results], vref)
        print(f"offset_lsb = {offset:.3f}")
        print(f"gain_error_pct = {gain_error:.4f}")
        return
    full_scale(env, folder, vref)

if __name__ == "__main__":
    main()
