import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gewatch import liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
TYPICAL = "tt_025C_1v80"


def opensta(period, window_clock=True, library=None):
    """The probe's hold and pulse-width reports from OpenSTA, by section."""
    tool = shutil.which("sta")
    if tool is None:
        pytest.fail("sta is not on PATH")
    environment = dict(os.environ, KIT_LIBERTY=str(liberty.kit_liberty(TYPICAL)),
                       GEWATCH_LIBERTY=str(library or ROOT / "lib" / f"gewatch__{TYPICAL}.lib"),
                       PERIOD=f"{period:.4f}", WINDOW_CLOCK="1" if window_clock else "0")
    result = subprocess.run([tool, "-no_init", "-exit", str(CASES / "window.tcl")], capture_output=True, text=True,
                            timeout=300, env=environment)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "== END" in output, output
    assert not re.search(r"^(Error|Warning)\b", output, re.MULTILINE), output
    parts = re.split(r"^== (\w+)$", output, flags=re.MULTILINE)
    return dict(zip(parts[1::2], parts[2::2]))


def detector_pulse_widths():
    _, cells = liberty.read_library(ROOT / "lib" / f"gewatch__{TYPICAL}.lib")
    detector = {cell.name: cell for cell in cells}["ge_wdet_1"]
    clock = {pin.name: pin for pin in detector.inputs}["CLK"]
    [width] = [constraint for constraint in clock.constraints if constraint.kind == "min_pulse_width"]
    return width.rise_constraint.values


def test_hold_against_the_window_has_a_path():
    hold = opensta(4.0)["HOLD"]
    assert "No paths found" not in hold
    assert "Endpoint: detector (falling edge-triggered flip-flop clocked by win)" in hold
    assert "clock win (fall edge)" in hold
    assert re.search(r"^\s*-?\d+\.\d+\s+-?\d+\.\d+\s+library hold time$", hold, re.MULTILINE)
    slack = re.search(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", hold, re.MULTILINE)
    assert slack, hold
    print(f"hold of DD against WIN falling at tt: slack {slack[1]} ns ({slack[2]})")


def test_without_the_window_clock_the_hold_goes_unseen():
    assert "No paths found." in opensta(4.0, window_clock=False)["HOLD"]


def test_probe_fails_on_a_library_without_the_detector(tmp_path):
    text = (ROOT / "lib" / f"gewatch__{TYPICAL}.lib").read_text()
    start = text.index('    cell ("ge_wdet_1")')
    end = text.index('\n    cell (', start + 1) if '\n    cell (' in text[start + 1:] else text.rindex("}")
    path = tmp_path / "without.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(AssertionError):
        opensta(4.0, library=path)


@pytest.mark.xfail(strict=True, reason="OpenSTA 3.1 checks no pulse width on the detector's CLK, which is no "
                                      "register clock in its view, so a short high phase goes unreported")
def test_short_high_phase_breaks_the_detector_pulse_width():
    shortest = min(detector_pulse_widths())
    pulse = opensta(2 * 0.9 * shortest)["PULSE"]
    assert re.search(r"^Pin: detector/CLK$", pulse, re.MULTILINE), pulse
    assert "VIOLATED" in pulse


def test_long_high_phase_keeps_the_detector_pulse_width():
    longest = max(detector_pulse_widths())
    assert "detector/CLK" not in opensta(2 * 1.1 * longest)["PULSE"]
