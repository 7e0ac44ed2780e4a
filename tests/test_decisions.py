import pytest

from sound_step import decisions, measure
from sound_step.decisions import Decision
from sound_step.thresholds import Thresholds

HIGH = 1.8
OVERDRIVE = 0.015
QUANTIZER_OVERDRIVE = decisions.QUANTIZER_OVERDRIVE_V
# both comparators exactly at the taps at every common mode
EXACT = Thresholds((-0.1, 0.1), (0.36, 0.36), (0.36, 0.36), 0.36)
# hi rises by 2 mV and lo by 1 mV for each mV that the common mode falls, lo 20 mV low at vcm
SLOPED = Thresholds((-0.1, 0.0, 0.1), (0.56, 0.36, 0.16), (0.44, 0.34, 0.24), 0.36)


def quantizer_values(cycle, u, hi, lo, threshold=0.36, cm=0.0):
    return {f"qp{cycle}": 0.8 + cm + u / 2, f"qn{cycle}": 0.8 + cm - u / 2, f"qtp{cycle}": 0.8 + threshold / 2,
            f"qtn{cycle}": 0.8 - threshold / 2, f"qc{cycle}": 0.8, f"qh{cycle}": hi, f"ql{cycle}": lo}


def sar_values(cycle, drive, level):
    return {f"sn{cycle}": 1.0 + drive, f"sp{cycle}": 1.0, f"sq{cycle}": level}


def test_right_decisions_pass():
    found = decisions.wrong([Decision("a", 0.05, HIGH), Decision("b", -0.05, 0.0)], HIGH, OVERDRIVE)
    assert found == []


def test_the_failing_sar_decision_is_caught():
    # +92.6 mV on the SAR comparator that latched 0
    values = sar_values(69, 0.0926, 0.02) | sar_values(70, -0.03, 0.0)
    found = decisions.wrong(decisions.sar_decisions(values, [69, 70]), HIGH, OVERDRIVE)
    assert [item.name for item in found] == ["sar69"]


def test_inputs_inside_the_overdrive_are_not_judged():
    found = decisions.wrong([Decision("a", 0.014, 0.0), Decision("b", -0.014, HIGH)], HIGH, OVERDRIVE)
    assert found == []
    found = decisions.wrong([Decision("a", 0.016, 0.0), Decision("b", -0.016, HIGH)], HIGH, OVERDRIVE)
    assert len(found) == 2


def test_a_level_between_the_rails_is_wrong():
    found = decisions.wrong([Decision("a", 0.2, 0.9 * HIGH / 2)], HIGH, OVERDRIVE)
    assert len(found) == 1


def test_quantizer_sign_of_each_comparator():
    # u = +0.42 V is above the 0.36 V threshold: hi must be 1 and lo 0
    values = quantizer_values(5, 0.42, HIGH, 0.0)
    assert decisions.wrong(decisions.quantizer_decisions(values, [5], EXACT), HIGH, QUANTIZER_OVERDRIVE) == []
    swapped = quantizer_values(5, 0.42, 0.0, HIGH)
    names = [item.name for item in decisions.wrong(decisions.quantizer_decisions(swapped, [5], EXACT), HIGH, QUANTIZER_OVERDRIVE)]
    assert names == ["hi5", "lo5"]
    # u = -0.42 V asks lo
    values = quantizer_values(6, -0.42, 0.0, HIGH)
    assert decisions.wrong(decisions.quantizer_decisions(values, [6], EXACT), HIGH, QUANTIZER_OVERDRIVE) == []
    # u = 0 asks neither, and a hi set there is wrong
    values = quantizer_values(7, 0.0, HIGH, 0.0)
    assert [item.name for item in decisions.wrong(decisions.quantizer_decisions(values, [7], EXACT), HIGH, QUANTIZER_OVERDRIVE)] == ["hi7"]


def test_wrong_decisions_found_in_either_order():
    good, bad = Decision("good", 0.1, HIGH), Decision("bad", 0.1, 0.0)
    assert decisions.wrong([good, bad], HIGH, OVERDRIVE) == [bad]
    assert decisions.wrong([bad, good], HIGH, OVERDRIVE) == [bad]


def test_closest_call_in_either_order():
    near, far = Decision("near", -0.002, 0.0), Decision("far", 0.3, HIGH)
    assert decisions.closest_call([near, far]) == near
    assert decisions.closest_call([far, near]) == near


def test_closest_call_of_one_comparator():
    hi, lo = Decision("hi3", 0.05, HIGH), Decision("lo3", 0.001, 0.0)
    assert decisions.closest_call([hi, lo], "hi") == hi
    assert decisions.closest_call([lo, hi], "lo") == lo
    with pytest.raises(measure.MeasurementError):
        decisions.closest_call([hi, lo], "sar")


def test_each_comparator_is_judged_on_its_own_threshold():
    # at vcm hi sits at 0.36 V and lo at 0.34 V: u = -0.355 V asks lo, which the taps alone would not
    (hi, lo) = decisions.quantizer_decisions(quantizer_values(2, -0.355, 0.0, HIGH), [2], SLOPED)
    assert hi.threshold == pytest.approx(0.36) and lo.threshold == pytest.approx(0.34)
    assert lo.drive == pytest.approx(0.015)
    assert decisions.wrong([hi, lo], HIGH, QUANTIZER_OVERDRIVE) == []
    found = decisions.wrong(decisions.quantizer_decisions(quantizer_values(2, -0.355, 0.0, 0.0), [2], SLOPED),
                            HIGH, QUANTIZER_OVERDRIVE)
    assert [item.name for item in found] == ["lo2"]


def test_threshold_follows_the_common_mode_with_its_sign():
    # common mode 30 mV low: hi at 0.42 V, so hi = 0 on u = 0.40 V is right and on u = 0.44 V wrong
    (hi, _) = decisions.quantizer_decisions(quantizer_values(4, 0.40, 0.0, 0.0, cm=-0.03), [4], SLOPED)
    assert hi.shift == pytest.approx(-0.03)
    assert hi.threshold == pytest.approx(0.42)
    assert decisions.wrong([hi], HIGH, QUANTIZER_OVERDRIVE) == []
    (hi, _) = decisions.quantizer_decisions(quantizer_values(4, 0.44, 0.0, 0.0, cm=-0.03), [4], SLOPED)
    assert hi.drive == pytest.approx(0.02)
    assert decisions.wrong([hi], HIGH, QUANTIZER_OVERDRIVE) == [hi]
    # common mode 30 mV high: hi at 0.30 V, so hi = 0 on u = 0.33 V is wrong
    (hi, _) = decisions.quantizer_decisions(quantizer_values(4, 0.33, 0.0, 0.0, cm=0.03), [4], SLOPED)
    assert decisions.wrong([hi], HIGH, QUANTIZER_OVERDRIVE) == [hi]


def test_ignored_inputs_of_a_high_threshold_are_not_wrong():
    # hi 90 mV above the taps at a common mode 30 mV low, as in a mismatch sample: inputs of +44.6 to
    # +94.5 mV over the taps that hi ignored are right, and the same inputs against the taps alone are wrong
    raised = Thresholds((-0.06, 0.0), (0.51, 0.39), (0.36, 0.36), 0.36)
    values = {}
    for cycle, over in zip(range(24, 27), (0.0446, 0.07, 0.0945)):
        values |= quantizer_values(cycle, 0.36 + over, 0.0, 0.0, cm=-0.0302)
    cycles = range(24, 27)
    assert decisions.wrong(decisions.quantizer_decisions(values, cycles, raised), HIGH, QUANTIZER_OVERDRIVE) == []
    found = decisions.wrong(decisions.quantizer_decisions(values, cycles, EXACT), HIGH, QUANTIZER_OVERDRIVE)
    assert [item.name for item in found] == ["hi24", "hi25", "hi26"]


def test_common_mode_outside_the_measured_span_fails():
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(quantizer_values(4, 0.1, 0.0, 0.0, cm=-0.15), [4], SLOPED)


def test_missing_or_garbled_input_fails():
    values = quantizer_values(3, 0.1, 0.0, 0.0)
    del values["qp3"]
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(values, [3], EXACT)
    values = quantizer_values(3, 0.1, 0.0, 0.0)
    del values["qc3"]
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(values, [3], EXACT)
    with pytest.raises(measure.MeasurementError):
        decisions.sar_decisions(sar_values(9, float("nan"), 0.0), [9])
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(quantizer_values(4, 0.1, 0.0, 0.0, threshold=0.0), [4], EXACT)
    with pytest.raises(measure.MeasurementError):
        decisions.wrong([], HIGH, OVERDRIVE)


def test_values_from_a_log_with_a_failed_measure_fail():
    text = "sn69 = 1.0926\nsp69 = 1.0\nsq69 = failed\n"
    with pytest.raises(measure.MeasurementError):
        measure.read_values(text, decisions.sar_names(69))


# registered bits

LINE = {1: (HIGH, 0.0, 0.0), -1: (0.0, HIGH, 0.0), 0: (0.0, 0.0, HIGH)}


def step_values(cycle, u, step):
    """Quantizer inputs of a cycle and the DAC selection that the logic showed in the next one."""
    values = quantizer_values(cycle, u, 0.0, 0.0)
    return values | dict(zip(decisions.step_names(cycle), LINE[step]))


def register_values(bits, drives):
    """sar_up8 to sar_up0 and the SAR inputs of cycles 66 to 75."""
    values = {name: HIGH * bit for name, bit in zip(decisions.register_names(), bits)}
    for cycle, drive in zip(range(66, 76), drives):
        values |= sar_values(cycle, drive, 0.0)
    return values


def test_registered_steps_follow_the_selection_lines():
    values = step_values(2, 0.5, 1) | step_values(3, -0.5, -1) | step_values(4, 0.0, 0)
    steps = decisions.registered_steps(values, [2, 3, 4], HIGH, EXACT)
    assert [(step.name, step.step) for step in steps] == [("step2", 1), ("step3", -1), ("step4", 0)]
    assert steps[0].hi_drive == pytest.approx(0.14)
    assert steps[0].lo_drive == pytest.approx(-0.86)
    assert decisions.wrong_steps(steps, QUANTIZER_OVERDRIVE) == []


def test_wrong_steps_with_sign():
    # u = +0.5 V asks an up step, u = -0.5 V a down step, u = 0 a zero step
    cases = [(0.5, -1), (0.5, 0), (-0.5, 1), (-0.5, 0), (0.0, 1), (0.0, -1)]
    for u, step in cases:
        steps = decisions.registered_steps(step_values(7, u, step), [7], HIGH, EXACT)
        assert decisions.wrong_steps(steps, QUANTIZER_OVERDRIVE) == steps, (u, step)


def test_steps_inside_the_overdrive_are_not_judged():
    # u 8 mV above the 0.36 V threshold may give an up or a zero step, 12 mV above only an up step
    for step in (1, 0):
        steps = decisions.registered_steps(step_values(9, 0.368, step), [9], HIGH, EXACT)
        assert decisions.wrong_steps(steps, QUANTIZER_OVERDRIVE) == []
    steps = decisions.registered_steps(step_values(9, 0.372, 0), [9], HIGH, EXACT)
    assert len(decisions.wrong_steps(steps, QUANTIZER_OVERDRIVE)) == 1
    steps = decisions.registered_steps(step_values(9, -0.368, 0), [9], HIGH, EXACT)
    assert decisions.wrong_steps(steps, QUANTIZER_OVERDRIVE) == []


def test_wrong_steps_found_in_either_order():
    values = step_values(2, 0.5, 1) | step_values(3, 0.5, -1)
    good, bad = decisions.registered_steps(values, [2, 3], HIGH, EXACT)
    assert decisions.wrong_steps([good, bad], QUANTIZER_OVERDRIVE) == [bad]
    assert decisions.wrong_steps([bad, good], QUANTIZER_OVERDRIVE) == [bad]


def test_garbled_or_missing_selection_fails():
    values = step_values(5, 0.5, 1)
    values["dd5"] = HIGH
    with pytest.raises(measure.MeasurementError):
        decisions.registered_steps(values, [5], HIGH, EXACT)
    values = step_values(5, 0.5, 0)
    values["dz5"] = 0.0
    with pytest.raises(measure.MeasurementError):
        decisions.registered_steps(values, [5], HIGH, EXACT)
    values = step_values(5, 0.5, 1)
    values["du5"] = HIGH / 2
    with pytest.raises(measure.MeasurementError):
        decisions.registered_steps(values, [5], HIGH, EXACT)
    values = step_values(5, 0.5, 1)
    del values["dz5"]
    with pytest.raises(measure.MeasurementError):
        decisions.registered_steps(values, [5], HIGH, EXACT)
    with pytest.raises(measure.MeasurementError):
        decisions.wrong_steps([], QUANTIZER_OVERDRIVE)


def test_register_bits_keep_their_cycles():
    # sar_up8 holds cycle 66, sar_up0 cycle 74
    bits = [1, 0, 0, 0, 0, 0, 0, 0, 0]
    drives = [0.1] + [-0.1] * 9
    register = decisions.register_decisions(register_values(bits, drives), range(66, 75), HIGH)
    assert [item.name for item in register] == [f"reg{cycle}" for cycle in range(66, 75)]
    assert decisions.wrong(register, HIGH, OVERDRIVE) == []
    reversed_bits = register_values(bits[::-1], drives)
    found = decisions.wrong(decisions.register_decisions(reversed_bits, range(66, 75), HIGH), HIGH, OVERDRIVE)
    assert [item.name for item in found] == ["reg66", "reg74"]


def test_register_needs_every_bit():
    values = register_values([0] * 9, [0.1] * 10)
    with pytest.raises(measure.MeasurementError):
        decisions.register_decisions(values, range(66, 74), HIGH)
    del values["ru3"]
    with pytest.raises(measure.MeasurementError):
        decisions.register_decisions(values, range(66, 75), HIGH)


def test_code_of_the_registered_bits():
    # N = +2 from three up steps and one down step, sar_up = 100000011 (259), last bit 1
    values = step_values(2, 0.5, 1) | step_values(3, 0.5, 1) | step_values(4, -0.5, -1) | step_values(5, 0.5, 1)
    values |= step_values(6, 0.0, 0)
    steps = decisions.registered_steps(values, range(2, 7), HIGH, EXACT)
    register = decisions.register_decisions(register_values([1, 0, 0, 0, 0, 0, 0, 1, 1], [0.0] * 10), range(66, 75), HIGH)
    code = 256 * 2 + (2 * 259 + 1) - 512
    assert decisions.code_of(steps, register, HIGH, 1) == code == 519
    assert decisions.last_bit(code, steps, register, HIGH) == 1
    assert decisions.last_bit(code - 1, steps, register, HIGH) == 0
    # a coarse count of -2 gives a code 1024 lower
    negative = decisions.registered_steps(values | step_values(2, -0.5, -1) | step_values(3, -0.5, -1), range(2, 7), HIGH, EXACT)
    assert decisions.code_of(negative, register, HIGH, 1) == code - 1024


def test_a_code_the_registered_bits_cannot_make_fails():
    # the case of mismatch sample 7: the register gives S = 512 and the code reads 128
    values = step_values(2, 0.0, 0)
    steps = decisions.registered_steps(values, [2], HIGH, EXACT)
    register = decisions.register_decisions(register_values([1] + [0] * 8, [0.0] * 10), range(66, 75), HIGH)
    assert decisions.last_bit(0, steps, register, HIGH) == 0
    for code in (128, 2, -1, 256):
        with pytest.raises(measure.MeasurementError):
            decisions.last_bit(code, steps, register, HIGH)


def test_strobe_common_mode_is_read_off_the_tap():
    values = {"qp3": 1.05, "qn3": 0.51, "qtp3": 0.98, "qtn3": 0.62, "qc3": 0.8, "qh3": 1.8, "ql3": 0.0,
              "qp4": 0.62, "qn4": 0.94, "qtp4": 0.98, "qtn4": 0.62, "qc4": 0.8, "qh4": 0.0, "ql4": 0.0}
    assert decisions.strobe_shifts(values, [3, 4]) == pytest.approx([-0.02, -0.02])
    values["qc4"] = 0.77
    assert decisions.strobe_shifts(values, [4, 3]) == pytest.approx([0.01, -0.02])
    del values["qc3"]
    with pytest.raises(measure.MeasurementError):
        decisions.strobe_shifts(values, [3])


def chop_values(cycles, flipped=(), level=None):
    values = {}
    for cycle in cycles:
        for name, expected in zip(decisions.chop_names(cycle), decisions.chop_expected(cycle)):
            values[name] = (1 - expected if name in flipped else expected) * HIGH
    if level is not None:
        values[level[0]] = level[1]
    return values


def test_chopper_held_in_every_cycle():
    cycles = range(1, 76)
    assert decisions.wrong_chop_states(chop_values(cycles), cycles, HIGH) == []
    assert decisions.chop_expected(31) == (0, 0)
    assert decisions.chop_expected(32) == (0, 1)
    assert decisions.chop_expected(65) == (1, 1)


def test_a_chopper_that_swaps_back_is_caught_in_either_direction():
    cycles = range(1, 76)
    found = decisions.wrong_chop_states(chop_values(cycles, flipped=("chm65",)), cycles, HIGH)
    assert found == ["chm65 0.00 V"]
    found = decisions.wrong_chop_states(chop_values(cycles, flipped=("che12", "chm32")), cycles, HIGH)
    assert found == ["che12 1.80 V", "chm32 1.80 V"]
    found = decisions.wrong_chop_states(chop_values(cycles, level=("che40", 0.9)), cycles, HIGH)
    assert found == ["che40 0.90 V"]


def test_chopper_reads_missing_or_outside_the_conversion_fail():
    with pytest.raises(measure.MeasurementError):
        decisions.wrong_chop_states({"chm3": 0.0}, [3], HIGH)
    with pytest.raises(measure.MeasurementError):
        decisions.chop_expected(76)
    with pytest.raises(measure.MeasurementError):
        decisions.wrong_chop_states(chop_values([5], level=("chm5", float("nan"))), [5], HIGH)
