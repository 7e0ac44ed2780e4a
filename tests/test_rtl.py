"""ss_control in Icarus: model vectors, the reset test, and slips that the bench must catch."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

SOURCE = logic.RTL.read_text()
COUNT = 80


def mutant(tmp_path, old, new):
    assert SOURCE.count(old) == 1, old
    path = tmp_path / "ss_control.sv"
    path.write_text(SOURCE.replace(old, new))
    return path


def test_rtl_matches_the_model(tmp_path):
    result = logic.run(tmp_path, count=COUNT, seed=5)
    assert result["checked"] >= COUNT
    assert result["failures"] == 0
    assert result["reset_unknowns"] == 0


@pytest.mark.parametrize("old, new", [
    ("dac_up  <= stepping && hi && !lo;", "dac_up  <= stepping && lo && !hi;"),
    ("FIRST_STEP        = 7'd2", "FIRST_STEP        = 7'd1"),
    ("+ 32'sd32768", "+ 32'sd0"),
    ("<<< 8)", "<<< 9)"),
    ("sum > OVERRANGE ||", "sum >= OVERRANGE ||"),
    ("rounded > 16'sd8191  ?", "rounded > 16'sd8192  ?"),
    ("sar_dn[LAST_SAR - next_cycle] <= !sar_q;", "sar_dn[LAST_SAR - next_cycle] <= sar_q;"),
    ("next_cycle < LAST_INTEGRATION", "next_cycle <= LAST_INTEGRATION"),
    ("dac_zr  <= integrating &&", "dac_zr  <= stepping &&"),
    ("sar_pk <= tracking ? '0 : '1;", "sar_pk <= '1;"),
    ("CHOP_REQUEST      = 7'd32", "CHOP_REQUEST      = 7'd33"),
    ("next_cycle >= CHOP_REQUEST && next_cycle < FINISH", "next_cycle >= CHOP_REQUEST && next_cycle <= LAST_INTEGRATION"),
    ("chop    <= chopped;", "chop    <= chopped || !next_busy;"),
])
def test_bench_catches_a_slip(tmp_path, old, new):
    result = logic.run(tmp_path, count=COUNT, seed=5, rtl=mutant(tmp_path, old, new))
    assert result["failures"] > 0


@pytest.mark.parametrize("line", ["      ovr     <= 1'b0;\n", "      chop    <= 1'b0;\n"])
def test_reset_test_catches_a_register_without_reset(tmp_path, line):
    rtl = mutant(tmp_path, line, "")
    assert logic.run(tmp_path, count=COUNT, seed=5, rtl=rtl)["reset_unknowns"] > 0


def test_control_bench_needs_the_chop_cycle(tmp_path):
    image = logic.compile_bench(logic.CONTROL_BENCH, logic.RTL, tmp_path)
    vectors = tmp_path / "vectors.txt"
    logic.write_vectors(vectors, count=2, seed=5)
    with pytest.raises(logic.BenchError):
        logic._run(["vvp", "-n", str(image), f"+vectors={vectors}"], tmp_path / "run.log")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(tmp_path, count=COUNT, rtl=tmp_path / "absent.sv")


def test_garbled_vectors_fail(tmp_path):
    image = logic.compile_bench(logic.CONTROL_BENCH, logic.RTL, tmp_path)
    vectors = tmp_path / "vectors.txt"
    vectors.write_text("0123 4567 zz not a vector\n")
    with pytest.raises(logic.BenchError):
        logic._run(["vvp", "-n", str(image), f"+vectors={vectors}"], tmp_path / "run.log")


@pytest.mark.parametrize("text", [
    "checked = 12\n",
    "checked = 12\nfailures = 0\nfailures = 0\n",
    "checked = 12\nfailures = nan\n",
])
def test_unparseable_output_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figures(text, ("checked", "failures"))
