"""Timing of the conversion bench's reads and forced steps."""

import importlib.util
import re
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("convert_bench", Path(__file__).resolve().parent.parent / "benches/convert.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

START = 1.5e-6
PERIOD = 500e-9


def times_of(lines):
    return {line.split()[2]: float(re.search(r"at=(\S+)", line)[1]) for line in lines}


def test_registered_reads_fall_in_the_cycle_after_the_decision():
    cycles = {"registered": [5, 63], "sar": range(66, 76)}
    times = times_of(bench.registered_measures(START, cycles))
    assert times["du5"] == pytest.approx(START + 6.25 * PERIOD)
    assert times["dz63"] == pytest.approx(START + 64.25 * PERIOD)
    assert times["ru8"] == times["ru0"] == pytest.approx(START + 75.25 * PERIOD)
    assert set(times) == {"du5", "dd5", "dz5", "du63", "dd63", "dz63"} | {f"ru{bit}" for bit in range(9)}


def test_edges_follow_the_judged_strobes():
    cycles = {"quantizer": [1, 2], "sar": [75]}
    assert bench.rising_edges(START, cycles) == pytest.approx([START + 2 * PERIOD, START + 3 * PERIOD, START + 76 * PERIOD])
    assert bench.falling_edges(START, cycles) == pytest.approx([START + 1.5 * PERIOD, START + 2.5 * PERIOD, START + 75.5 * PERIOD])


def test_breakpoints_cover_the_strobe_and_the_edge():
    delays = (20e-9, 20.1e-9)
    text = bench.breakpoints(bench.FAST, delays, [START + 1.5 * PERIOD], [START + 2 * PERIOD])
    corners = [float(item) for item in re.findall(r"\d\.\d+e[-+]\d+", text)]
    assert corners == sorted(set(corners))
    edge = START + 2 * PERIOD
    near_edge = [moment - edge for moment in corners if abs(moment - edge) < 10e-9]
    assert min(near_edge) == pytest.approx(bench.EDGE_SPAN[0], abs=1e-12)
    assert max(near_edge) == pytest.approx(bench.EDGE_SPAN[1], abs=1e-12)
    assert max(b - a for a, b in zip(near_edge, near_edge[1:])) == pytest.approx(bench.FAST["edge_spacing"], abs=1e-12)
    fall = START + 1.5 * PERIOD
    near_strobe = [moment - fall for moment in corners if abs(moment - fall - 20e-9) < 10e-9]
    early, late = bench.strobe_span(delays)
    assert min(near_strobe) == pytest.approx(early, abs=1e-12)
    assert max(near_strobe) >= late + bench.REGENERATION


@pytest.mark.parametrize("code, levels", [(-8, "1000"), (-1, "1111"), (0, "0000"), (3, "0011"), (7, "0111")])
def test_trim_pins_carry_the_twos_complement(code, levels):
    lines = bench.trim_lines(code).splitlines()
    assert [line.split()[1] for line in lines] == ["trim3", "trim2", "trim1", "trim0"]
    assert "".join("1" if line.split()[2] == "vccd" else "0" for line in lines) == levels
    assert all(line.split()[3] == "1k" for line in lines)


def test_trim_code_outside_the_range_stops():
    with pytest.raises(SystemExit):
        bench.trim_lines(8)


def test_chop_window_runs_from_the_request_to_past_the_swap():
    swap = (63.7e-9, 64.4e-9)
    early, late = bench.chop_window(swap)
    assert early == pytest.approx(-PERIOD / 2 - bench.EDGE_SPAN[1])
    assert late == pytest.approx(bench.swap_span(swap)[1])
    assert late > max(swap) + 5e-9
    fall = START + 32.5 * PERIOD
    text = bench.breakpoints(bench.FAST, (20e-9, 20.1e-9), [], [], swap=(fall, (early, late)))
    corners = [float(item) for item in re.findall(r"\d\.\d+e[-+]\d+", text)]
    assert min(corners) == pytest.approx(fall + early, abs=1e-12)
    assert max(corners) >= fall + late - 1e-12
    assert max(b - a for a, b in zip(corners, corners[1:])) <= bench.FAST["spacing"] + 1e-12


def test_fast_settings_follow_the_corner():
    assert bench.fast_settings({"corner": "tt"}) is bench.FAST
    for corner, settings in bench.FAST_BY_CORNER.items():
        assert bench.fast_settings({"corner": corner}) is settings
        assert settings["reltol"] <= bench.FAST["reltol"]


def test_each_quantizer_strobe_reads_the_common_mode_tap():
    lines = bench.strobe_measures(START, {"quantizer": [7], "sar": []}, (20e-9, 20e-9), 1.8)
    found = [line for line in lines if line.split()[2] == "qc7"]
    assert len(found) == 1
    assert "v(xdut.xanalog.vcm)" in found[0]
    assert float(re.search(r"at=(\S+)", found[0])[1]) == pytest.approx(START + 7.5 * PERIOD + 20e-9)


def test_threshold_span_names_both_ends_in_either_order():
    from sound_step.decisions import Decision
    low = Decision("hi3", 0.1, 0.0, 0.421, -0.03)
    high = Decision("hi9", 0.1, 0.0, 0.301, 0.03)
    other = Decision("lo3", 0.1, 0.0, 0.2, 0.09)
    for items in ([low, high, other], [other, high, low]):
        assert bench.threshold_span(items, "hi") == ("hi threshold 421.0 mV at -30.0 mV to 301.0 mV at +30.0 mV "
                                                     "of common mode")


def test_thresholds_without_a_strongarm_in_the_netlist_stop(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ss_ladder a b\nr1 a b 1k\n.ends\n")
    env = {"netlist": str(netlist), "header": str(tmp_path / "header.spice"), "vdd": "1.8", "vref": "1.2",
           "vccd": "1.8", "vincm": "0.6"}
    with pytest.raises(SystemExit, match="StrongARM"):
        bench.quantizer_draw(env, tmp_path, (20e-9, 20e-9))


def test_chopper_reads_fall_after_the_delayed_strobe_and_before_the_next_edge():
    times = times_of(bench.chop_measures(START, {"chop": [31, 65]}))
    assert times["chm65"] == pytest.approx(START + 65 * PERIOD + 150e-9)
    assert times["che65"] == pytest.approx(START + 66 * PERIOD - 2e-9)
    assert times["chm31"] < START + 31.5 * PERIOD < times["che31"]
    assert set(times) == {"chm31", "che31", "chm65", "che65"}
    assert list(bench.CHOP_CHECKED) == list(range(1, 76))


def test_delayed_strobe_windows_cover_both_edges_of_the_quiet_cycles():
    retime = (83e-9, 38e-9)
    windows = bench.retime_windows(START, retime)
    assert len(windows) == 2 * len(bench.RETIMED_CYCLES)
    fall = START + 65 * PERIOD + 38e-9
    rise = START + 67 * PERIOD + PERIOD / 2 + 83e-9
    assert any(early < fall < late for early, late in windows)
    assert any(early < rise < late for early, late in windows)
    assert not any(early < START + 40 * PERIOD + 38e-9 < late for early, late in windows)
    assert bench.retime_span(38e-9) == pytest.approx((34e-9, 42e-9))
    assert bench.retime_span(83e-9) == pytest.approx((74.7e-9, 91.3e-9))
    text = bench.breakpoints(bench.FAST, (20e-9, 20.1e-9), [], [], windows=windows[:1])
    corners = [float(item) for item in re.findall(r"\d\.\d+e[-+]\d+", text)]
    assert min(corners) == pytest.approx(windows[0][0], abs=1e-12)
    assert max(corners) >= windows[0][1] - 1e-12
    assert max(b - a for a, b in zip(corners, corners[1:])) <= bench.FAST["spacing"] + 1e-12


def test_a_delayed_strobe_outside_its_window_stops_the_bench():
    retime = (83e-9, 38e-9)
    edge = START + bench.RETIME_CHECKED * PERIOD
    good = {"tdrise": edge + PERIOD / 2 + 84e-9, "tdfall": edge + 37e-9}
    bench.check_retime(good, START, retime)
    for name, moment in (("tdfall", edge + 45e-9), ("tdrise", edge + PERIOD / 2 + 70e-9)):
        with pytest.raises(SystemExit, match=name):
            bench.check_retime(dict(good, **{name: moment}), START, retime)
