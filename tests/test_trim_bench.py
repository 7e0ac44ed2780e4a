import importlib.util
from pathlib import Path

import pytest

from sound_step import digital, trim

SPEC = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches/trim.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_transition_beside_zero():
    assert trim.nominal_transition(1.2) == pytest.approx(0.36 / 31.5, abs=1e-9)
    for vin, count in ((0.0114, 0), (0.0115, 1)):
        found = digital.ideal_decisions(vin, 1.2)
        assert digital.coarse_count(found.hi, found.lo) == count


def results(counts):
    return [{"coarse": count, "code": 100 * count} for count in counts]


def test_bracket_of_one_transition_passes():
    bench.check_bracket(results([0] * 4 + [1] * 4), -8)


@pytest.mark.parametrize("counts", [[0] * 8, [0, 0, 0, 1] + [1] * 4, [0] * 4 + [2] * 4, [1] * 4 + [0] * 4])
def test_bracket_that_misses_stops(counts):
    with pytest.raises(SystemExit, match="straddle"):
        bench.check_bracket(results(counts), -8)
