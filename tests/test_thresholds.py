import pytest

from sound_step import thresholds
from sound_step.measure import MeasurementError

NETLIST = """* two cells
.subckt ss_other a b
XM1 a b b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt ss_strongarm vdda vssa inp inn refp refn stb q qb
XM1 xa inp tail vssa sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XM8 oa ob vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
Cwire_xa xa vssa 1f m=1
.ends
"""
DEVICES = ["xm1.msky130_fd_pr__nfet_01v8_lvt", "xm8.msky130_fd_pr__pfet_01v8"]

PRINTOUT = """taps_mv = 360.0
shift_mv_0 = -60
hi_mv_0 = 480.0
lo_mv_0 = 470.0
shift_mv_1 = 0
hi_mv_1 = 360.0
lo_mv_1 = 350.0
shift_mv_2 = 60
hi_mv_2 = 260.0
lo_mv_2 = 250.0
"""


def draw_text(values):
    return "\n".join(f"@m.xdut.xanalog.xquant.x{comparator}.{device}[delvto] = {value}"
                     for (comparator, device), value in values.items())


def test_devices_of_the_strongarm_only():
    assert thresholds.strongarm_devices(NETLIST) == DEVICES


def test_netlist_without_a_strongarm_fails():
    with pytest.raises(MeasurementError):
        thresholds.strongarm_devices(NETLIST.replace("ss_strongarm", "ss_latch"))
    with pytest.raises(MeasurementError):
        thresholds.strongarm_devices(".subckt ss_strongarm a b\nCwire a b 1f\n.ends\n")


def test_draw_is_read_for_each_comparator():
    values = {("hi", DEVICES[0]): -4.45305e-03, ("hi", DEVICES[1]): 2.27e-4,
              ("lo", DEVICES[0]): 1.5e-2, ("lo", DEVICES[1]): -3.2e-2}
    assert thresholds.read_draw("ngspice says\n" + draw_text(values), DEVICES) == values
    assert len(thresholds.draw_prints(DEVICES)) == 4
    assert thresholds.draw_prints(DEVICES)[0] == "print @m.xdut.xanalog.xquant.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto]"


@pytest.mark.parametrize("value", ["nan", "garbled", "0.9"])
def test_garbled_draw_fails(value):
    values = {("hi", DEVICES[0]): 0.0, ("hi", DEVICES[1]): 0.0, ("lo", DEVICES[0]): 0.0, ("lo", DEVICES[1]): value}
    with pytest.raises(MeasurementError):
        thresholds.read_draw(draw_text(values), DEVICES)


def test_missing_draw_fails():
    values = {("hi", DEVICES[0]): 0.0, ("hi", DEVICES[1]): 0.0, ("lo", DEVICES[0]): 0.0}
    with pytest.raises(MeasurementError):
        thresholds.read_draw(draw_text(values), DEVICES)


TEMPLATE = "vsup vdda 0 1.8\n.control\nset num_threads=1\nop\nset shifts = ( -0.05 0 0.05 )\n.endc\n"


def test_alters_go_before_the_first_analysis():
    deck = thresholds.threshold_deck(TEMPLATE, {("hi", DEVICES[0]): 0.02, ("lo", DEVICES[1]): -0.01}, (-0.03, 0.0))
    lines = deck.splitlines()
    assert lines[3] == "alter @m.xhi.xm1.msky130_fd_pr__nfet_01v8_lvt[delvto] = 0.02"
    assert lines[4] == "alter @m.xlo.xm8.msky130_fd_pr__pfet_01v8[delvto] = -0.01"
    assert lines.index("op") == 5
    assert lines[6] == "set shifts = ( -0.03 0 )"


def test_a_template_without_its_marks_fails():
    with pytest.raises(MeasurementError):
        thresholds.threshold_deck("op\nset shifts = ( 0 )\n", {}, (0.0, 0.04))
    with pytest.raises(MeasurementError):
        thresholds.threshold_deck(TEMPLATE.replace("set shifts", "set points"), {}, (0.0, 0.04))


def test_thresholds_between_and_at_the_points():
    levels = thresholds.read_thresholds(PRINTOUT)
    assert levels.taps == pytest.approx(0.36)
    assert levels.threshold("hi", -0.06) == pytest.approx(0.48)
    assert levels.threshold("hi", -0.03) == pytest.approx(0.42)
    assert levels.threshold("hi", 0.045) == pytest.approx(0.285)
    assert levels.threshold("lo", 0.06) == pytest.approx(0.25)
    assert levels.offset("lo", 0.0) == pytest.approx(-0.01)
    assert levels.offset("hi", -0.03) == pytest.approx(0.06)


def test_common_mode_outside_the_points_fails():
    levels = thresholds.read_thresholds(PRINTOUT)
    for shift in (-0.0601, 0.0601, float("nan")):
        with pytest.raises(MeasurementError):
            levels.threshold("hi", shift)


@pytest.mark.parametrize("old, new", [("hi_mv_1 = 360.0", ""), ("taps_mv = 360.0", ""), ("lo_mv_2 = 250.0", "lo_mv_2 = x"),
                                      ("shift_mv_2 = 60", "shift_mv_2 = -90"), ("hi_mv_0 = 480.0", "hi_mv_0 = 949.7"),
                                      ("lo_mv_1 = 350.0", "lo_mv_1 = 50.2")])
def test_missing_garbled_or_unbracketed_thresholds_fail(old, new):
    with pytest.raises(MeasurementError):
        thresholds.read_thresholds(PRINTOUT.replace(old, new))


def test_a_single_point_fails():
    with pytest.raises(MeasurementError):
        thresholds.read_thresholds("taps_mv = 360\nshift_mv_0 = 0\nhi_mv_0 = 360\nlo_mv_0 = 360\n")


@pytest.mark.parametrize("observed, expected", [
    ([-0.013, -0.021, -0.005], (-0.04, 0.0)),
    ([-0.021, -0.013, -0.005], (-0.04, 0.0)),
    ([0.05, -0.09], (-0.12, -0.08, -0.04, 0.0, 0.04, 0.08)),
    ([0.0], (0.0, 0.04)),
    ([0.04, 0.04], (0.04, 0.08)),
])
def test_shifts_bracket_every_strobe_on_the_grid(observed, expected):
    assert thresholds.shifts_for(observed) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("observed", [[], [float("nan")], [0.01, 0.45], [-0.41]])
def test_no_shifts_for_a_lost_or_missing_common_mode(observed):
    with pytest.raises(MeasurementError):
        thresholds.shifts_for(observed)
