"""Figures of the transistor conversions: codes read from ngspice, offset, gain error and current."""

import math
import re

from sound_step import digital

FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / 2**14
CODE_BITS = 16

_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class MeasurementError(ValueError):
    pass


def read_values(text, names):
    """The named 'name = number' lines of a log; a missing, repeated-failed or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("not measured: " + ", ".join(missing))
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise MeasurementError("not finite: " + ", ".join(bad))
    return found


def code_from_levels(levels, high):
    """Two's complement code from bit voltages, most significant first, each near 0 or near high."""
    if len(levels) != CODE_BITS:
        raise MeasurementError(f"{len(levels)} code bits, not {CODE_BITS}")
    bits = []
    for level in levels:
        if level > 0.8 * high:
            bits.append(1)
        elif level < 0.2 * high:
            bits.append(0)
        else:
            raise MeasurementError(f"a code bit sits at {level:g} V, neither 0 nor 1")
    value = int("".join(map(str, bits)), 2)
    return value - (1 << CODE_BITS) if bits[0] else value


def code_to_volts(code, vref):
    """Input at the middle of the code's bin, one count being vref/16384."""
    return (code + 0.5) * vref / 2**14


def offset_and_gain(points, vref):
    """Offset in LSB and gain error in percent from the straight line through two (input, code) points."""
    if len(points) != 2:
        raise MeasurementError("offset and gain need exactly two conversions")
    (vin_a, code_a), (vin_b, code_b) = points
    if vin_a == vin_b:
        raise MeasurementError("the two conversions have the same input")
    out_a, out_b = code_to_volts(code_a, vref), code_to_volts(code_b, vref)
    gain = (out_a - out_b) / (vin_a - vin_b)
    offset = out_a - gain * vin_a
    return offset / LSB_V, (gain - 1) * 100


def offset_of_zero(code, vref):
    """Offset in LSB of one conversion at 0 V."""
    return code_to_volts(code, vref) / LSB_V


def ideal_code(vin, vref):
    """The word of a perfect converter before rounding, 16384 vin / vref."""
    vin, vref = _finite(vin, "vin"), _finite(vref, "vref")
    if vref <= 0:
        raise MeasurementError(f"vref must be positive, got {vref:g}")
    return vin * 2**14 / vref


def held_code(coarse, held_u, vref):
    """The word before the SAR rounds it: 256 N + 512 u / vref from the coarse count and the held output."""
    held_u, vref = _finite(held_u, "held output"), _finite(vref, "vref")
    if vref <= 0:
        raise MeasurementError(f"vref must be positive, got {vref:g}")
    if isinstance(coarse, bool) or not isinstance(coarse, int) or abs(coarse) > digital.COARSE_RAIL:
        raise MeasurementError(f"coarse count {coarse!r} is not an integer within +-{digital.COARSE_RAIL}")
    return digital.COARSE_WEIGHT * coarse + digital.SAR_OFFSET * held_u / vref


def ideal_sar_word(coarse, held_u, vref):
    """The word that an ideal SAR, resolving the held output over +-vref, makes with the coarse count."""
    held_code(coarse, held_u, vref)
    return digital.code(coarse, digital.fine_code(digital.sar_search(held_u, vref)))


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return float(value)


def raw_point(text, at, tolerance=1e-12):
    """Node voltages of an ASCII ngspice raw file at the point whose time is at, by node name."""
    header, found, body = text.partition("\nValues:\n")
    if not found:
        raise MeasurementError("no Values section in the raw file")
    names = []
    in_variables = False
    for line in header.splitlines():
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) != 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise MeasurementError(f"garbled variable line: {line!r}")
            names.append((fields[1], fields[2]))
    if not names or names[0][0] != "time":
        raise MeasurementError("the raw file does not start with time")
    numbers = body.split()
    width = len(names) + 1
    if not numbers or len(numbers) % width:
        raise MeasurementError("the raw file's values do not fill whole points")
    best = None
    for start in range(0, len(numbers), width):
        try:
            row = [float(number) for number in numbers[start + 1:start + width]]
        except ValueError:
            raise MeasurementError(f"garbled value at point {numbers[start]}") from None
        if best is None or abs(row[0] - at) < abs(best[0] - at):
            best = row
    if abs(best[0] - at) > tolerance:
        raise MeasurementError(f"no point at {at:g} s; the nearest is at {best[0]:g} s")
    voltages = {}
    for (name, kind), value in zip(names[1:], best[1:]):
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasurementError("the raw file holds no node voltage")
    return voltages
