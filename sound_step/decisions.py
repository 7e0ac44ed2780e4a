"""Comparator decisions of a transistor conversion, judged against the comparator's input at its strobe."""

import math
from dataclasses import dataclass

from sound_step.measure import MeasurementError

# A decision is only called wrong when its input is clearly on the other side. The quantizer's
# threshold moves by tens of millivolts with the output common mode, and the SAR comparator's
# offset is 5 mV (sigma) under mismatch.
QUANTIZER_OVERDRIVE_V = 0.04
SAR_OVERDRIVE_V = 0.015


@dataclass(frozen=True)
class Decision:
    name: str
    drive: float
    level: float


def quantizer_names(cycle):
    """outp, outn, vthp and vthn at the strobe, then hi and lo as latched."""
    return [f"qp{cycle}", f"qn{cycle}", f"qtp{cycle}", f"qtn{cycle}", f"qh{cycle}", f"ql{cycle}"]


def sar_names(cycle):
    """tpn and tpp at the strobe, then sar_q as latched."""
    return [f"sn{cycle}", f"sp{cycle}", f"sq{cycle}"]


def quantizer_decisions(values, cycles):
    """Both quantizer decisions of each cycle: hi asks u above the threshold, lo asks -u above it."""
    decisions = []
    for cycle in cycles:
        outp, outn, vthp, vthn, hi, lo = (_value(values, name) for name in quantizer_names(cycle))
        u, threshold = outp - outn, vthp - vthn
        if not 0.1 < threshold < 1.0:
            raise MeasurementError(f"quantizer threshold of cycle {cycle} reads {threshold:g} V")
        decisions.append(Decision(f"hi{cycle}", u - threshold, hi))
        decisions.append(Decision(f"lo{cycle}", -u - threshold, lo))
    return decisions


def sar_decisions(values, cycles):
    """sar_q asks tpn above tpp."""
    decisions = []
    for cycle in cycles:
        tpn, tpp, level = (_value(values, name) for name in sar_names(cycle))
        decisions.append(Decision(f"sar{cycle}", tpn - tpp, level))
    return decisions


def wrong(decisions, high, overdrive):
    """Decisions whose latched level disagrees with the sign of a drive beyond the overdrive, or sits between the rails."""
    if not decisions:
        raise MeasurementError("no decisions to judge")
    if not high > 0 or not overdrive > 0:
        raise MeasurementError("the logic level and the overdrive must be positive")
    found = []
    for decision in decisions:
        if decision.level > 0.8 * high:
            bit = 1
        elif decision.level < 0.2 * high:
            bit = 0
        else:
            found.append(decision)
            continue
        if (bit == 0 and decision.drive > overdrive) or (bit == 1 and decision.drive < -overdrive):
            found.append(decision)
    return found


def closest_call(decisions):
    """The decision with the smallest input, which shows how near the check came to a call."""
    if not decisions:
        raise MeasurementError("no decisions")
    return min(decisions, key=lambda decision: abs(decision.drive))


def _value(values, name):
    if name not in values:
        raise MeasurementError(f"no value for {name}")
    value = values[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return value
