"""Production trim of the interstage gain, from the seam step the tester measures at one coarse transition."""

import math
import numbers
from dataclasses import dataclass, field

from scipy import optimize, stats

from sound_step import digital

SAMPLING_UNITS = 200
FIXED_UNITS = 392
MIDDLE_UNITS = 8
CODES = range(-8, 8)
COUNTS_PER_VREF = 2**14
WORD_LIMIT = 1 << 15

# One code adds one unit to the 400 of Ci, so the fine part moves by 1/400 and the seam step,
# 256 counts of fine part at each coarse transition, by 0.64 counts a code.
SENSITIVITY = digital.COARSE_WEIGHT / (FIXED_UNITS + MIDDLE_UNITS)

# Each point sits 48 counts (3.5 mV at 1.2 V) from the nominal transition. A quantizer threshold
# 47 mV off moves the transition beside 0 V by 1.5 mV, and an input offset of 16 LSB by 2 mV.
BRACKET_COUNTS = 48
OFFSETS = (0.0, 0.25, 0.5, 0.75)

# The far code's reading only gives the sign and size of a large step and one end of the line, so
# it takes two offsets a point. Its grain of 0.8 counts at 8 codes from the crossing moves the line's
# zero by about a tenth of a code, while the readings near zero keep the quarter count.
FAR_OFFSETS = (0.0, 0.5)

# A point is read to a quarter count, and the slope correction scales the difference of two points
# by 256 / (256 - 96), so a step reads in grains of 0.4 counts. A code whose step reads within half a
# code less half a grain of zero is the best one. Otherwise the next code toward zero is read too and
# the smaller step kept, because a grain's error near half a code could leave one code from the best.
GRAIN = digital.COARSE_WEIGHT / (digital.COARSE_WEIGHT - 2 * BRACKET_COUNTS) / len(OFFSETS)
MOVES = 2

# A seam step beyond 16 counts is a gain 6 % off, far outside the trim range, so it means that
# the points do not straddle exactly one transition or that the conversions are not working.
STEP_LIMIT = 16.0
RANGE_SLACK = 1.0
CHECK_SPAN = 4
CHECK_FACTOR = 1.5


class TrimError(Exception):
    pass


@dataclass
class Result:
    code: int
    far_code: int
    far_step: float
    step: float
    conversions: int
    steps: dict = field(default_factory=dict)


def nominal_transition(vref):
    """Input where the ideal loop's coarse count first steps from 0 to 1, the transition that the tester uses."""
    def coarse(vin):
        found = digital.ideal_decisions(vin, vref)
        return digital.coarse_count(found.hi, found.lo)

    low, high = 0.0, 0.1 * vref
    if coarse(low) != 0 or coarse(high) < 1:
        raise TrimError("the ideal loop has no transition from 0 to 1 below 0.1 of vref")
    # The count is a step function, so the root of count - 1/2 is the transition itself.
    return optimize.bisect(lambda vin: coarse(vin) - 0.5, low, high, xtol=1e-15, rtol=1e-15, maxiter=200)


def points(transition_volts, vref, offsets=OFFSETS):
    """The inputs of one measurement: the sub-count offsets below the transition, then the same above."""
    count = vref / COUNTS_PER_VREF
    below = transition_volts - BRACKET_COUNTS * count
    above = transition_volts + BRACKET_COUNTS * count
    return [below + offset * count for offset in offsets] + [above + offset * count for offset in offsets]


def _words(words, inputs, code):
    if words is None:
        raise TrimError(f"code {code}: the converter returned no words for {len(inputs)} inputs")
    try:
        words = list(words)
    except TypeError:
        raise TrimError(f"code {code}: the converter returned {words!r}, not a list of words") from None
    if len(words) != len(inputs):
        raise TrimError(f"code {code}: the converter returned {len(words)} words for {len(inputs)} inputs")
    for vin, word in zip(inputs, words):
        if isinstance(word, bool) or not isinstance(word, numbers.Integral):
            raise TrimError(f"code {code}: the word read at {vin:+.6f} V is {word!r}, not an integer")
        if not -WORD_LIMIT <= word < WORD_LIMIT:
            raise TrimError(f"code {code}: the word read at {vin:+.6f} V is {word}, outside 16 bits")
    return [int(word) for word in words]


def _check(transition_volts, vref):
    for name, value in (("transition_volts", transition_volts), ("vref", vref)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise TrimError(f"{name} must be a finite number, got {value!r}")
    if vref <= 0:
        raise TrimError(f"vref must be positive, got {vref}")


def _read(convert, transition_volts, code, vref, offsets):
    """Words at the points of the given offsets, below the transition and above it."""
    inputs = points(transition_volts, vref, offsets)
    words = _words(convert(inputs, code), inputs, code)
    half = len(offsets)
    return words[:half], words[half:]


def _seam(code, below, above):
    """Seam step in counts from the words of both points at one code."""
    apart = 2 * BRACKET_COUNTS
    difference = sum(above) / len(above) - sum(below) / len(below)

    # Slope correction. Between transitions the word follows the input with the fine part's own
    # gain 1 + e, and the seam step is -256 e, so both come out of the one difference.
    weight = digital.COARSE_WEIGHT
    step = weight * (difference - apart) / (weight - apart)
    if abs(step) > STEP_LIMIT:
        raise TrimError(f"code {code}: the seam step reads {step:+.2f} counts (words {below} below and {above} above), "
                        f"beyond any trim; check that the points straddle one transition")
    return step


def crossing(steps):
    """Code where the line through the readings, in 1 / (1 - step / 256), gives no seam."""
    weight = digital.COARSE_WEIGHT
    codes = sorted(steps)
    if len(codes) < 2:
        raise TrimError("a crossing needs readings at two codes or more")
    line = stats.linregress(codes, [1 / (1 - steps[code] / weight) for code in codes])
    if line.slope == 0 or not math.isfinite(line.slope):
        raise TrimError("the seam step does not change with the trim code")
    return (1 - line.intercept) / line.slope


def measure_step(convert, transition_volts, code, *, vref):
    """Seam step in counts at one trim code, from 8 conversions in one call of convert."""
    _check(transition_volts, vref)
    return _seam(code, *_read(convert, transition_volts, code, vref, OFFSETS))


def find_code(convert, transition_volts, *, vref, sensitivity=SENSITIVITY, codes=CODES, expected=0):
    """Trim code whose seam step is smallest: measured at the far code, picked, confirmed and if need be moved."""
    _check(transition_volts, vref)
    if isinstance(sensitivity, bool) or not isinstance(sensitivity, numbers.Real) or not math.isfinite(sensitivity) \
            or sensitivity == 0:
        raise TrimError(f"sensitivity must be a finite nonzero number of counts a code, got {sensitivity!r}")
    codes = sorted(set(codes))
    if not codes or not all(isinstance(code, numbers.Integral) and not isinstance(code, bool) for code in codes):
        raise TrimError(f"codes must be integers, got {codes!r}")
    steps = {}
    read = {}

    def measure(code, offsets=OFFSETS):
        taken = read.get(code, {"below": [], "above": [], "offsets": []})
        missing = [offset for offset in offsets if offset not in taken["offsets"]]
        if not missing:
            return steps[code]
        more_below, more_above = _read(convert, transition_volts, code, vref, missing)
        taken = {"below": taken["below"] + more_below, "above": taken["above"] + more_above,
                 "offsets": taken["offsets"] + missing}
        read[code] = taken
        steps[code] = _seam(code, taken["below"], taken["above"])
        return steps[code]

    def pick(far_step):
        target = far - far_step / sensitivity
        if not codes[0] - RANGE_SLACK <= target <= codes[-1] + RANGE_SLACK:
            raise TrimError(f"the seam step of {far_step:+.2f} counts at code {far} asks for code {target:+.1f}, "
                            f"outside the trim range {codes[0]}..{codes[-1]}")
        return min(codes, key=lambda candidate: (abs(candidate - target), candidate))

    # From the far code. A pick near the far code leaves the line short, so the far reading is then
    # completed to every offset before the pick is taken again.
    far = max(codes, key=lambda code: abs(code - expected))
    far_step = measure(far, FAR_OFFSETS)
    code = pick(far_step)
    if abs(code - far) < CHECK_SPAN:
        far_step = measure(far)
        code = pick(far_step)

    # Confirmation
    if code not in steps:
        measure(code)
    if abs(code - far) >= CHECK_SPAN:
        seen = (steps[code] - far_step) / (code - far)
        if not 1 / CHECK_FACTOR <= seen / sensitivity <= CHECK_FACTOR:
            raise TrimError(f"the seam step moved {seen:+.3f} counts a code from code {far} to code {code}, "
                            f"against {sensitivity:+.3f} by design; the points may not straddle the transition")

    # Fit and move
    # The fine part's gain is 400 / (400 + u * code) times its error, so 1 / (1 - step / 256) is a straight
    # line in the code. A line through every reading weighs the far code's large step against the grain of
    # the reading near zero, and the code nearest its crossing is read before it is taken. A crossing halfway
    # between two codes takes the one nearer the expected code.
    for _ in range(MOVES + 1):
        best = min(codes, key=lambda candidate: (abs(candidate - crossing(steps)), abs(candidate - expected), candidate))
        if best in steps:
            break
        measure(best)
    chosen = min(steps, key=lambda candidate: (abs(candidate - crossing(steps)), abs(candidate - expected), candidate))
    return Result(code=chosen, far_code=far, far_step=far_step, step=steps[chosen],
                  conversions=sum(2 * len(taken["offsets"]) for taken in read.values()),
                  steps=dict(steps))
