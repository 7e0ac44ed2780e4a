"""Block runs that give the error model its parameters at one corner, through signoff's header and netlist."""

import json
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from sound_step import measure, model, slots

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 500e-9
CAP_MODEL = "sky130_fd_pr__cap_mim_m3_1"
TRIM_CONDITION = {"temp": 27.0, "vdd": 1.8}
MISMATCH_SEED = 7
MISMATCH_UNITS = 200
# side of the square unit of each array, um
UNIT_SIDES = {"integrator": 1.43, "sar": 1.26}
GAIN_OUTPUTS = (-1.0, -0.86, -0.7, -0.5, -0.3, -0.1, 0.0, 0.1, 0.3, 0.5, 0.7, 0.86, 1.0)
QUANTIZER_LEVELS = np.round(np.arange(0.320, 0.4001, 0.0025), 6)
SAR_LEVELS = np.round(np.arange(-1.2e-3, 1.2001e-3, 0.2e-3), 7)
SAR_COMMON_MODE = 1.0
NOISE_BAND = (100.0, 1e9)


class BlockError(RuntimeError):
    pass


def environment():
    names = ["DIR", "HEADER", "NETLIST", "VDD", "VREF", "VCCD", "VINCM", "CORNER", "TEMP"]
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    # signoff's own .spiceinit sets one thread and the compatibility mode that the kit's models are read in
    if not os.environ.get("SPICE_USERINIT_DIR"):
        missing.append("SPICE_USERINIT_DIR")
    if missing:
        raise BlockError("not run by signoff, missing " + ", ".join(missing))
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


# Headers

def _substitute(text, pattern, line, what):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BlockError(f"the header holds {len(found)} {what} lines, not one")
    return re.sub(pattern, line, text, flags=re.M)


def trim_header(env, folder):
    """A copy of the corner's header at 27 C and 1.8 V, where the trim code is found."""
    text = Path(env["header"]).read_text()
    text = _substitute(text, r"^\.temp\s+\S+[ \t]*$", ".temp 27", ".temp")
    text = _substitute(text, r"^\.param\s+vdd\s*=\s*\S+[ \t]*$", ".param vdd=1.8", "vdd")
    text = _substitute(text, r"^\.param\s+vccd\s*=\s*\S+[ \t]*$", ".param vccd=1.8", "vccd")
    path = folder / "header_trim.spice"
    path.write_text(text)
    return path


def mismatch_header(env, folder):
    """A copy of the header with the kit's mismatch switched on and a fixed seed of our own."""
    text = Path(env["header"]).read_text()
    text = _substitute(text, r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+[ \t]*$", ".param MC_MM_SWITCH=1", "MC_MM_SWITCH")
    text = _substitute(text, r"^\.option\s+seed\s*=\s*\S*[ \t]*$", f".option seed={MISMATCH_SEED}", "seed")
    path = folder / "header_mismatch.spice"
    path.write_text(text)
    return path


def header_value(path, name):
    """A .param or .temp value of a header, as a number."""
    text = Path(path).read_text()
    pattern = r"^\.temp\s+(\S+)" if name == "temp" else rf"^\.param\s+{name}\s*=\s*(\S+)"
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BlockError(f"{path} holds {len(found)} values of {name}")
    try:
        return float(found[0])
    except ValueError:
        raise BlockError(f"{name} = {found[0]!r} in {path} is not a number") from None


# Running ngspice

class Context:
    """Where one set of block runs happens: its folder, header and netlist."""

    def __init__(self, folder, header, netlist, label):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.label = label
        self.seconds = {}

    def deck(self, title, body, header=None):
        return f"""{title}
.include "{header or self.header}"
.include "{self.netlist}"
{body}
"""

    def simulate(self, name, text, names):
        """Run one deck on one thread and return its named figures; a missing or garbled one raises."""
        (self.folder / f"{name}.sp").write_text(text)
        try:
            with slots.slot(), open(self.folder / f"{name}.log", "w") as log:
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
                _, status, usage = os.wait4(process.pid, 0)
        except slots.SlotError as error:
            raise BlockError(f"{self.label}: {error}") from None
        self.seconds[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        output = (self.folder / f"{name}.log").read_text(errors="replace")
        if code != 0:
            raise BlockError(f"{self.label}: ngspice failed on {name}.sp (exit {code})")
        try:
            return measure.read_values(output, [item.lower() for item in names])
        except measure.MeasurementError as error:
            raise BlockError(f"{self.label}: {name}.sp: {error}") from None


def bench_circuit(bench, replacements=()):
    """The circuit of one of the project's testbenches, up to its control block, with lines replaced."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, _, rest = text.partition("\n")
    circuit, found, _ = rest.partition("\n.control")
    if not found:
        raise BlockError(f"benches/{bench}.sp has no control block")
    for old, new in replacements:
        if circuit.count(old) != 1:
            raise BlockError(f"benches/{bench}.sp does not hold exactly one '{old}'")
        circuit = circuit.replace(old, new)
    return title, circuit


def whole_bench(context, bench, names):
    """One of the project's testbenches run as it stands, for the figures it prints."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, _, rest = text.partition("\n")
    return context.simulate(bench, context.deck(title, rest.replace("$ROOT", str(ROOT))), names)


# OTA

def ota_gain(context):
    """Differential gain at 1 Hz with the output held at each level by level shifts in the DC feedback."""
    title, circuit = bench_circuit("ota_dc", [
        ("ldc_p outp inn 1e9", "ldc_p outp dcp 1e9\nedc_p inn dcp level 0 -0.5"),
        ("ldc_n outn inp 1e9", "ldc_n outn dcn 1e9\nedc_n inp dcn level 0 0.5\nvlevel level 0 dc {level_v}\n.param level_v=0"),
        ("v(outp)=0.8 v(outn)=0.8", "v(outp)={0.8+level_v/2} v(outn)={0.8-level_v/2}"),
    ])
    lines = ["save outp outn inp inn vcm"]
    names = []
    for index, level in enumerate(GAIN_OUTPUTS):
        lines += [
            f"alterparam level_v = {level}",
            "reset",
            "op",
            f"let out{index} = v(outp) - v(outn)",
            f"let miss{index} = abs(v(outp) - v(outn) - ({level})) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))",
            f"let offset{index} = v(inp) - v(inn)",
            f"print out{index} offset{index} miss{index}",
            "ac lin 1 1 1",
            f"let gain{index} = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))",
            f"print gain{index}",
        ]
        names += [f"out{index}", f"offset{index}", f"gain{index}", f"miss{index}"]
    body = circuit + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    values = context.simulate("ota_gain", context.deck(title + ", against output level", body), names)
    missed = [level for index, level in enumerate(GAIN_OUTPUTS) if values[f"miss{index}"] > 5e-3]
    if missed:
        raise BlockError(f"{context.label}: no operating point with the output at {missed} V")
    outputs = np.array([values[f"out{index}"] for index in range(len(GAIN_OUTPUTS))])
    gains = np.array([values[f"gain{index}"] for index in range(len(GAIN_OUTPUTS))])
    if np.any(np.diff(outputs) <= 0) or np.any(gains < 10):
        raise BlockError(f"{context.label}: the gain sweep is garbled (outputs {outputs}, gains {gains})")
    return {"outputs": outputs, "gains": gains, "offset": values[f"offset{GAIN_OUTPUTS.index(0.0)}"]}


def ota_loop(context, bench):
    values = whole_bench(context, bench, ["pm_deg", "ugf_mhz"])
    if not (0 < values["pm_deg"] < 180 and 0.1 < values["ugf_mhz"] < 1000):
        raise BlockError(f"{context.label}: {bench} reads {values}")
    return values


def feedback_factor(context):
    """Differential input over output at 100 kHz with the loop broken at the outputs, Cs and Ci of ota_loop.

    This holds the OTA's own input capacitance, which the noise gain of ota_noise leaves out because
    its noise source sits between the summing node and the OTA's pin.
    """
    title, circuit = bench_circuit("ota_loop")
    body = circuit + """
.control
save oap oan outp outn inp inn vcm
op
let dc_miss = abs(v(outp) - v(outn)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
ac lin 1 100k 100k
let beta = abs((v(inp) - v(inn)) / (v(outp) - v(outn)))
let ota_gain = abs((v(oap) - v(oan)) / (v(inp) - v(inn)))
let dc_miss = op1.dc_miss
print beta ota_gain dc_miss
.endc
.end
"""
    values = context.simulate("feedback", context.deck(title + ", feedback factor", body), ["beta", "ota_gain", "dc_miss"])
    if values["dc_miss"] > 5e-3:
        raise BlockError(f"{context.label}: no operating point at vcm for the feedback factor")
    if not 0.1 < values["beta"] < 1:
        raise BlockError(f"{context.label}: the feedback factor reads {values['beta']}")
    return values["beta"]


def ota_slew(context):
    """Slope between 20 and 80 % of a 0.8 V differential step driven through Cs, and the time constant
    of the tail, from the times at which 20 mV and 2 mV of the step are left."""
    title, circuit = bench_circuit("ota_dc", [
        ("vsig_p sig_p incm dc 0 ac 0.5", "vsig_p sig_p_src incm pulse(0 0.8 20n 1n 1n 1u 2u)\nrsig_p sig_p_src sig_p 1k"),
        ("vsig_n sig_n incm dc 0 ac -0.5", "vsig_n sig_n_src incm pulse(0 -0.8 20n 1n 1n 1u 2u)\nrsig_n sig_n_src sig_n 1k"),
    ])
    body = circuit + """
.options reltol=1e-4
.control
save outp outn
tran 0.05n 400n
let u = v(outp) - v(outn)
meas tran u_start find u at=19n
meas tran u_end find u at=390n
let u20 = u_start + 0.2 * (u_end - u_start)
let u80 = u_start + 0.8 * (u_end - u_start)
let direction = (u_end - u_start) / abs(u_end - u_start)
let near = u_end - 0.02 * direction
let nearer = u_end - 0.002 * direction
meas tran t20 when u=$&u20 cross=last
meas tran t80 when u=$&u80 cross=last
meas tran t_near when u=$&near cross=1 td=25n
meas tran t_nearer when u=$&nearer cross=1 td=25n
let slew_v_per_us = abs(u80 - u20) / (t80 - t20) * 1e-6
let tail_ns = (t_nearer - t_near) / ln(10) * 1e9
let step_v = u_end - u_start
print slew_v_per_us tail_ns step_v
.endc
.end
"""
    names = ["slew_v_per_us", "tail_ns", "step_v"]
    values = context.simulate("ota_slew", context.deck(title + ", slew", body), names)
    if not (0.5 < abs(values["step_v"]) < 1.0 and values["slew_v_per_us"] > 0.1 and 0.1 < values["tail_ns"] < 500):
        raise BlockError(f"{context.label}: the slew run reads {values}")
    return values["slew_v_per_us"] * 1e6, values["tail_ns"] * 1e-9


def ota_noise(context):
    """Output noise density of the integration phase and the noise gain, which gives its feedback factor."""
    title, circuit = bench_circuit("ota_noise")
    low, high = NOISE_BAND
    at = round(40 * math.log10(1e4 / low))
    body = circuit + f"""
.control
op
let dc_miss = abs(v(outp) - v(sum_n)) + abs(v(outn) - v(inp)) + abs(0.5 * (v(outp) + v(outn)) - v(vcm))
if dc_miss gt 5m
  echo "no DC operating point at vcm"
  let dc_miss = no_dc_point
end
noise v(outp, outn) vnoise_ref dec 40 {low:g} {high:g}
setplot noise1
wrdata ota_spectrum.txt onoise_spectrum
let noise_gain = onoise_spectrum[{at}] / inoise_spectrum[{at}]
let gain_at = frequency[{at}]
print noise_gain gain_at
.endc
.end
"""
    values = context.simulate("ota_noise", context.deck(title + ", density for the model", body), ["noise_gain", "gain_at"])
    if abs(values["gain_at"] - 1e4) > 1:
        raise BlockError(f"{context.label}: the noise gain was read at {values['gain_at']} Hz, not 10 kHz")
    frequencies, density = read_spectrum(context.folder / "ota_spectrum.txt")
    if frequencies[0] > 1.01 * low or frequencies[-1] < 0.99 * high:
        raise BlockError(f"{context.label}: the OTA spectrum spans {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    return {"frequencies": frequencies, "density": density, "noise_gain": values["noise_gain"]}


def read_spectrum(path):
    """Frequency and density columns that wrdata writes."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path.name}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 10:
        raise BlockError(f"{path.name} holds no spectrum")
    frequencies, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(np.diff(frequencies) > 0) and np.all(density > 0)):
        raise BlockError(f"{path.name} holds a garbled spectrum")
    return frequencies, density


def ota_swap(context):
    """Held output moved by one chopper swap with u held near +0.86 and -0.86 V, in volts.

    The project's ota_swap testbench also runs each level without the swap to take out the hold's
    droop, which moved u by under 0.005 count there against steps near 0.06 count. We skip those runs
    and the level at 0 V to keep this to two transients.
    """
    title, circuit = bench_circuit("ota_swap")
    lines = ["save outp outn count"]
    names = []
    for index, level in enumerate((0.86, -0.86)):
        lines += [f"alterparam u_target = {level}", "alterparam swap = 1", "reset", "tran 1n 5.64u",
                  "let u = v(outp) - v(outn)",
                  "meas tran u_held avg u from=5.30u to=5.36u",
                  "meas tran u_swapped avg u from=5.57u to=5.60u",
                  f"let held{index} = u_held",
                  f"let step{index} = u_swapped - u_held",
                  f"print held{index} step{index}"]
        names += [f"held{index}", f"step{index}"]
    body = circuit + "\n.control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    values = context.simulate("ota_swap", context.deck(title + ", two levels", body), names)
    outputs = np.array([values["held1"], values["held0"]])
    steps = np.array([values["step1"], values["step0"]])
    count = 2 * context.vref / 1024
    if not (outputs[0] < -0.5 and outputs[1] > 0.5) or np.any(np.abs(steps) > 10 * count):
        raise BlockError(f"{context.label}: the swap run reads {values}")
    return {"outputs": outputs, "steps": steps}


PH2_END_FIGURES = ["step_up_count", "step_zero_count", "step_dn_count", "u_up_v", "u_dn_v", "start_cm_mv", "dac_ref_v"]
# The reference's source resistance and the switches drop well under a millivolt at the bottom plates.
DAC_REFERENCE_SPAN = 0.01
PH2_END_LIMIT_COUNTS = 1.0
PH2_END_START_CM_MV = 40.0


def ph2_end(context):
    """Step of u as ph2 ends, by d, from the project's ph2_end testbench as it stands."""
    return ph2_end_parts(whole_bench(context, "ph2_end", PH2_END_FIGURES), context.vref, context.label)


def ph2_end_parts(values, vref, label):
    """Constant, odd and even parts of the ph2-end step in volts on u, from the steps for d = +1, 0 and -1 in counts.

    Each integration of the testbench starts from reset, so u must sit near -G Vref after d = +1 and
    near +G Vref after d = -1. A step beyond a count is a reading taken at the wrong moment, because the
    design's steps have stayed under 0.2 count. The testbench starts its CMFB from a servo at the
    operating point and idles only 4 cycles, so an output common mode far off vcm before the first
    integration means that start failed; the running CMFB settles 6 to 17 mV above vcm.
    """
    missing = [name for name in PH2_END_FIGURES if name not in values]
    if missing:
        raise BlockError(f"{label}: ph2_end gives no " + ", ".join(missing))
    if not all(math.isfinite(values[name]) for name in PH2_END_FIGURES):
        raise BlockError(f"{label}: ph2_end reads {values}")
    steps = [values["step_up_count"], values["step_zero_count"], values["step_dn_count"]]
    near = 0.05 * vref
    if (max(abs(step) for step in steps) > PH2_END_LIMIT_COUNTS or abs(values["u_up_v"] + vref / 2) > near
            or abs(values["u_dn_v"] - vref / 2) > near or abs(values["start_cm_mv"]) > PH2_END_START_CM_MV
            or abs(values["dac_ref_v"] / vref - 1) > DAC_REFERENCE_SPAN):
        raise BlockError(f"{label}: ph2_end reads {values}")
    count = 2 * vref / 1024
    up, zero, down = (step * count for step in steps)
    return {"constant": zero, "odd": (up - down) / 2, "even": (up + down) / 2 - zero, "reference": values["dac_ref_v"]}


def phases(context):
    """Delay from the clock's rising edge to ph2, from ss_phase_gen with its switch-driver load."""
    body = """
vpg vpg 0 {vdd}
vsup vdda 0 {vdd}
vss vssa 0 0
vclk clk_src 0 pulse(0 {vccd} 100n 1n 1n 249n 500n)
rclk clk_src clk 500
xpg vpg vssa clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b stb stb_b ss_phase_gen
c2 ph2 0 300f
c2b ph2_b 0 300f
cs stb 0 300f
xd2 vdda vssa ph2 vdda g2 g2_b ss_swdrv
.control
save clk ph2 stb vpg
tran 0.1n 660n
let half = v(vpg)[0] / 2
meas tran t_ph2 trig v(clk) val=$&half rise=1 td=590n targ v(ph2) val=$&half rise=1 td=590n
meas tran t_stb trig v(clk) val=$&half fall=1 td=300n targ v(stb) val=$&half rise=1 td=300n
let ph2_delay_ns = t_ph2 * 1e9
let stb_delay_ns = t_stb * 1e9
print ph2_delay_ns stb_delay_ns
.endc
.end
"""
    values = context.simulate("phases", context.deck("ss_phase_gen ph2 delay", body), ["ph2_delay_ns", "stb_delay_ns"])
    if not 0 < values["ph2_delay_ns"] < 50:
        raise BlockError(f"{context.label}: ph2 rises {values['ph2_delay_ns']} ns after the clock")
    return values


# Comparators

def _staircase(levels, spacing):
    points = [f"0 {levels[0]:.7g}"]
    for index, level in enumerate(levels[1:], start=1):
        moment = index * spacing
        points.append(f"{moment:.6g} {levels[index - 1]:.7g} {moment + 1e-9:.6g} {level:.7g}")
    return " ".join(points)


def _threshold(values, levels, label):
    """Midway between the last low and the first high decision; any other pattern is garbled."""
    decisions = [values[f"q{index}"] for index in range(len(levels))]
    drives = [values[f"u{index}"] for index in range(len(levels))]
    high = max(decisions)
    bits = [1 if level > high / 2 else 0 for level in decisions]
    if bits[0] != 0 or bits[-1] != 1 or any(b < a for a, b in zip(bits, bits[1:])):
        raise BlockError(f"{label}: the decisions over the staircase read {''.join(map(str, bits))}")
    first = bits.index(1)
    return 0.5 * (drives[first - 1] + drives[first])


# A latch decides within a nanosecond of its strobe, and a longer step can cross the whole regeneration
# and decide wrongly, so the comparator runs keep steps under 0.2 ns at the tolerances of their benches.
COMPARATOR_OPTIONS = ".option trtol=0.5 reltol=1e-4"


def quantizer(context):
    """Threshold of the StrongARM on u, its taps from the ladder, over a staircase of 2.5 mV steps."""
    spacing = 100e-9
    levels = QUANTIZER_LEVELS
    lines = []
    for index in range(len(levels)):
        strobe = index * spacing + 50e-9
        lines += [f"meas tran u{index} find u at={strobe:.6g}",
                  f"meas tran q{index} find v(hi) at={index * spacing + 95e-9:.6g}"]
    body = f"""
vsup vdda 0 {{vdd}}
vss vssa 0 0
vref vref_src 0 {{vref}}
rrefp vref_src vrefp 20
rrefn vrefn 0 20
xlad vrefp vrefn vthp vcm vthn vssa ss_ladder
vstb stb_src 0 pulse(0 {{vdd}} 50n 1n 1n 30n {spacing:.4g})
rstb stb_src stb 500
vu ustep 0 pwl({_staircase(levels, spacing)})
bip ip_src 0 v = 0.8 + v(ustep) / 2
bin in_src 0 v = 0.8 - v(ustep) / 2
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 1p
cin inn 0 1p
xhi vdda vssa inp inn vthp vthn stb hi hi_b ss_strongarm
xlo vdda vssa inn inp vthp vthn stb lo lo_b ss_strongarm
chi hi 0 10f
clo lo 0 10f
{COMPARATOR_OPTIONS}
.control
save inp inn hi
tran 0.1n {len(levels) * spacing:.6g} 0 0.2n
let u = v(inp) - v(inn)
{chr(10).join(lines)}
.endc
.end
"""
    names = [f"u{index}" for index in range(len(levels))] + [f"q{index}" for index in range(len(levels))]
    values = context.simulate("quantizer", context.deck("quantizer threshold on u", body), names)
    return _threshold(values, levels, f"{context.label}: quantizer")


def _sar_comparator_circuit(drive):
    return f"""
vsc vsc 0 {{vdd}}
vsup vdda 0 {{vdd}}
vss vssa 0 0
xbias vdda vssa ib_ota ib_sar ss_bias
xdiode_ota ib_ota ib_ota vssa vssa sky130_fd_pr__nfet_01v8 L=2 W=5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.058 nrs=0.058
ven en_src 0 {{vccd}}
ren en_src en 1k
{drive}
bip ip_src 0 v = {SAR_COMMON_MODE} + v(d) / 2
bin in_src 0 v = {SAR_COMMON_MODE} - v(d) / 2
rip ip_src inp 1k
rin in_src inn 1k
cip inp 0 4.5p
cin inn 0 4.5p
xdut vsc vssa ib_sar en inp inn stb q qb ss_sar_comp
cq q 0 10f
cqb qb 0 10f
"""


def sar_comparator(context):
    """Offset over a staircase of 0.2 mV steps, and the preamp's noise from .noise divided by its gain."""
    spacing = 250e-9
    levels = SAR_LEVELS
    lines = []
    for index in range(len(levels)):
        lines += [f"meas tran u{index} find dd at={index * spacing + 200e-9:.6g}",
                  f"meas tran q{index} find v(q) at={index * spacing + 240e-9:.6g}"]
    drive = (f"vd d 0 pwl({_staircase(levels, spacing)})\n"
             f"vstb stb_src 0 pulse(0 {{vdd}} 200n 1n 1n 45n {spacing:.4g})\nrstb stb_src stb 500")
    body = _sar_comparator_circuit(drive) + f"""
{COMPARATOR_OPTIONS}
.control
save inp inn q
tran 0.1n {len(levels) * spacing:.6g} 0 0.2n
let dd = v(inp) - v(inn)
{chr(10).join(lines)}
.endc
.end
"""
    names = [f"u{index}" for index in range(len(levels))] + [f"q{index}" for index in range(len(levels))]
    values = context.simulate("sar_offset", context.deck("ss_sar_comp offset", body), names)
    offset = _threshold(values, levels, f"{context.label}: SAR comparator")

    # The strobe is held low, so the latch is in reset and .noise sees the preamp alone.
    drive = "vd d 0 dc 0 ac 1\nvstb stb 0 0"
    body = _sar_comparator_circuit(drive) + """
.control
op
noise v(xdut.ap, xdut.an) vd dec 20 1k 10g
setplot noise1
let gain_dc = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let output_uv = onoise_total * 1e6
let gain_dc = noise1.gain_dc
print output_uv gain_dc
.endc
.end
"""
    values = context.simulate("sar_noise", context.deck("ss_sar_comp preamp noise", body), ["output_uv", "gain_dc"])
    if not (1 < values["gain_dc"] < 100 and values["output_uv"] > 0):
        raise BlockError(f"{context.label}: the SAR preamp noise run reads {values}")
    return {"offset": offset, "noise": values["output_uv"] * 1e-6 / values["gain_dc"], "gain": values["gain_dc"]}


# Capacitors

CAP_LINE = re.compile(rf"^(x\w+)\s+(\S+)\s+(\S+)\s+{CAP_MODEL}\s+(.*)$", re.I | re.M)
WIRE_LINE = re.compile(r"^(cwire_\w+)\s+\S+\s+\S+\s+(\S+)f\s*$", re.M)


def capacitor_instances(path):
    """Every cap_mim_m3_1 instance of a netlist with its w, l, mult and m."""
    found = {}
    for name, _, _, rest in CAP_LINE.findall(Path(path).read_text()):
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", rest.lower()))
        try:
            found[name.lower()] = {"w": float(fields["w"]), "l": float(fields["l"]),
                                   "mult": float(fields.get("mult", fields.get("mf", 1))), "m": int(fields.get("m", 1))}
        except (KeyError, ValueError):
            raise BlockError(f"{Path(path).name}: {name} has no readable w and l") from None
    return found


def wiring(path):
    return {name.lower(): float(value) * 1e-15 for name, value in WIRE_LINE.findall(Path(path).read_text())}


INTEGRATOR = {"sampling": ("xcsp", "xcsn"), "integration": ("xcip", "xcin")}
TRIM = [("xct3p", "xct3n"), ("xct2p", "xct2n"), ("xct1p", "xct1n"), ("xct0p", "xct0n")]
SAR = [(f"xc{bit}p", f"xc{bit}n") for bit in range(8, -1, -1)]
SAR_DUMMY = ("xcdp", "xcdn")
RESIDUE_RESISTOR = re.compile(r"^xrsp\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__res_high_po\s+.*)$", re.M)


def capacitors(context):
    """Every capacitor of the integrator and the SAR array at the corner, and the residue resistor."""
    instances = capacitor_instances(ROOT / "netlist/ss_integrator.spice")
    instances.update(capacitor_instances(ROOT / "netlist/ss_sar.spice"))
    bench = capacitor_instances(ROOT / "benches/ota_noise.sp")
    wanted = [name for pair in list(INTEGRATOR.values()) + TRIM + SAR + [SAR_DUMMY] for name in pair]
    missing = [name for name in wanted if name not in instances]
    if missing or not {"xcs_p", "xci_p"} <= set(bench):
        raise BlockError("capacitors not found in the netlists: " + ", ".join(missing or ["xcs_p or xci_p of ota_noise"]))
    resistor = RESIDUE_RESISTOR.search((ROOT / "netlist/ss_sar.spice").read_text())
    if not resistor:
        raise BlockError("no residue resistor xrsp in ss_sar")
    table = {name: instances[name] for name in wanted}
    table["bench_cs"], table["bench_ci"] = bench["xcs_p"], bench["xci_p"]
    lines, names = [], []
    for index, (name, item) in enumerate(table.items()):
        lines += [f"v{index} n{index} 0 dc 0 ac 1",
                  f"x{index} n{index} 0 {CAP_MODEL} w={item['w']} l={item['l']} mult={item['mult']:g} m={item['m']}"]
        names.append(f"c{index}")
    lines += ["vres nres 0 dc 0 ac 1", f"xres nres 0 0 {resistor[1]}"]
    measures = [f"let c{index} = abs(i(v{index})) / (2 * pi * 1e6)" for index in range(len(table))]
    body = "\n".join(lines) + f"""
.control
ac lin 1 1meg 1meg
{chr(10).join(measures)}
let r_residue = 1 / abs(i(vres))
print {' '.join(names)} r_residue
.endc
.end
"""
    values = context.simulate("capacitors", context.deck("integrator and SAR capacitors", body), names + ["r_residue"])
    found = {name: values[f"c{index}"] for index, name in enumerate(table)}
    for name, value in found.items():
        units = table[name]["m"] if name.startswith("x") else 200
        if not 1e-15 < value / units < 20e-15:
            raise BlockError(f"{context.label}: {name} reads {value:g} F")
    return {"values": found, "instances": table, "residue_resistance": values["r_residue"]}


def mismatch(context, env):
    """Relative sigma of single units of both sizes, from a fixed-seed run of the kit's mismatch.

    The run uses a copy of the header with MC_MM_SWITCH=1 and our own seed, and draws each unit as an
    instance of its own, because copies made with m share one draw.
    """
    header = mismatch_header(env, context.folder)
    lines, measures, names = [], [], []
    for kind, width in UNIT_SIDES.items():
        for index in range(MISMATCH_UNITS):
            tag = f"{kind}{index}"
            lines += [f"v{tag} n{tag} 0 dc 0 ac 1", f"x{tag} n{tag} 0 {CAP_MODEL} w={width} l={width} mult=1 m=1"]
            measures.append(f"let c_{tag} = abs(i(v{tag})) / (2 * pi * 1e6)")
            names.append(f"c_{tag}")
    body = "\n".join(lines) + f"""
.control
ac lin 1 1meg 1meg
{chr(10).join(measures)}
print {' '.join(names)}
.endc
.end
"""
    values = context.simulate("mismatch", context.deck("unit capacitor mismatch", body, header=header), names)
    sigma = {}
    for kind in UNIT_SIDES:
        units = np.array([values[f"c_{kind}{index}"] for index in range(MISMATCH_UNITS)])
        spread = float(np.std(units, ddof=1) / np.mean(units))
        if not 1e-5 < spread < 0.2:
            raise BlockError(f"{context.label}: {kind} units spread by {spread:.3g}; the mismatch switch did not act")
        sigma[kind] = spread
    return model.Mismatch(integrator_unit=sigma["integrator"], sar_unit=sigma["sar"])


KIT_CARD_LINE = re.compile(r"^\+?\s*sw_mm_cmim\s*=\s*([^\s;]+)", re.M | re.I)
INCLUDE_LINE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.M | re.I)


def kit_mim_card(header):
    """The MIM mismatch card that the header's models apply, relative sigma times um.

    The kit's capacitor draws mismatch_factor * sw_mm_cmim / sqrt(w l mult), with sw_mm_cmim set once in
    the files that the header includes.
    """
    found = []
    for name in INCLUDE_LINE.findall(Path(header).read_text()):
        try:
            found += KIT_CARD_LINE.findall((Path(header).parent / name).read_text(errors="replace"))
        except OSError as error:
            raise BlockError(f"the header includes {name}, which cannot be read: {error}") from None
    if len(found) != 1:
        raise BlockError(f"the header's models set sw_mm_cmim {len(found)} times, not once")
    try:
        card = float(found[0])
    except ValueError:
        raise BlockError(f"sw_mm_cmim = {found[0]!r} is not a number") from None
    card *= header_value(header, "mismatch_factor")
    if not 0 < card < 0.1:
        raise BlockError(f"the kit's MIM mismatch card reads {card:g}")
    return card


def card_mismatch(card):
    """Relative sigma of single units of both sizes under a card of relative sigma times um: card / sqrt(w l)."""
    if not 0 < card < 0.1:
        raise BlockError(f"a MIM mismatch card of {card:g} is no relative sigma times um")
    return model.Mismatch(integrator_unit=card / UNIT_SIDES["integrator"], sar_unit=card / UNIT_SIDES["sar"])


# Parameters

def parameters(env, folder, condition="corner"):
    """Every model parameter from block runs at the corner, or at the trim condition of the corner's process."""
    folder = Path(folder) / condition
    if condition == "corner":
        header = Path(env["header"])
    elif condition == "trim":
        folder.mkdir(parents=True, exist_ok=True)
        header = trim_header(env, folder)
    else:
        raise BlockError(f"unknown condition {condition!r}")
    context = Context(folder, header, env["netlist"], f"{env['corner']} {condition}")
    context.vref = header_value(header, "vref")
    temperature = header_value(header, "temp")

    caps = capacitors(context)
    gain = ota_gain(context)
    loop = ota_loop(context, "ota_loop")
    loop["beta"] = feedback_factor(context)
    residue = ota_loop(context, "ota_residue")
    slew = ota_slew(context)
    noise = ota_noise(context)
    swap = ota_swap(context)
    timing = phases(context)
    threshold = quantizer(context)
    sar = sar_comparator(context)
    step = ph2_end(context)
    params = assemble(context.vref, temperature, caps, gain, loop, residue, slew, noise, swap, timing, threshold, sar,
                      step)
    record(params, folder / "parameters.json")
    return params, {"context": context, "units": units(caps), "loop": loop, "residue": residue, "timing": timing}


def noise_parameters(env, folder):
    """The parameters that the noise of one conversion depends on, from runs at the bench's own corner.

    Only the capacitors, the OTA's noise and the SAR comparator's noise are run. The other fields
    keep the ideal values of model.nominal, which no noise figure reads.
    """
    context = Context(Path(folder) / "noise", env["header"], env["netlist"], f"{env['corner']} noise")
    context.vref = header_value(env["header"], "vref")
    caps = capacitors(context)
    beta = feedback_factor(context)
    noise = ota_noise(context)
    sar = sar_comparator(context)
    values = caps["values"]
    ota_input = max(values["bench_ci"] / beta - values["bench_ci"] - values["bench_cs"], 0.0)
    params = model.nominal(context.vref, header_value(env["header"], "temp"))
    params.sampling = side_mean(values, INTEGRATOR["sampling"])
    params.integration = side_mean(values, INTEGRATOR["integration"])
    params.trim_units = np.array([side_mean(values, pair) for pair in TRIM])
    params.summing_parasitic = ota_input + wiring(ROOT / "netlist/ss_integrator.spice")["cwire_sump"]
    params.sar_bits = np.array([side_mean(values, pair) for pair in SAR])
    params.sar_dummy = side_mean(values, SAR_DUMMY)
    params.sar_noise = sar["noise"]
    params.ota_cycle_noise, sampled = ota_cycle_noise(params, noise)
    params.sources = {"noise_gain": noise["noise_gain"], "sampled_output_noise": sampled, "bench_feedback_factor": beta,
                      "feedback_factor": params.feedback_factor(0), "sar_preamp_gain": sar["gain"],
                      "ota_input_capacitance": ota_input}
    return params, context


def side_mean(values, pair):
    return 0.5 * (values[pair[0]] + values[pair[1]])


def assemble(vref, temperature, caps, gain, loop, residue, slew, noise, swap, timing, threshold, sar, step):
    """Parameters from the figures of the block runs."""
    values = caps["values"]
    integration_wires = wiring(ROOT / "netlist/ss_integrator.spice")
    if "cwire_sump" not in integration_wires:
        raise BlockError("no summing-node wiring in ss_integrator")

    # OTA input capacitance from the feedback factor with the bench's own Cs and Ci
    bench_cs, bench_ci = values["bench_cs"], values["bench_ci"]
    ota_input = bench_ci / loop["beta"] - bench_ci - bench_cs
    if not -0.2 * bench_cs < ota_input < 5 * bench_cs:
        raise BlockError(f"the feedback factor of {loop['beta']:.3f} gives an OTA input of {ota_input:g} F")
    ota_input = max(ota_input, 0.0)

    params = model.Parameters(
        vref=vref, temperature=temperature,
        sampling=side_mean(values, INTEGRATOR["sampling"]),
        integration=side_mean(values, INTEGRATOR["integration"]),
        trim_units=np.array([side_mean(values, pair) for pair in TRIM]),
        summing_parasitic=ota_input + integration_wires["cwire_sump"],
        sar_bits=np.array([side_mean(values, pair) for pair in SAR]),
        sar_dummy=side_mean(values, SAR_DUMMY),
        gain_outputs=gain["outputs"], gains=gain["gains"], ota_offset=gain["offset"],
        swap_outputs=swap["outputs"], swap_steps=swap["steps"],
        unity_frequency=loop["ugf_mhz"] * 1e6, phase_margin=loop["pm_deg"], slew_rate=slew[0], settling_time=slew[1],
        integration_time=PERIOD / 2 - timing["ph2_delay_ns"] * 1e-9, ota_cycle_noise=0.0,
        ph2_end_constant=step["constant"], ph2_end_odd=step["odd"], ph2_end_even=step["even"],
        dac_reference=step["reference"],
        residue_unity_frequency=residue["ugf_mhz"] * 1e6, residue_resistance=caps["residue_resistance"],
        track_time=PERIOD - 2 * timing["ph2_delay_ns"] * 1e-9,
        threshold_high=threshold, threshold_low=threshold,
        sar_offset=sar["offset"], sar_noise=sar["noise"])

    params.ota_cycle_noise, sampled = ota_cycle_noise(params, noise)
    params.sources = {"feedback_factor": params.feedback_factor(0), "bench_feedback_factor": loop["beta"],
                      "ota_input_capacitance": ota_input, "noise_gain": noise["noise_gain"],
                      "sampled_output_noise": sampled, "sar_preamp_gain": sar["gain"]}
    return params


def ota_cycle_noise(params, noise):
    """Charge noise that the OTA leaves on Ci in one integration, as volts on u.

    When Cs opens, the summing node holds beta times the output noise, and only Cs carries that
    charge away. Cp and the idle trim units stay on the summing node, so their share comes back
    in the next integration and does not add up over the cycles. Each integration therefore adds
    (Cs / Ci) beta times the output noise to u. onoise of ota_noise is the output noise of every
    device whatever its reference source, and the chop's sign applies to it.
    """
    sampled = model.sampled_noise(noise["frequencies"], noise["density"], PERIOD)
    return sampled * island_share(params), sampled


def island_share(params):
    """Part of the sampled output noise that stays on Ci after one integration: (Cs / Ci) beta."""
    return params.interstage_gain(0) * params.feedback_factor(0)


def record(params, path):
    """The parameters as JSON beside the runs that gave them, for reading after the bench."""
    fields = {}
    for name, value in vars(params).items():
        fields[name] = value.tolist() if isinstance(value, np.ndarray) else value
    Path(path).write_text(json.dumps(fields, indent=1, default=float) + "\n")


def units(caps):
    """Unit counts of every instance the mismatch draw scales by."""
    table = caps["instances"]
    return {"sampling": table["xcsp"]["mult"], "integration": table["xcip"]["mult"],
            "trim": [table[pair[0]]["mult"] for pair in TRIM], "sar": [table[pair[0]]["mult"] for pair in SAR],
            "sar_dummy": table[SAR_DUMMY[0]]["mult"]}
