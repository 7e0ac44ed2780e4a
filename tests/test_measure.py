from pathlib import Path

import pytest

from sound_step import measure

VREF = 1.2
COUNT = VREF / 2**14


def code_of(vin, offset_v=0.0, gain=1.0):
    return int((vin * gain + offset_v) // COUNT)


def test_ideal_pair_has_no_offset_or_gain_error():
    points = [(0.9, code_of(0.9)), (-0.9, code_of(-0.9))]
    offset, gain_error = measure.offset_and_gain(points, VREF)
    assert abs(offset) < 0.7
    assert abs(gain_error) < 0.01


def test_known_offset_and_gain_with_sign():
    offset_v, gain = 10 * measure.LSB_V, 1.01
    points = [(0.9, code_of(0.9, offset_v, gain)), (-0.9, code_of(-0.9, offset_v, gain))]
    offset, gain_error = measure.offset_and_gain(points, VREF)
    assert offset == pytest.approx(10, abs=0.7)
    assert gain_error == pytest.approx(1.0, abs=0.01)
    swapped = measure.offset_and_gain(points[::-1], VREF)
    assert swapped == pytest.approx((offset, gain_error))


def test_negative_offset_and_gain():
    offset_v, gain = -5 * measure.LSB_V, 0.98
    points = [(-0.9, code_of(-0.9, offset_v, gain)), (0.9, code_of(0.9, offset_v, gain))]
    offset, gain_error = measure.offset_and_gain(points, VREF)
    assert offset == pytest.approx(-5, abs=0.7)
    assert gain_error == pytest.approx(-2.0, abs=0.01)


def test_zero_conversion_offset():
    assert measure.offset_of_zero(-1, VREF) == pytest.approx(-0.5 * COUNT / measure.LSB_V)
    assert measure.offset_of_zero(6, VREF) == pytest.approx(6.5 * 0.6, rel=1e-3)


def test_code_from_levels_twos_complement():
    high = 1.0
    levels = [high * int(bit) for bit in format(0x8001, "016b")]
    assert measure.code_from_levels(levels, high) == -32767
    levels = [high * int(bit) for bit in format(300, "016b")]
    assert measure.code_from_levels(levels, high) == 300


def test_code_from_levels_rejects_a_middle_level_and_a_short_word():
    levels = [0.0] * 15 + [0.5]
    with pytest.raises(measure.MeasurementError):
        measure.code_from_levels(levels, 1.0)
    with pytest.raises(measure.MeasurementError):
        measure.code_from_levels([0.0] * 15, 1.0)


def test_read_values_needs_every_name():
    text = "tdone = 3.95e-05\nivdda = -7.1e-05\n"
    assert measure.read_values(text, ["tdone", "ivdda"]) == {"tdone": 3.95e-05, "ivdda": -7.1e-05}
    with pytest.raises(measure.MeasurementError):
        measure.read_values(text, ["tdone", "ivdda", "b0"])
    with pytest.raises(measure.MeasurementError):
        measure.read_values("tdone = failed\n", ["tdone"])
    with pytest.raises(measure.MeasurementError):
        measure.read_values("tdone = nan\n", ["tdone"])


def test_pair_needs_two_distinct_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.offset_and_gain([(0.9, 100)], VREF)
    with pytest.raises(measure.MeasurementError):
        measure.offset_and_gain([(0.9, 100), (0.9, 120)], VREF)


CASES = Path(__file__).resolve().parent / "cases"


def test_raw_point_reads_the_node_voltages_at_a_time():
    text = (CASES / "seed_point.txt").read_text()
    point = measure.raw_point(text, 12e-6)
    assert point == {"vdda": 1.8, "xdut.outp": 0.8046, "xdut.x1.cmc": 0.8438}
    assert measure.raw_point(text, 6e-6)["xdut.outp"] == pytest.approx(0.825)
    assert measure.raw_point(text, 0.0)["xdut.outp"] == pytest.approx(1.62)


def test_raw_point_fails_off_the_grid_or_garbled():
    text = (CASES / "seed_point.txt").read_text()
    with pytest.raises(measure.MeasurementError):
        measure.raw_point(text, 9e-6)
    with pytest.raises(measure.MeasurementError):
        measure.raw_point(text.replace("8.250000000000000e-01", "8.25e-0x"), 12e-6)
    with pytest.raises(measure.MeasurementError):
        measure.raw_point(text.rsplit("\n", 3)[0], 12e-6)
    with pytest.raises(measure.MeasurementError):
        measure.raw_point(text.split("Values:")[0], 12e-6)
    with pytest.raises(measure.MeasurementError):
        measure.raw_point(text.replace("\t2\tv(xdut.outp)", "\t7\tv(xdut.outp)"), 12e-6)


def test_held_output_splits_the_word():
    # u = +0.6 V with N = 47 is 256*47 + 256 counts before the SAR rounds it
    assert measure.held_code(47, 0.6, VREF) == pytest.approx(12288.0)
    assert measure.held_code(-47, -0.6, VREF) == pytest.approx(-12288.0)
    assert measure.ideal_sar_word(47, 0.6, VREF) == 12288
    # a quarter count below the grid rounds down, a wrong sign would land 600 counts away
    assert measure.ideal_sar_word(3, -0.25 * VREF / 512, VREF) == 256 * 3 - 1
    assert measure.ideal_code(0.9, VREF) == pytest.approx(12288.0)
    assert measure.ideal_code(-0.3, VREF) == pytest.approx(-4096.0)


def test_held_output_clips_at_the_sar_range():
    assert measure.ideal_sar_word(0, 2 * VREF, VREF) == 511
    assert measure.ideal_sar_word(0, -2 * VREF, VREF) == -512


def test_held_output_rejects_garbled_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.held_code(47.5, 0.1, VREF)
    with pytest.raises(measure.MeasurementError):
        measure.held_code(64, 0.1, VREF)
    with pytest.raises(measure.MeasurementError):
        measure.held_code(1, float("nan"), VREF)
    with pytest.raises(measure.MeasurementError):
        measure.ideal_sar_word(1, 0.1, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.ideal_code(0.1, -1.2)
