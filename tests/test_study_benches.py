import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
STANDIN = ROOT / "tests" / "cases" / "study" / "standin.sp"
KIT = ROOT / "tests" / "cases" / "study" / "standin_kit.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# Benches whose cells sit between kit drivers and loads
KIT_BENCHES = {"wdff_skew"}

# The finest bisection step of the benches at 4 ns is 0.12 ps
TOLERANCE = 0.5

# A tt-like point whose borders follow from these times. A late capture's Q and a set WARN
# swing back a second after the CLK edge, which no transient reaches.
BASE = {
    "vdd": "1.8", "setup_rise": "100p", "setup_fall": "60p", "setup_late": "30p", "late_factor": "1.12",
    "clock_q": "200p", "buffer_rise": "250p", "buffer_fall": "200p", "tail_rise": "150p", "tail_fall": "120p",
    "warn_delay": "150p", "window_open": "90p", "window_width": "340p", "skew": "0",
    "q_swing": "1", "warn_swing": "1", "late_return": "1", "warn_drop": "1",
}
OPEN, WIDTH, HIGH, FLAG = 90.0, 340.0, 2000.0, 154.0


class BenchError(RuntimeError):
    pass


def deck(bench, folder, drop=None, **times):
    """The bench with the stand-ins in place of the cells and the times as global parameters.

    The times go after the bench's own parameters, so that a skew given here overrides the bench's.
    """
    values = dict(BASE, **times)
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    control = lines.index(".control")
    standin = STANDIN.read_text()
    if bench in KIT_BENCHES:
        standin += "\n" + KIT.read_text()
    if drop:
        start = standin.index(f".subckt {drop} ")
        standin = standin[:start] + standin[standin.index(".ends", start) + len(".ends"):]
    header = [".temp 25", f".param vdd={values.pop('vdd')}"]
    given = [f".param {name}={value}" for name, value in values.items()]
    path = Path(folder) / f"{bench}.sp"
    path.write_text("\n".join([lines[0], *header, *lines[1:control], *given, standin, *lines[control:]]) + "\n")
    return path


def run(bench, folder, drop=None, timeout=120, **times):
    path = deck(bench, folder, drop, **times)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench} ran past {timeout} s") from None
    if done.returncode != 0:
        errors = re.findall(r"^error: .*$", done.stdout, re.MULTILINE)
        raise BenchError(f"{bench} exited {done.returncode}: {errors or done.stdout[-500:]}")
    found = {}
    for name, text in FIGURE.findall(done.stdout):
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = float(text)
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is {text}")
    if not found:
        raise BenchError(f"{bench} printed no figure")
    return found


def near(value, expected):
    return abs(value - expected) <= TOLERANCE


# SETUP

@pytest.mark.parametrize("rise, fall", [(100, 60), (60, 100)])
def test_setup_of_each_edge(tmp_path, rise, fall):
    found = run("wdff_setup", tmp_path, setup_rise=f"{rise}p", setup_fall=f"{fall}p")
    assert near(found["setup_rise_ps"], rise)
    assert near(found["setup_fall_ps"], fall)
    assert near(found["clock_q_rise_ps"], 200) and near(found["clock_q_fall_ps"], 200)


@pytest.mark.parametrize("bench", ["wdff_setup", "wdff_border"])
def test_late_capture_inside_the_limit_counts(tmp_path, bench):
    found = run(bench, tmp_path, late_factor="1.08")
    assert near(found["setup_rise_ps"], 30)
    assert near(found["setup_fall_ps"], 30)


@pytest.mark.parametrize("bench", ["wdff_setup", "wdff_border"])
def test_late_capture_past_the_limit_fails(tmp_path, bench):
    found = run(bench, tmp_path, late_factor="1.12")
    assert near(found["setup_rise_ps"], 100)
    assert near(found["setup_fall_ps"], 60)


@pytest.mark.parametrize("bench", ["wdff_setup", "wdff_border"])
def test_q_just_inside_the_rail_band_counts(tmp_path, bench):
    found = run(bench, tmp_path, q_swing="0.91")
    assert near(found["setup_rise_ps"], 100)


@pytest.mark.parametrize("bench", ["wdff_setup", "wdff_border"])
def test_q_just_outside_the_rail_band_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="does not reach the new rail"):
        run(bench, tmp_path, q_swing="0.89")


# WARNED ARRIVALS

def test_borders_and_relation_terms(tmp_path):
    found = run("wdff_border", tmp_path)
    assert near(found["open_ps"], OPEN) and near(found["window_ps"], WIDTH)
    assert near(found["tbuf_rise_ps"], 250) and near(found["tbuf_fall_ps"], 200)
    assert near(found["twd_rise_ps"], 150) and near(found["twd_fall_ps"], 150)
    assert near(found["tail_rise_ps"], 150) and near(found["tail_fall_ps"], 120)
    assert near(found["first_rise_ps"], OPEN - 150 - 250)
    assert near(found["first_fall_ps"], OPEN - 120 - 200)
    assert near(found["warn_end_rise_ps"], OPEN + WIDTH - 250)
    assert near(found["warn_end_fall_ps"], OPEN + WIDTH - 200)
    assert found["flag_ps"] == FLAG


@pytest.mark.parametrize("times, worst_lead, worst_end", [
    ({}, "fall", "fall"),
    ({"setup_rise": "60p", "setup_fall": "100p", "buffer_rise": "200p", "buffer_fall": "250p",
      "tail_rise": "120p", "tail_fall": "150p"}, "rise", "rise"),
])
def test_worst_edge_in_either_order(tmp_path, times, worst_lead, worst_end):
    found = run("wdff_border", tmp_path, **times)
    assert found["lead_rise_ps"] != pytest.approx(found["lead_fall_ps"], abs=20)
    assert found["lead_ps"] == pytest.approx(found[f"lead_{worst_lead}_ps"], abs=1e-3)
    assert found["lead_ps"] == min(found["lead_rise_ps"], found["lead_fall_ps"])
    assert found["warn_end_ps"] == pytest.approx(found[f"warn_end_{worst_end}_ps"], abs=1e-3)
    assert found["warn_end_ps"] == max(found["warn_end_rise_ps"], found["warn_end_fall_ps"])


def test_warning_must_last_t_flag(tmp_path):
    # The window closes only 110 ps before CLK falls, so t_flag ends the warned span first. The
    # stand-in's WARN takes 20 ps from rail to rail, so it is at 90 % 8 ps after its middle.
    found = run("wdff_border", tmp_path, window_width="1800p")
    assert near(found["warn_end_rise_ps"], HIGH - FLAG - 250 - 150 - 8)
    assert near(found["warn_end_fall_ps"], HIGH - FLAG - 200 - 150 - 8)


def test_warn_just_over_90_percent_counts(tmp_path):
    found = run("wdff_border", tmp_path, warn_swing="0.91")
    assert near(found["first_rise_ps"], OPEN - 150 - 250)


def test_skew_moves_the_window(tmp_path):
    found = run("wdff_border", tmp_path, skew="40p")
    assert near(found["skew_ps"], 40)
    assert near(found["first_fall_ps"], 40 + OPEN - 120 - 200)


# BROKEN INPUTS

@pytest.mark.parametrize("bench", ["wdff_setup", "wdff_border"])
def test_flop_that_never_captures_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="Q does not follow"):
        run(bench, tmp_path, clock_q="50n")


def test_no_warning_at_the_edge_fails(tmp_path):
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_border", tmp_path, window_width="10p")


def test_warn_just_under_90_percent_fails(tmp_path):
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_border", tmp_path, warn_swing="0.89")


def test_window_that_never_closes_fails(tmp_path):
    with pytest.raises(BenchError, match="does not close"):
        run("wdff_border", tmp_path, window_width="3n")


def test_missing_generator_fails(tmp_path):
    with pytest.raises(BenchError):
        run("wdff_border", tmp_path, drop="ge_wwgen_1")


# LEAD AMONG KIT CELLS
# The kit stand-ins pass every source through, so the pins are at the sources' times. With the
# times above the borders are -100 ps and -60 ps and the first warned arrivals are
# skew + 90 - 250 - 150 ps and skew + 90 - 200 - 120 ps.

def test_skew_bench_borders_and_leads(tmp_path):
    found = run("wdff_skew", tmp_path)
    assert near(found["clock_q_rise_ps"], 200) and near(found["clock_q_fall_ps"], 200)
    assert near(found["border_rise_ps"], -100) and near(found["border_fall_ps"], -60)
    assert near(found["first_rise_ps"], OPEN - 250 - 150)
    assert near(found["first_fall_ps"], OPEN - 200 - 120)
    assert near(found["lead_rise_ps"], -100 - (OPEN - 250 - 150))
    assert near(found["lead_fall_ps"], -60 - (OPEN - 200 - 120))
    assert near(found["open_ps"], OPEN) and near(found["window_ps"], WIDTH)
    assert near(found["skew_ps"], 0)
    assert found["flag_ps"] == FLAG


@pytest.mark.parametrize("times, worst", [
    ({}, "fall"),
    ({"setup_rise": "60p", "setup_fall": "100p", "buffer_rise": "200p", "buffer_fall": "250p",
      "tail_rise": "120p", "tail_fall": "150p"}, "rise"),
])
def test_skew_bench_lead_is_the_smaller_in_either_order(tmp_path, times, worst):
    found = run("wdff_skew", tmp_path, **times)
    assert near(found[f"lead_{worst}_ps"], 170)
    assert found["lead_rise_ps"] != pytest.approx(found["lead_fall_ps"], abs=20)
    assert found["lead_ps"] == pytest.approx(found[f"lead_{worst}_ps"], abs=1e-3)
    assert found["lead_ps"] == min(found["lead_rise_ps"], found["lead_fall_ps"])


@pytest.mark.parametrize("late_factor, border_rise, border_fall", [
    ("1.095", -30, -30),
    ("1.105", -100, -60),
])
def test_skew_bench_late_capture_against_the_limit(tmp_path, late_factor, border_rise, border_fall):
    found = run("wdff_skew", tmp_path, late_factor=late_factor)
    assert near(found["border_rise_ps"], border_rise)
    assert near(found["border_fall_ps"], border_fall)


@pytest.mark.parametrize("late_return, border_rise, border_fall", [
    ("2002p", -30, -30),
    ("1998p", -100, -60),
])
def test_skew_bench_q_on_the_new_side_when_clk_falls(tmp_path, late_return, border_rise, border_fall):
    # A late capture crosses on time and swings back 2 ps after or before CLK falls
    found = run("wdff_skew", tmp_path, late_factor="1", late_return=late_return)
    assert near(found["border_rise_ps"], border_rise)
    assert near(found["border_fall_ps"], border_fall)


def test_skew_bench_given_period_lengthens_the_high_phase(tmp_path):
    # WARN is set 3 ns after the window opens, after CLK falls at 4 ns but not at 8 ns
    found = run("wdff_skew", tmp_path, warn_delay="3n", period="8n")
    assert near(found["first_rise_ps"], OPEN - 250 - 150)
    assert near(found["first_fall_ps"], OPEN - 200 - 120)


def test_skew_bench_warn_just_over_90_percent_counts(tmp_path):
    found = run("wdff_skew", tmp_path, warn_swing="0.91")
    assert near(found["first_rise_ps"], OPEN - 250 - 150)
    assert near(found["first_fall_ps"], OPEN - 200 - 120)


def test_skew_bench_warn_just_under_90_percent_fails(tmp_path):
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_skew", tmp_path, warn_swing="0.89")


def test_skew_bench_warn_set_just_over_t_flag_before_clk_falls_counts(tmp_path):
    # WARN is at 90 % 8 ps after its middle, so it is set 2 ps before t_flag runs out
    found = run("wdff_skew", tmp_path, warn_delay=f"{HIGH - FLAG - OPEN - 8 - 2}p")
    assert near(found["first_rise_ps"], OPEN - 250 - 150)
    assert near(found["first_fall_ps"], OPEN - 200 - 120)


def test_skew_bench_warn_set_just_under_t_flag_before_clk_falls_fails(tmp_path):
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_skew", tmp_path, warn_delay=f"{HIGH - FLAG - OPEN - 8 + 2}p")


def test_skew_bench_warn_held_until_clk_falls_counts(tmp_path):
    # WARN falls through 90 % 8 ps before its middle, here 1 ps after CLK falls
    found = run("wdff_skew", tmp_path, warn_drop=f"{HIGH + 9}p")
    assert near(found["first_rise_ps"], OPEN - 250 - 150)


def test_skew_bench_warn_dropping_before_clk_falls_fails(tmp_path):
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_skew", tmp_path, warn_drop=f"{HIGH + 7}p")


def test_skew_moves_the_first_warned_arrival(tmp_path):
    found = run("wdff_skew", tmp_path, skew="40p")
    assert near(found["skew_ps"], 40)
    assert near(found["open_ps"], OPEN)
    assert near(found["first_rise_ps"], 40 + OPEN - 250 - 150)
    assert near(found["first_fall_ps"], 40 + OPEN - 200 - 120)
    assert near(found["border_rise_ps"], -100) and near(found["border_fall_ps"], -60)
    assert near(found["lead_ps"], -60 - (40 + OPEN - 200 - 120))


def test_skew_past_the_border_gives_a_negative_lead(tmp_path):
    found = run("wdff_skew", tmp_path, skew="300p")
    assert near(found["skew_ps"], 300)
    assert near(found["first_rise_ps"], 300 + OPEN - 250 - 150)
    assert near(found["first_fall_ps"], 300 + OPEN - 200 - 120)
    assert near(found["lead_rise_ps"], -100 - (300 + OPEN - 250 - 150))
    assert near(found["lead_fall_ps"], -60 - (300 + OPEN - 200 - 120))
    assert found["lead_ps"] < 0
    assert found["lead_ps"] == min(found["lead_rise_ps"], found["lead_fall_ps"])


# BROKEN INPUTS AMONG KIT CELLS

def test_skew_bench_flop_that_never_captures_fails(tmp_path):
    with pytest.raises(BenchError, match="Q does not follow"):
        run("wdff_skew", tmp_path, clock_q="50n")


def test_skew_bench_flop_that_captures_late_d_fails(tmp_path):
    with pytest.raises(BenchError, match="still correct an eighth of a period"):
        run("wdff_skew", tmp_path, setup_rise="-600p", setup_fall="-600p", setup_late="-600p")


def test_skew_bench_window_that_never_closes_fails(tmp_path):
    with pytest.raises(BenchError, match="does not close"):
        run("wdff_skew", tmp_path, window_width="3n")


def test_skew_bench_window_closing_after_clk_falls_fails(tmp_path):
    with pytest.raises(BenchError, match="does not close before CLK falls"):
        run("wdff_skew", tmp_path, window_width=f"{HIGH - OPEN + 200}p")


def test_skew_bench_no_warning_as_the_window_opens_fails(tmp_path):
    # WARN is set only after CLK falls
    with pytest.raises(BenchError, match="sets no warning"):
        run("wdff_skew", tmp_path, warn_delay="3n")


@pytest.mark.parametrize("cell", [
    "ge_wwgen_1", "sky130_fd_sc_hd__clkbuf_1", "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__or2_1",
])
def test_skew_bench_missing_cell_fails(tmp_path, cell):
    with pytest.raises(BenchError, match="exited 1"):
        run("wdff_skew", tmp_path, drop=cell)
