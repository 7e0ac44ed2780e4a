"""Conversion arithmetic and the ideal reference loop."""

import math

import pytest

from sound_step import digital


def test_code_weights():
    assert digital.code(0, 512) == 0
    assert digital.code(3, 700) == 956
    assert digital.code(-3, 100) == -1180
    assert digital.code(63, 1023) == 16639
    assert digital.code(-63, 0) == -16640


@pytest.mark.parametrize("d, word", [
    (0, 0), (1, 1), (-1, -1), (5, 3), (-5, -3), (10, 6), (-10, -6),
    (6826, 4096), (-6827, -4096),
    (13652, 8191), (-13652, -8191),
    (13653, 8191), (-13653, -8192),
    (13654, 8191), (-13654, -8192),
    (16383, 8191), (-16383, -8192),
])
def test_dout14_rounds_and_saturates(d, word):
    assert digital.dout14(d) == word


@pytest.mark.parametrize("d, n, flag", [
    (13652, 53, False), (-13652, -54, False),
    (13653, 53, False), (-13653, -54, False),
    (13654, 53, True), (-13654, -54, True),
    (16383, 62, True), (-16383, -63, True),
    (0, 63, True), (0, -63, True), (0, 62, False),
])
def test_overrange(d, n, flag):
    assert digital.overrange(d, n) is flag


def test_decision_counts_both_as_zero():
    assert [digital.decision(h, l) for h, l in ((1, 0), (0, 1), (0, 0), (1, 1))] == [1, -1, 0, 0]


def test_coarse_count_ignores_last_decision():
    hi = [True] * 64
    lo = [False] * 64
    assert digital.coarse_count(hi, lo) == 63
    lo[10] = True
    lo[63] = True
    assert digital.coarse_count(hi, lo) == 62


def test_sar_search_known_codes():
    assert digital.sar_search(0.3, 1.2) == (1, 0, 1, 0, 0, 0, 0, 0, 0, 0)
    assert digital.fine_code(digital.sar_search(0.0, 1.2)) == 512
    assert digital.fine_code(digital.sar_search(-0.3, 1.2)) == 384
    assert digital.fine_code(digital.sar_search(1.3, 1.2)) == 1023
    assert digital.fine_code(digital.sar_search(-1.3, 1.2)) == 0


def test_ideal_loop_known_answers():
    found = digital.ideal_decisions(0.5, 1.2)
    assert found.hi[:4] == (False, True, False, True)
    assert not any(found.lo)
    assert digital.coarse_count(found.hi, found.lo) == 26
    assert digital.fine_code(found.bits) == 682
    assert found.residue == pytest.approx(0.4)

    mirrored = digital.ideal_decisions(-0.5, 1.2)
    assert mirrored.lo == found.hi
    assert digital.convert(mirrored.hi, mirrored.lo, mirrored.bits).code == -6827


@pytest.mark.parametrize("vin", [-1.0, -0.731, -0.2, -1e-6, 0.0, 1e-6, 0.013, 0.5, 0.999])
def test_ideal_code_is_the_input_in_counts(vin):
    found = digital.ideal_decisions(vin, 1.2)
    result = digital.convert(found.hi, found.lo, found.bits)
    assert result.code == math.floor(vin * 16384 / 1.2)


def test_full_scale_and_over_range():
    top = digital.ideal_decisions(1.0, 1.2)
    assert digital.convert(top.hi, top.lo, top.bits)[3:] == (13653, 8191, False)
    bottom = digital.ideal_decisions(-1.0, 1.2)
    assert digital.convert(bottom.hi, bottom.lo, bottom.bits)[3:] == (-13654, -8192, True)
    rail = digital.ideal_decisions(1.3, 1.2)
    assert all(rail.hi[:63]) and digital.convert(rail.hi, rail.lo, rail.bits)[3:] == (16639, 8191, True)


def test_bench_conversions_cover_the_edges_and_repeat():
    first = digital.bench_conversions(50, seed=3)
    assert first == digital.bench_conversions(50, seed=3)
    codes = {conversion.code for conversion in first}
    assert {13652, -13652, 13653, -13653, 16383, -16383} <= codes
    for conversion in first:
        n = digital.coarse_count(conversion.hi, conversion.lo)
        assert conversion.code == digital.code(n, digital.fine_code(conversion.bits))


@pytest.mark.parametrize("call", [
    lambda: digital.code(64, 0),
    lambda: digital.code(0, 1024),
    lambda: digital.code(1.5, 0),
    lambda: digital.code("3", 0),
    lambda: digital.dout14(40000),
    lambda: digital.dout14(None),
    lambda: digital.overrange(0, 64),
    lambda: digital.decision(2, 0),
    lambda: digital.fine_code([1, 0, 1]),
    lambda: digital.fine_code([1, 0, 1, 0, 0, 0, 0, 0, 0, "x"]),
    lambda: digital.coarse_count([0] * 63, [0] * 64),
    lambda: digital.ideal_decisions(float("nan"), 1.2),
    lambda: digital.ideal_decisions(0.1, 0.0),
    lambda: digital.ideal_decisions(0.1, -1.2),
    lambda: digital.ideal_decisions("0.1", 1.2),
    lambda: digital.sar_search(0.1, float("inf")),
])
def test_garbled_inputs_raise(call):
    with pytest.raises((TypeError, ValueError)):
        call()


def test_chop_request_spans_the_second_half_and_the_sar():
    high = [cycle for cycle in range(-1, digital.FINISH_CYCLE + 1) if digital.chop_request(cycle)]
    assert high == list(range(32, 76))


def test_half_the_integrations_are_chopped():
    swapped = [cycle for cycle in range(1, 65) if digital.chopped_integration(cycle)]
    assert swapped == list(range(33, 65))
    # an offset that flips sign with the swap sums to zero over the conversion
    assert sum(-1 if digital.chopped_integration(cycle) else 1 for cycle in range(1, 65)) == 0


@pytest.mark.parametrize("cycle", [-2, 77, 1.5, None, True])
def test_chop_request_rejects_a_bad_cycle(cycle):
    with pytest.raises((TypeError, ValueError)):
        digital.chop_request(cycle)


@pytest.mark.parametrize("cycle", [0, 65])
def test_chopped_integration_rejects_a_cycle_without_integration(cycle):
    with pytest.raises(ValueError):
        digital.chopped_integration(cycle)
