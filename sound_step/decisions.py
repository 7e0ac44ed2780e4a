"""Decisions of a transistor conversion, as the comparators latched them and as the logic registered them,
judged against the comparator's input at its strobe."""

import math
from dataclasses import dataclass

from sound_step.measure import MeasurementError

# A decision is only called wrong when its input is clearly on the other side. Each quantizer
# decision is judged against its comparator's own threshold, measured with the run's mismatch draw at
# the common mode of its strobe; the overdrive covers the error of that measurement. The SAR
# comparator is judged against zero and its offset is 5 mV (sigma) under mismatch.
QUANTIZER_OVERDRIVE_V = 0.010
SAR_OVERDRIVE_V = 0.015


@dataclass(frozen=True)
class Decision:
    name: str
    drive: float
    level: float
    threshold: float = math.nan
    shift: float = math.nan


def quantizer_names(cycle):
    """outp, outn, vthp, vthn and vcm at the strobe, then hi and lo as latched."""
    return [f"qp{cycle}", f"qn{cycle}", f"qtp{cycle}", f"qtn{cycle}", f"qc{cycle}", f"qh{cycle}", f"ql{cycle}"]


def sar_names(cycle):
    """tpn and tpp at the strobe, then sar_q as latched."""
    return [f"sn{cycle}", f"sp{cycle}", f"sq{cycle}"]


def quantizer_decisions(values, cycles, thresholds):
    """Both quantizer decisions of each cycle: hi asks u above its threshold, lo asks -u above its own.

    Each threshold is the tap difference at the strobe plus that comparator's offset from it at the
    strobe's common mode, which thresholds gives.
    """
    decisions = []
    for cycle in cycles:
        outp, outn, vthp, vthn, vcm, hi, lo = (_value(values, name) for name in quantizer_names(cycle))
        u, taps = outp - outn, vthp - vthn
        if not 0.1 < taps < 1.0:
            raise MeasurementError(f"quantizer taps of cycle {cycle} read {taps:g} V apart")
        shift = (outp + outn) / 2 - vcm
        for name, drive, level in (("hi", u, hi), ("lo", -u, lo)):
            threshold = taps + thresholds.offset(name, shift)
            decisions.append(Decision(f"{name}{cycle}", drive - threshold, level, threshold, shift))
    return decisions


def strobe_shifts(values, cycles):
    """Common mode of the integrator's outputs off vcm at each quantizer strobe."""
    shifts = []
    for cycle in cycles:
        outp, outn, _, _, vcm, _, _ = (_value(values, name) for name in quantizer_names(cycle))
        shifts.append((outp + outn) / 2 - vcm)
    return shifts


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


def closest_call(decisions, prefix=""):
    """The decision with the smallest input, which shows how near the check came to a call; a prefix picks one comparator."""
    chosen = [decision for decision in decisions if decision.name.startswith(prefix)]
    if not chosen:
        raise MeasurementError(f"no decisions{' of ' + prefix if prefix else ''}")
    return min(chosen, key=lambda decision: abs(decision.drive))


def _value(values, name):
    if name not in values:
        raise MeasurementError(f"no value for {name}")
    value = values[name]
    if not isinstance(value, float) or not math.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number: {value!r}")
    return value


# registered bits

COARSE_STEP = 256
FINE_OFFSET = 512
SAR_REGISTER_BITS = 9


@dataclass(frozen=True)
class Step:
    """A quantizer decision as the DAC selection that the logic registered from it."""
    name: str
    step: int
    hi_drive: float
    lo_drive: float


def step_names(cycle):
    """dac_up, dac_dn and dac_zr in the cycle after the strobe of the given cycle."""
    return [f"du{cycle}", f"dd{cycle}", f"dz{cycle}"]


def register_names():
    """sar_up8 to sar_up0 once every SAR bit but the last is registered."""
    return [f"ru{bit}" for bit in range(SAR_REGISTER_BITS - 1, -1, -1)]


def logic_bit(values, name, high):
    """A logic output read between clock edges; a level between the rails means the bench cannot read it."""
    level = _value(values, name)
    if not high > 0:
        raise MeasurementError("the logic level must be positive")
    if level > 0.8 * high:
        return 1
    if level < 0.2 * high:
        return 0
    raise MeasurementError(f"{name} reads {level:g} V, neither 0 nor 1")


def registered_steps(values, cycles, high, thresholds):
    """The step registered from each cycle's quantizer decisions, with the comparator inputs at its strobe."""
    steps = []
    for cycle in cycles:
        up, down, zero = (logic_bit(values, name, high) for name in step_names(cycle))
        if up + down + zero != 1:
            raise MeasurementError(f"the DAC selection after cycle {cycle} reads up {up}, down {down}, zero {zero}")
        (hi, lo) = quantizer_decisions(values, [cycle], thresholds)
        steps.append(Step(f"step{cycle}", up - down, hi.drive, lo.drive))
    return steps


def wrong_steps(steps, overdrive):
    """Steps that no pair of hi and lo allowed by the comparator inputs can make.

    An up step needs hi and not lo, a down step lo and not hi, and a zero step both equal.
    """
    if not steps:
        raise MeasurementError("no registered steps to judge")
    if not overdrive > 0:
        raise MeasurementError("the overdrive must be positive")
    made = {1: {(1, 0)}, -1: {(0, 1)}, 0: {(0, 0), (1, 1)}}
    found = []
    for step in steps:
        if step.step not in made:
            raise MeasurementError(f"{step.name} is a step of {step.step}")
        pairs = {(hi, lo) for hi in _allowed(step.hi_drive, overdrive) for lo in _allowed(step.lo_drive, overdrive)}
        if not pairs & made[step.step]:
            found.append(step)
    return found


def register_decisions(values, cycles, high):
    """The SAR bits in sar_up, most significant first, each judged against its own cycle's input."""
    cycles = list(cycles)
    if len(cycles) != SAR_REGISTER_BITS:
        raise MeasurementError(f"{len(cycles)} SAR cycles for {SAR_REGISTER_BITS} register bits")
    decisions = []
    for cycle, name in zip(cycles, register_names()):
        bit = logic_bit(values, name, high)
        (compared,) = sar_decisions(values, [cycle])
        decisions.append(Decision(f"reg{cycle}", compared.drive, bit * high))
    return decisions


def code_of(steps, register, high, last):
    """D = 256 N + S - 512 from the registered steps, the sar_up bits and the last bit."""
    coarse = sum(step.step for step in steps)
    fine = 0
    for decision in register:
        fine = 2 * fine + (1 if decision.level > high / 2 else 0)
    return COARSE_STEP * coarse + 2 * fine + last - FINE_OFFSET


def last_bit(code, steps, register, high):
    """The bit that the code carries beyond the registered ones; a code they cannot make raises."""
    last = code - code_of(steps, register, high, 0)
    if last not in (0, 1):
        coarse = sum(step.step for step in steps)
        bits = "".join("1" if decision.level > high / 2 else "0" for decision in register)
        raise MeasurementError(f"code {code} cannot come from the registered bits (N = {coarse}, sar_up = {bits})")
    return last


def _allowed(drive, overdrive):
    if drive > overdrive:
        return (1,)
    if drive < -overdrive:
        return (0,)
    return (0, 1)


# chopper state

# ss_chop retimes the chop request with a flip-flop clocked by the delayed strobe. The request rises
# in cycle 32 and the swap follows that cycle's strobe, so the retimed line must be low through
# cycle 31 and in the first half of cycle 32, and high from the end of cycle 32 to the end of cycle 75.
# A latch that leaves its state in a quiet time step swaps the amplifier where no swap belongs.
CHOP_CYCLE = 32
CHOP_LAST_CYCLE = 75


def chop_names(cycle):
    """The retimed chop line 150 ns after the rising edge and 2 ns before the next one."""
    return [f"chm{cycle}", f"che{cycle}"]


def chop_expected(cycle):
    """Levels (0 or 1) the retimed chop line must hold at the two reads of a cycle."""
    if not 1 <= cycle <= CHOP_LAST_CYCLE:
        raise MeasurementError(f"cycle {cycle} has no expected chopper state")
    if cycle < CHOP_CYCLE:
        return (0, 0)
    if cycle == CHOP_CYCLE:
        return (0, 1)
    return (1, 1)


def wrong_chop_states(values, cycles, high):
    """Reads of the retimed chop line that sit between the rails or on the wrong rail."""
    if not high > 0:
        raise MeasurementError("the logic level must be positive")
    found = []
    for cycle in cycles:
        for name, expected in zip(chop_names(cycle), chop_expected(cycle)):
            level = _value(values, name)
            if expected == 1 and level > 0.8 * high or expected == 0 and level < 0.2 * high:
                continue
            found.append(f"{name} {level:.2f} V")
    return found
