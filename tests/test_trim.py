import math

import pytest

from sound_step import trim

VREF = 1.2
COUNT = VREF / 2**14
TRANSITION = 0.36 / 31.5


def converter(error, transition=TRANSITION, offset=0.3, unit=1.0, calls=None, sizes=None):
    """Words of a converter whose fine part is off by `error` at code 0, with one coarse transition."""

    def convert(inputs, code):
        if calls is not None:
            calls.append(code)
        if sizes is not None:
            sizes.append(len(inputs))
        gain = (1 + error) * 400 / (400 + unit * code)
        words = []
        for vin in inputs:
            counts = vin / COUNT
            coarse = 1 if vin >= transition else 0
            words.append(math.floor(256 * coarse + gain * (counts - 256 * coarse) + offset))
        return words

    return convert


def seam(error, code, unit=1.0):
    return -256 * ((1 + error) * 400 / (400 + unit * code) - 1)


@pytest.mark.parametrize("error, code", [(0.01, 4), (-0.015, -6), (0.0, 0), (0.0175, 7)])
def test_code_and_step(error, code):
    calls, sizes = [], []
    result = trim.find_code(converter(error, calls=calls, sizes=sizes), TRANSITION, vref=VREF)
    assert result.code == code
    assert result.far_code == -8
    assert calls[0] == -8
    assert result.far_step == pytest.approx(seam(error, -8), abs=0.8)
    assert result.step == pytest.approx(seam(error, code), abs=0.4)
    assert abs(result.step) < 0.7
    assert result.conversions == sum(sizes)


def test_far_code_is_read_on_fewer_inputs():
    sizes = []

    def convert(inputs, code):
        sizes.append((code, len(inputs)))
        return converter(0.01)(inputs, code)

    trim.find_code(convert, TRANSITION, vref=VREF)
    assert sizes[0] == (-8, 2 * len(trim.FAR_OFFSETS))
    assert sizes[1][0] != -8
    assert 2 * len(trim.FAR_OFFSETS) < 2 * len(trim.OFFSETS)
    assert all(size == 2 * len(trim.OFFSETS) for _, size in sizes[1:])


def test_far_reading_is_completed_when_the_pick_is_near_it():
    calls, sizes = [], []
    result = trim.find_code(converter(-0.015, calls=calls, sizes=sizes), TRANSITION, vref=VREF)
    assert calls[:2] == [-8, -8]
    assert sizes[:2] == [4, 4]
    assert result.code == -6
    assert result.conversions == sum(sizes)


def test_step_has_the_seam_sign():
    assert trim.measure_step(converter(0.01), TRANSITION, 0, vref=VREF) == pytest.approx(-2.56, abs=0.4)
    assert trim.measure_step(converter(-0.01), TRANSITION, 0, vref=VREF) == pytest.approx(2.56, abs=0.4)


def test_step_is_corrected_for_the_slope():
    step = trim.measure_step(converter(0.02, offset=0.0), TRANSITION, 0, vref=VREF)
    assert step == pytest.approx(-5.12, abs=0.3)


def test_transition_shifted_inside_the_bracket():
    shifted = TRANSITION + 30 * COUNT
    result = trim.find_code(converter(0.01, transition=shifted), TRANSITION, vref=VREF)
    assert result.code == 4


def test_confirmation_moves_when_the_units_are_smaller():
    calls, sizes = [], []
    result = trim.find_code(converter(0.01, unit=0.8, calls=calls, sizes=sizes), TRANSITION, vref=VREF)
    assert result.code == 5
    assert calls[:2] == [-8, 3]
    assert calls[-1] == 5
    assert result.conversions == sum(sizes) == 4 + 8 * (len(calls) - 1)
    assert abs(result.step) < 0.3


def test_moves_are_bounded_and_the_code_is_read():
    for unit in (0.8, 1.0, 1.2):
        for error in (-0.012, -0.004, 0.003, 0.011):
            calls = []
            result = trim.find_code(converter(error, unit=unit, calls=calls), TRANSITION, vref=VREF)
            assert len(calls) <= 3 + trim.MOVES + 1
            assert len(set(calls[1:])) == len(calls) - 1
            assert calls[0] == -8
            assert result.code in calls
            assert result.step == pytest.approx(seam(error, result.code, unit=unit), abs=0.4)


def test_crossing_of_the_readings():
    # readings of a fine part 1 % high with the designed unit
    steps = {code: seam(0.01, code) for code in (-8, 4, 5)}
    assert trim.crossing(steps) == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(trim.TrimError, match="two codes"):
        trim.crossing({3: 0.5})


def test_sensitivity_far_from_the_units_raises():
    with pytest.raises(trim.TrimError, match="against"):
        trim.find_code(converter(0.01, unit=0.3), TRANSITION, vref=VREF)


def test_doubled_or_reversed_sensitivity_is_caught():
    with pytest.raises(trim.TrimError, match="against"):
        trim.find_code(converter(0.0), TRANSITION, vref=VREF, sensitivity=2 * trim.SENSITIVITY)
    with pytest.raises(trim.TrimError):
        trim.find_code(converter(0.005), TRANSITION, vref=VREF, sensitivity=-trim.SENSITIVITY)


def test_missed_transition_raises():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.find_code(converter(0.0, transition=TRANSITION + 200 * COUNT), TRANSITION, vref=VREF)


def test_gain_beyond_the_range_raises():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.find_code(converter(0.035), TRANSITION, vref=VREF)


@pytest.mark.parametrize("reply, message", [
    (lambda words: None, "no words"),
    (lambda words: words[:6], "6 words for 8 inputs"),
    (lambda words: words[:3] + [float(words[3]) + 0.5] + words[4:], "not an integer"),
    (lambda words: words[:2] + [math.nan] + words[3:], "nan"),
    (lambda words: words[:2] + [str(words[2])] + words[3:], "not an integer"),
    (lambda words: words[:1] + [True] + words[2:], "not an integer"),
    (lambda words: words[:-1] + [1 << 16], "outside 16 bits"),
    (lambda words: 12, "not a list"),
])
def test_garbled_readings_raise(reply, message):
    good = converter(0.0)

    def convert(inputs, code):
        return reply(good(inputs, code))

    with pytest.raises(trim.TrimError, match=message):
        trim.find_code(convert, TRANSITION, vref=VREF)
    with pytest.raises(trim.TrimError, match=message):
        trim.measure_step(convert, TRANSITION, 0, vref=VREF)


def test_dead_converter_raises():
    with pytest.raises(trim.TrimError, match="beyond any trim"):
        trim.measure_step(lambda inputs, code: [0] * len(inputs), TRANSITION, 0, vref=VREF)


def test_points_straddle_the_transition_with_sub_count_offsets():
    inputs = trim.points(TRANSITION, VREF)
    assert len(inputs) == 8
    assert inputs == sorted(inputs)
    assert inputs[3] < TRANSITION < inputs[4]
    assert inputs[1] - inputs[0] == pytest.approx(COUNT / 4)
    assert (inputs[4] - inputs[0]) / COUNT == pytest.approx(2 * trim.BRACKET_COUNTS)


@pytest.mark.parametrize("vref", [0.0, -1.2, math.inf, "1.2"])
def test_bad_reference_raises(vref):
    with pytest.raises(trim.TrimError, match="vref"):
        trim.measure_step(converter(0.0), TRANSITION, 0, vref=vref)


def test_chosen_code_is_never_far_from_the_best():
    # A trim unit 10 % larger than designed puts the first pick a code off in part of the range.
    excess = []
    for error in [index * 0.0005 for index in range(-30, 31)]:
        for offset in (0.0, 0.3, 0.55):
            result = trim.find_code(converter(error, offset=offset, unit=1.1), TRANSITION, vref=VREF)
            best = min(abs(seam(error, code, 1.1)) for code in trim.CODES)
            excess.append(abs(seam(error, result.code, 1.1)) - best)
    assert max(excess) < 0.4
