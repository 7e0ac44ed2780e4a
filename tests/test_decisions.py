import pytest

from sound_step import decisions, measure
from sound_step.decisions import Decision

HIGH = 1.8
OVERDRIVE = 0.015


def quantizer_values(cycle, u, hi, lo, threshold=0.36):
    return {f"qp{cycle}": 0.8 + u / 2, f"qn{cycle}": 0.8 - u / 2, f"qtp{cycle}": 0.8 + threshold / 2,
            f"qtn{cycle}": 0.8 - threshold / 2, f"qh{cycle}": hi, f"ql{cycle}": lo}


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
    assert decisions.wrong(decisions.quantizer_decisions(values, [5]), HIGH, 0.04) == []
    swapped = quantizer_values(5, 0.42, 0.0, HIGH)
    names = [item.name for item in decisions.wrong(decisions.quantizer_decisions(swapped, [5]), HIGH, 0.04)]
    assert names == ["hi5", "lo5"]
    # u = -0.42 V asks lo
    values = quantizer_values(6, -0.42, 0.0, HIGH)
    assert decisions.wrong(decisions.quantizer_decisions(values, [6]), HIGH, 0.04) == []
    # u = 0 asks neither, and a hi set there is wrong
    values = quantizer_values(7, 0.0, HIGH, 0.0)
    assert [item.name for item in decisions.wrong(decisions.quantizer_decisions(values, [7]), HIGH, 0.04)] == ["hi7"]


def test_wrong_decisions_found_in_either_order():
    good, bad = Decision("good", 0.1, HIGH), Decision("bad", 0.1, 0.0)
    assert decisions.wrong([good, bad], HIGH, OVERDRIVE) == [bad]
    assert decisions.wrong([bad, good], HIGH, OVERDRIVE) == [bad]


def test_closest_call_in_either_order():
    near, far = Decision("near", -0.002, 0.0), Decision("far", 0.3, HIGH)
    assert decisions.closest_call([near, far]) == near
    assert decisions.closest_call([far, near]) == near


def test_missing_or_garbled_input_fails():
    values = quantizer_values(3, 0.1, 0.0, 0.0)
    del values["qp3"]
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(values, [3])
    with pytest.raises(measure.MeasurementError):
        decisions.sar_decisions(sar_values(9, float("nan"), 0.0), [9])
    with pytest.raises(measure.MeasurementError):
        decisions.quantizer_decisions(quantizer_values(4, 0.1, 0.0, 0.0, threshold=0.0), [4])
    with pytest.raises(measure.MeasurementError):
        decisions.wrong([], HIGH, OVERDRIVE)


def test_values_from_a_log_with_a_failed_measure_fail():
    text = "sn69 = 1.0926\nsp69 = 1.0\nsq69 = failed\n"
    with pytest.raises(measure.MeasurementError):
        measure.read_values(text, decisions.sar_names(69))
