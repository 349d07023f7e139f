import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from gewatch import gds

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)

# The four points of the sweep and tt at 100 C, where the falling edge has least to spare
POINTS = {
    "tt_025C": ("tt_025C_1v80", ()),
    "tt_100C": ("tt_025C_1v80", ("--at", "temp=100")),
    "ss_100C_1v60": ("ss_100C_1v60", ()),
    "ss_100C_1v20": ("ss_100C_1v60", ("--at", "vdd=1.2")),
    "ss_m40C_1v20": ("ss_100C_1v60", ("--at", "vdd=1.2", "--at", "temp=-40")),
}

# Edges listed here fail their bounds and are kept as strict expected failures
MISSES = {}


class BenchError(RuntimeError):
    pass


def read_figures(log):
    """The figures that one detector run printed, each once and finite."""
    found = {}
    for name, text in FIGURE.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is {text!r}") from None
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = value
    if not found:
        raise BenchError("the run printed no figure")
    return found


def figure(found, name):
    if name not in found:
        raise BenchError(f"the run printed no {name}")
    if not math.isfinite(found[name]):
        raise BenchError(f"{name} is {found[name]}")
    return found[name]


def simulate(point, folder):
    corner, extra = POINTS[point]
    done = subprocess.run(["signoff", "sim", "signoff/gewatch.toml", "detector", "--corner", corner, *extra,
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0:
        raise BenchError(f"{point}: signoff sim exited {done.returncode}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    logs = sorted(Path(folder).rglob("run.log"))
    if len(logs) != 1:
        raise BenchError(f"{point}: {len(logs)} run logs in {folder}")
    return read_figures(logs[0].read_text())


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    for name in ("ge_wdet_1", "ge_wwgen_1"):
        gds.write(name, ROOT / "build" / "gds")
    folder = tmp_path_factory.mktemp("detector")
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {point: pool.submit(simulate, point, folder / point) for point in POINTS}
    return {point: future.result() for point, future in futures.items()}


def cases(edges):
    for point in POINTS:
        for edge in edges:
            reason = MISSES.get((point, edge))
            yield pytest.param(point, edge, marks=pytest.mark.xfail(strict=True, reason=reason)) if reason else (point, edge)


# FUNCTION

@pytest.mark.parametrize("point, edge", list(cases(("rise", "fall"))))
def test_edge_in_the_window_discharges_the_node(runs, point, edge):
    found = runs[point]
    print(f"{point} DD {edge}: node {figure(found, f'node_{edge}_pct'):.1f} %, "
          f"t_WD {figure(found, f'twd_{edge}_ps'):.1f} ps, pulse {figure(found, f'pulse_{edge}_ps'):.1f} ps")
    assert figure(found, f"node_{edge}_pct") < 10


@pytest.mark.parametrize("point, edge", list(cases(("rise", "fall"))))
def test_warning_stays_until_the_clock_falls(runs, point, edge):
    assert figure(runs[point], f"kept_{edge}_pct") > 90


@pytest.mark.parametrize("point, edge", list(cases(("rise",))))
def test_warning_lasts_a_long_high_phase(runs, point, edge):
    found = runs[point]
    assert figure(found, "held_warn_pct") > 90
    assert figure(found, "held_end_pct") > 90


@pytest.mark.parametrize("point", list(POINTS))
def test_keeper_holds_the_quiet_node(runs, point):
    found = runs[point]
    print(f"{point}: quiet node {figure(found, 'quiet_node_pct'):.1f} %, WARN {figure(found, 'quiet_warn_pct'):.2f} %")
    assert figure(found, "quiet_node_pct") > 90
    assert figure(found, "quiet_warn_pct") < 10


@pytest.mark.parametrize("point", list(POINTS))
def test_edges_outside_the_window_leave_warn_low(runs, point):
    assert figure(runs[point], "outside_warn_pct") < 10


# READING THE RUN

def test_figures_are_read():
    assert read_figures("twd_rise_ps = 145.8\nnode_rise_pct = -17.7\n") == {"twd_rise_ps": 145.8, "node_rise_pct": -17.7}


def test_garbled_figure_fails():
    with pytest.raises(BenchError, match="twd_rise_ps is '14x5.8'"):
        read_figures("twd_rise_ps = 14x5.8\n")


def test_missing_figure_fails():
    with pytest.raises(BenchError, match="no node_fall_pct"):
        figure(read_figures("node_rise_pct = -17.7\n"), "node_fall_pct")


def test_unmeasured_figure_fails():
    with pytest.raises(BenchError, match="held_warn_pct is nan"):
        figure(read_figures("held_warn_pct = nan\n"), "held_warn_pct")


def test_empty_log_fails():
    with pytest.raises(BenchError, match="no figure"):
        read_figures("Circuit: detector\n")


def test_doubled_figure_fails():
    with pytest.raises(BenchError, match="printed twice"):
        read_figures("node_rise_pct = 1\nnode_rise_pct = 2\n")
