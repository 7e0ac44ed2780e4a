"""Thresholds of the two quantizer StrongARMs with the mismatch draw of a converter run."""

import math
import re
from dataclasses import dataclass

from sound_step.measure import MeasurementError

QUANTIZER = "xdut.xanalog.xquant"
COMPARATORS = ("hi", "lo")
# The testbench bisects w over this window; a threshold this close to either end was never bracketed.
WINDOW_V = (0.05, 0.95)
EDGE_V = 1e-3
MARKER = "set num_threads=1"
# The thresholds are measured after the conversions, at the common-mode shifts from vcm on a 40 mV grid
# that bracket every strobe of the run. The threshold is close to linear in the shift, and 40 mV apart
# the linear reading between points is within about 2 mV. A strobe that lies beyond 0.4 V of vcm means
# the integrator has lost its common mode, and no search is made.
GRID_V = 0.04
REACH_V = 0.4

_DRAW = re.compile(r"^@m\.(\S+)\[delvto\]\s*=\s*(\S+)", re.M | re.I)


def strongarm_devices(netlist):
    """Every MOSFET of ss_strongarm as the path of the kit's inner device, for example xm1.msky130_fd_pr__nfet_01v8_lvt."""
    match = re.search(r"^\.subckt\s+ss_strongarm\b(.*?)^\.ends", netlist, flags=re.M | re.S | re.I)
    if not match:
        raise MeasurementError("no ss_strongarm in the netlist")
    devices = []
    for line in match[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [word for word in words[1:] if word.lower().startswith("sky130_fd_pr__") and "fet" in word.lower()]
        if models:
            devices.append(f"{words[0].lower()}.m{models[0].lower()}")
    if not devices:
        raise MeasurementError("ss_strongarm has no MOSFET")
    return devices


def draw_prints(devices):
    """ngspice lines that print delvto of every StrongARM device of both comparators in the converter."""
    return [f"print @m.{QUANTIZER}.x{comparator}.{device}[delvto]" for comparator in COMPARATORS for device in devices]


def read_draw(text, devices):
    """delvto of each device by comparator, from the printout; a missing or garbled value raises."""
    found = {}
    for path, value in _DRAW.findall(text):
        try:
            found[path.lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"delvto of {path} is not a number: {value!r}") from None
    draw = {}
    for comparator in COMPARATORS:
        for device in devices:
            path = f"{QUANTIZER}.x{comparator}.{device}"
            if path not in found:
                raise MeasurementError(f"no delvto for {path}")
            if not math.isfinite(found[path]) or abs(found[path]) > 0.5:
                raise MeasurementError(f"delvto of {path} reads {found[path]!r}")
            draw[(comparator, device)] = found[path]
    return draw


def shifts_for(observed, grid=GRID_V):
    """Grid points that bracket every observed common-mode shift, two at least, in rising order."""
    values = [float(value) for value in observed]
    if not values:
        raise MeasurementError("no common-mode shift to bracket")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a common-mode shift is not a finite number")
    if max(abs(value) for value in values) > REACH_V:
        raise MeasurementError(f"a strobe sat {max(values, key=abs) * 1e3:+.1f} mV off vcm, beyond "
                               f"{REACH_V * 1e3:.0f} mV")
    low = math.floor(min(values) / grid + 1e-9)
    high = math.ceil(max(values) / grid - 1e-9)
    high = max(high, low + 1)
    return tuple(round(index * grid, 9) for index in range(low, high + 1))


def threshold_deck(template, draw, shifts):
    """The threshold testbench with the converter's draw altered into both comparators before any analysis,
    searched at the given common-mode shifts."""
    lines = template.splitlines()
    if MARKER not in lines:
        raise MeasurementError(f"the threshold testbench has no '{MARKER}' line")
    points = [index for index, line in enumerate(lines) if line.startswith("set shifts = (")]
    if len(points) != 1:
        raise MeasurementError("the threshold testbench has no single 'set shifts' line")
    lines[points[0]] = "set shifts = ( " + " ".join(f"{shift:g}" for shift in shifts) + " )"
    at = lines.index(MARKER) + 1
    alters = [f"alter @m.x{comparator}.{device}[delvto] = {value:.9g}" for (comparator, device), value in draw.items()]
    return "\n".join(lines[:at] + alters + lines[at:]) + "\n"


@dataclass(frozen=True)
class Thresholds:
    """Each comparator's threshold on its own inp - inn against the common-mode shift of its inputs from vcm."""
    shifts: tuple
    hi: tuple
    lo: tuple
    taps: float

    def threshold(self, comparator, shift):
        """Threshold in V at a common-mode shift in V, linear between the measured shifts; outside them it raises."""
        values = {"hi": self.hi, "lo": self.lo}[comparator]
        if not math.isfinite(shift) or not self.shifts[0] <= shift <= self.shifts[-1]:
            raise MeasurementError(f"common mode {shift * 1e3:+.1f} mV off vcm lies outside the measured "
                                   f"{self.shifts[0] * 1e3:+.0f} to {self.shifts[-1] * 1e3:+.0f} mV")
        for index in range(len(self.shifts) - 1):
            left, right = self.shifts[index], self.shifts[index + 1]
            if shift <= right:
                weight = (shift - left) / (right - left)
                return values[index] + weight * (values[index + 1] - values[index])
        return values[-1]

    def offset(self, comparator, shift):
        """Threshold less the tap difference, which the converter's own taps then carry."""
        return self.threshold(comparator, shift) - self.taps


def read_thresholds(text):
    """Thresholds from the testbench's printout; an unbracketed, missing or unordered value raises."""
    values = {}
    for name, value in re.findall(r"^\s*((?:shift|hi|lo)_mv_\d+|taps_mv)\s*=\s*(\S+)", text, flags=re.M):
        try:
            values[name] = float(value) * 1e-3
        except ValueError:
            raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if "taps_mv" not in values:
        raise MeasurementError("no tap difference in the threshold run")
    count = sum(1 for name in values if name.startswith("shift_mv_"))
    if count < 2:
        raise MeasurementError(f"{count} common-mode points in the threshold run")
    curves = {"shift": [], "hi": [], "lo": []}
    for index in range(count):
        for key in curves:
            name = f"{key}_mv_{index}"
            if name not in values or not math.isfinite(values[name]):
                raise MeasurementError(f"no {name} in the threshold run")
            curves[key].append(values[name])
    if any(b <= a for a, b in zip(curves["shift"], curves["shift"][1:])):
        raise MeasurementError("the common-mode points are not in rising order")
    for key in COMPARATORS:
        for shift, value in zip(curves["shift"], curves[key]):
            if not WINDOW_V[0] + EDGE_V < value < WINDOW_V[1] - EDGE_V:
                raise MeasurementError(f"the {key} threshold at {shift * 1e3:+.0f} mV reads {value * 1e3:.1f} mV, "
                                       f"at the end of the searched window")
    taps = values["taps_mv"]
    if not 0.1 < taps < 1.0:
        raise MeasurementError(f"the tap difference reads {taps:g} V")
    return Thresholds(tuple(curves["shift"]), tuple(curves["hi"]), tuple(curves["lo"]), taps)
