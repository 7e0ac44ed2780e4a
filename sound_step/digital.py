"""Conversion arithmetic of ss_control and an ideal loop that feeds it decisions."""

import math
import random
from typing import NamedTuple, Sequence

COARSE_CYCLES = 64
SAR_BITS = 10
SAR_LEVELS = 1 << SAR_BITS
COARSE_WEIGHT = 256
SAR_OFFSET = 512
DOUT14_GAIN = 39322
DOUT14_MIN = -8192
DOUT14_MAX = 8191
OVERRANGE_LIMIT = 13653
COARSE_RAIL = COARSE_CYCLES - 1
QUANTIZER_THRESHOLD = 0.3
CHOP_REQUEST_CYCLE = 32
FINISH_CYCLE = 76


class Decisions(NamedTuple):
    hi: tuple
    lo: tuple
    bits: tuple
    residue: float


def _integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} lies outside {low}..{high}")
    return value


def _bit(value, name):
    if isinstance(value, bool):
        return int(value)
    return _integer(value, name, 0, 1)


def _real(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TypeError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def decision(hi, lo):
    """DAC step d of one quantizer decision: +1, -1, or 0 for neither or both."""
    hi, lo = _bit(hi, "hi"), _bit(lo, "lo")
    return hi - lo


def coarse_count(hi: Sequence, lo: Sequence):
    """N from the decisions sampled at the edges that start cycles 2 to 65; the last one is not applied."""
    if len(hi) != COARSE_CYCLES or len(lo) != COARSE_CYCLES:
        raise ValueError(f"expected {COARSE_CYCLES} hi and lo decisions, got {len(hi)} and {len(lo)}")
    return sum(decision(h, l) for h, l in zip(hi[:COARSE_RAIL], lo[:COARSE_RAIL]))


def fine_code(bits: Sequence):
    """S from the SAR bits, MSB (b9) first."""
    if len(bits) != SAR_BITS:
        raise ValueError(f"expected {SAR_BITS} SAR bits, got {len(bits)}")
    s = 0
    for index, bit in enumerate(bits):
        s = 2 * s + _bit(bit, f"SAR bit {index}")
    return s


def code(n, s):
    """D = 256 N + S - 512."""
    n = _integer(n, "N", -COARSE_RAIL, COARSE_RAIL)
    s = _integer(s, "S", 0, SAR_LEVELS - 1)
    return COARSE_WEIGHT * n + s - SAR_OFFSET


def dout14(d):
    """round(0.6 D) as the RTL computes it, saturated to 14 bits."""
    d = _integer(d, "D", -(1 << 15), (1 << 15) - 1)
    rounded = (d * DOUT14_GAIN + (1 << 15)) >> 16
    return min(max(rounded, DOUT14_MIN), DOUT14_MAX)


def overrange(d, n):
    """ovr: D beyond +-13653, or the quantizer at a rail for every applied decision."""
    d = _integer(d, "D", -(1 << 15), (1 << 15) - 1)
    n = _integer(n, "N", -COARSE_RAIL, COARSE_RAIL)
    return d > OVERRANGE_LIMIT or d < -OVERRANGE_LIMIT or abs(n) == COARSE_RAIL


def chop_request(cycle):
    """The chop line of ss_control in a cycle (-1 for idle): high from cycle 32 until the last cycle."""
    cycle = _integer(cycle, "cycle", -1, FINISH_CYCLE)
    return CHOP_REQUEST_CYCLE <= cycle < FINISH_CYCLE


def chopped_integration(cycle):
    """Whether integration `cycle` (1 to 64) runs with the amplifier swapped.

    The retimer passes the request on at the end of the strobe of the cycle in which it rises,
    so the swap reaches the integration of the next cycle.
    """
    cycle = _integer(cycle, "cycle", 1, COARSE_CYCLES)
    return chop_request(cycle - 1)


def sar_search(u, vref):
    """Bits b9..b0 of an ideal SAR resolving u over +-vref, thresholds at vref*k/512."""
    u, vref = _real(u, "u"), _real(vref, "vref")
    if vref <= 0:
        raise ValueError(f"vref must be positive, got {vref}")
    s = 0
    for j in range(SAR_BITS - 1, -1, -1):
        trial = s + (1 << j)
        if u >= (trial - SAR_OFFSET) * vref / SAR_OFFSET:
            s = trial
    return tuple((s >> j) & 1 for j in range(SAR_BITS - 1, -1, -1))


def ideal_decisions(vin, vref):
    """hi/lo after each of the 64 integrations and the SAR bits of an ideal first-order loop.

    Cycle 1 integrates with d = 0, and the decision on cycle k's output is applied in cycle k + 1.
    """
    vin, vref = _real(vin, "vin"), _real(vref, "vref")
    if vref <= 0:
        raise ValueError(f"vref must be positive, got {vref}")
    u, d = 0.0, 0
    hi, lo = [], []
    for _ in range(COARSE_CYCLES):
        u += 0.5 * (vin - d * vref)
        hi.append(u > QUANTIZER_THRESHOLD * vref)
        lo.append(u < -QUANTIZER_THRESHOLD * vref)
        d = decision(hi[-1], lo[-1])
    return Decisions(tuple(hi), tuple(lo), sar_search(u, vref), u)


class Conversion(NamedTuple):
    hi: tuple
    lo: tuple
    bits: tuple
    code: int
    dout14: int
    ovr: bool


def convert(hi, lo, bits):
    """Outputs of ss_control for one set of decisions."""
    n = coarse_count(hi, lo)
    d = code(n, fine_code(bits))
    return Conversion(tuple(hi), tuple(lo), tuple(bits), d, dout14(d), overrange(d, n))


def _decisions_for(n, rng):
    """A hi/lo sequence whose applied decisions add up to n, with idle and both-high decisions mixed in."""
    steps = [1 if n > 0 else -1] * abs(n)
    steps += [rng.choice((0, 2)) for _ in range(COARSE_RAIL - len(steps))]
    rng.shuffle(steps)
    steps.append(rng.choice((-1, 0, 1, 2)))
    hi = tuple(step in (1, 2) for step in steps)
    lo = tuple(step in (-1, 2) for step in steps)
    return hi, lo


def directed_conversions(rng):
    """Codes at the saturation and over-range edges, each reached from two (N, S) pairs where possible."""
    targets = [0, 1, -1, 255, 256, -256, 13651, 13652, 13653, 13654, 16383, 16639, -16640]
    targets += [-t for t in targets if t > 0]
    conversions = []
    for target in targets:
        pairs = [(n, target + SAR_OFFSET - COARSE_WEIGHT * n) for n in range(-COARSE_RAIL, COARSE_RAIL + 1)]
        pairs = [(n, s) for n, s in pairs if 0 <= s < SAR_LEVELS]
        for n, s in (pairs[0], pairs[-1]) if len(pairs) > 1 else pairs:
            hi, lo = _decisions_for(n, rng)
            bits = tuple((s >> j) & 1 for j in range(SAR_BITS - 1, -1, -1))
            conversions.append(convert(hi, lo, bits))
    return conversions


def bench_conversions(count, seed, vref=1.2, span=1.3):
    """Directed codes, then `count` ideal conversions of inputs drawn over +-span volts."""
    _integer(count, "count", 0, 1 << 20)
    rng = random.Random(seed)
    conversions = directed_conversions(rng)
    for _ in range(count):
        found = ideal_decisions(rng.uniform(-span, span), vref)
        conversions.append(convert(found.hi, found.lo, found.bits))
    return conversions

