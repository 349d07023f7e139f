import os
import re
import statistics
from itertools import product
import subprocess
from pathlib import Path

import pytest

from gewatch import characterise as c
from gewatch import area, gds, kit, liberty
from gewatch.catalog import Lead, spec

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = liberty.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
KIT_CHECK = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__lpflow_inputiso0p_1")
KIT_MEDIAN_PCT = 10.0


def job(name="A_X"):
    return c.Job("ge_probe_1", "tt_025C_1v80", name, Path("/nonexistent"), "")


def point_block(i, j, skip=()):
    lines = [f"POINT {i} {j}"]
    for name, number in zip(c.MEASURES, (1.5e-10, 1.2e-10, 8e-11, 6e-11, -1e-11, -2e-14, -1e-15)):
        if name not in skip:
            lines.append(f"{name} = {number:.6e}")
    return "\n".join(lines)


def arc_log(points, skip=None):
    blocks = [point_block(i, j, skip.get((i, j), ()) if skip else ()) for i, j in points]
    return "\n".join(["Circuit: probe"] + blocks + ["DONE"])


# KIT CHECK

@pytest.fixture(scope="module")
def kit_tables(tmp_path_factory):
    done = subprocess.run(["signoff", "extract", "signoff/gewatch.toml", *KIT_CHECK], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in KIT_CHECK}
    made, count = c.characterise(KIT_CHECK, [TYPICAL], netlists, {name: 1.0 for name in KIT_CHECK},
                                 root=tmp_path_factory.mktemp("char"))
    return {cell.name: cell for cell in made[TYPICAL.name]}


def errors_against_kit(cell):
    reference = liberty.read_cell(liberty.kit_liberty(TYPICAL.name), cell.name)
    kit_arcs = {(arc.related_pin, arc.when): arc for arc in reference.outputs[0].timing}
    found = []
    for arc in cell.outputs[0].timing:
        theirs = kit_arcs.get((arc.related_pin, arc.when)) or kit_arcs.get((arc.related_pin, None))
        assert theirs is not None, f"the kit has no arc from {arc.related_pin} in {cell.name}"
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            ours, table = getattr(arc, name), getattr(theirs, name)
            for i, slew in enumerate(ours.index_1):
                for j, load in enumerate(ours.index_2):
                    a, b = table.index_1.index(slew), table.index_2.index(load)
                    found.append(abs(ours.values[i][j] - table.values[a][b]) / abs(table.values[a][b]) * 100)
    return found


@pytest.mark.parametrize("name", KIT_CHECK)
def test_characteriser_tracks_kit_liberty(kit_tables, name):
    found = errors_against_kit(kit_tables[name])
    median = statistics.median(found)
    print(f"{name}: median error {median:.1f} % over {len(found)} delays and slews, worst {max(found):.1f} %")
    assert median <= KIT_MEDIAN_PCT


# HAND CALCULATIONS

def model_parameters(model):
    text = kit.spice_models().with_name("continuous").joinpath("models_fet.spice").read_text()
    start = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s", text, re.MULTILINE)
    assert start, f"no subcircuit for {model}"
    body = text[start.end():]
    found = {}
    for name in ("toxe", "epsrox", "cgso"):
        match = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+0-9.eE]+)", body)
        assert match, f"no {name} for {model}"
        found[name] = float(match.group(1))
    return found


def gate_capacitance(model, w, l):
    found = model_parameters(model)
    oxide = found["epsrox"] * 8.854e-12 / found["toxe"]
    return oxide * w * l * 1e-12 + 2 * found["cgso"] * w * 1e-6


def wiring(netlist, net):
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw") and net in fields[1:3]:
            total += float(fields[3])
    return total


def test_pin_capacitance_against_gate_area():
    gds.write("ge_isolo_1", ROOT / "build" / "gds")
    subprocess.run(["signoff", "extract", "signoff/gewatch.toml", "ge_isolo_1"], cwd=ROOT, check=True,
                   capture_output=True)
    hand = (gate_capacitance("nfet_01v8", 0.42, 0.15) + gate_capacitance("pfet_01v8_hvt", 0.42, 0.15)
            + wiring(ROOT / "build" / "extracted" / "ge_isolo_1.spice", "A")) * 1e12
    _, cells = liberty.read_library(ROOT / "lib" / "gewatch__tt_025C_1v80.lib")
    pin = {pin.name: pin for pin in cells[0].inputs}["A"]
    ratio = pin.rise_capacitance / hand
    print(f"A: {pin.rise_capacitance * 1e3:.3f} fF characterised, {hand * 1e3:.3f} fF by hand, ratio {ratio:.2f}")
    # The channel charge over a full swing is below the oxide capacitance, since the gate
    # spends part of the swing under threshold
    assert 0.7 <= ratio <= 1.15


def test_switching_energy_against_load():
    _, cells = liberty.read_library(ROOT / "lib" / "gewatch__tt_025C_1v80.lib")
    output = cells[0].outputs[0]
    for arc in output.power:
        load = arc.rise_power.index_2[-1]
        stored = load * TYPICAL.vdd ** 2
        rise, fall = arc.rise_power.values[2][-1], arc.fall_power.values[2][-1]
        total = rise + fall + stored
        print(f"{arc.related_pin}: {total:.4f} pJ from the supply against {stored:.4f} pJ of CV2")
        assert 1.0 <= total / stored <= 1.15
        assert min(rise, fall) > -0.05 * stored


# PARSING

def test_measurements_parse():
    log = arc_log([(0, 0)])
    found = c.values(c.blocks(log, "POINT", job())[0][1], c.MEASURES, "probe")
    assert found["delay_first"] == pytest.approx(1.5e-10)


def test_missing_measure_fails():
    log = arc_log([(0, 0)], skip={(0, 0): ("slew_rise",)})
    with pytest.raises(c.CharacteriseError, match="slew_rise was not measured"):
        c.values(c.blocks(log, "POINT", job())[0][1], c.MEASURES, "probe")


def test_garbled_value_fails():
    log = arc_log([(0, 0)]).replace("delay_first = 1.500000e-10", "delay_first = 1.5e-1x0")
    with pytest.raises(c.CharacteriseError, match="delay_first"):
        c.values(c.blocks(log, "POINT", job())[0][1], c.MEASURES, "probe")


def test_empty_output_fails():
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        c.blocks("", "POINT", job())


def test_unfinished_run_fails():
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        c.blocks(arc_log([(0, 0)]).replace("DONE", ""), "POINT", job())


def test_missing_point_fails():
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    arc = spec("ge_isolo_1").arcs[0]
    log = arc_log([(0, 0), (0, 1), (1, 0)])
    with pytest.raises(c.CharacteriseError, match="no result at point 1 1"):
        c.parse_arc(log, job(), arc, TYPICAL, slews, loads)


def test_complete_arc_parses():
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    arc = spec("ge_isolo_1").arcs[0]
    timing, power = c.parse_arc(arc_log([(0, 0), (0, 1), (1, 0), (1, 1)]), job(), arc, TYPICAL, slews, loads)
    assert timing.cell_rise.values[1][1] == pytest.approx(0.15)
    assert timing.cell_fall.values[1][1] == pytest.approx(0.12)
    assert power.rise_power.index_2 == loads


def test_negative_slew_fails():
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    arc = spec("ge_isolo_1").arcs[0]
    log = arc_log([(0, 0), (0, 1), (1, 0), (1, 1)]).replace("slew_fall = 6.000000e-11", "slew_fall = -6.000000e-11", 1)
    with pytest.raises(c.CharacteriseError, match="fall_transition"):
        c.parse_arc(log, job(), arc, TYPICAL, slews, loads)


# PROGRESS

@pytest.fixture
def planted_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f'#!/bin/sh\nexec python3 "{ROOT / "tests" / "cases" / "characterise" / "planted_ngspice.py"}" "$@"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return tmp_path


def planted_jobs(root, titles):
    return [c.Job("ge_probe_1", "tt_025C_1v80", name, root / name, f"* {title}\n.end\n")
            for name, title in titles]


def test_each_process_reports_as_it_ends(planted_ngspice):
    lines = []
    jobs = planted_jobs(planted_ngspice, [("A_X", "first arc"), ("ISO_X", "second arc")])
    logs = c.run_all(jobs, workers=1, report=lambda line, flush: lines.append(line))
    assert [log.split()[-1] for log in logs] == ["DONE", "DONE"]
    assert len(lines) == 2
    for count, line in enumerate(lines, 1):
        assert re.fullmatch(rf"characterise: {count}/2 ge_probe_1 tt_025C_1v80 (A_X|ISO_X) \d+\.\d s done, "
                            rf"1 transients, \d+\.\d s CPU", line)
    assert {line.split()[4] for line in lines} == {"A_X", "ISO_X"}


def test_failed_process_reports_and_fails_the_run(planted_ngspice):
    lines = []
    jobs = planted_jobs(planted_ngspice, [("A_X", "arc that fails"), ("ISO_X", "second arc")])
    with pytest.raises(c.CharacteriseError, match="1 of 2 ngspice processes failed"):
        c.run_all(jobs, workers=1, report=lambda line, flush: lines.append(line))
    assert len(lines) == 2
    [failed] = [line for line in lines if " A_X " in line]
    assert re.search(r"\d+\.\d s failed: .*ngspice exited 1", failed)
    [passed] = [line for line in lines if " ISO_X " in line]
    assert re.search(r" done, 1 transients, \d+\.\d s CPU$", passed)


def test_both_processes_failing_are_both_reported(planted_ngspice):
    lines = []
    jobs = planted_jobs(planted_ngspice, [("A_X", "arc that fails"), ("ISO_X", "arc that fails")])
    with pytest.raises(c.CharacteriseError, match="2 of 2 ngspice processes failed"):
        c.run_all(jobs, workers=2, report=lambda line, flush: lines.append(line))
    assert sorted(line.split()[1] for line in lines) == ["1/2", "2/2"]
    assert all("failed" in line for line in lines)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(c.CharacteriseError, match="ngspice is not on PATH"):
        c.run_all(planted_jobs(tmp_path, [("A_X", "first arc")]), report=lambda line, flush: None)


# LEAKAGE WITHOUT GMIN

def leakage_of(netlist, gmin, folder, state):
    cell_spec = spec("ge_isolo_1")
    job = c.Job(cell_spec.name, TYPICAL.name, "leakage", folder, c.leakage_deck(cell_spec, TYPICAL, netlist, gmin=gmin))
    found = c.parse_leakage(c.run(job), job, cell_spec, TYPICAL)
    return {entry.when: entry.value for entry in found}[state]


def test_leakage_does_not_follow_gmin(tmp_path):
    gds.write("ge_isolo_1", ROOT / "build" / "gds")
    subprocess.run(["signoff", "extract", "signoff/gewatch.toml", "ge_isolo_1"], cwd=ROOT, check=True,
                   capture_output=True)
    netlist = ROOT / "build" / "extracted" / "ge_isolo_1.spice"
    state = "A&!ISO"
    chosen = leakage_of(netlist, c.LEAKAGE_GMIN, tmp_path / "chosen", state)
    smaller = leakage_of(netlist, c.LEAKAGE_GMIN / 10, tmp_path / "smaller", state)
    default = leakage_of(netlist, None, tmp_path / "default", state)
    print(f"ge_isolo_1 {state} at tt: {chosen * 1e3:.3f} pW at gmin {c.LEAKAGE_GMIN:g}, "
          f"{smaller * 1e3:.3f} pW at {c.LEAKAGE_GMIN / 10:g}, {default * 1e3:.3f} pW at the default")
    assert abs(chosen - smaller) <= 0.1 * smaller
    assert default >= 1.5 * chosen


def test_leakage_deck_sets_gmin_once():
    netlist = ROOT / "tests" / "cases" / "characterise" / "probe.spice"
    deck = c.leakage_deck(spec("ge_isolo_1"), TYPICAL, netlist)
    assert re.findall(r"^\.options gmin=(\S+)$", deck, re.MULTILINE) == ["1.0e-15"]
    assert "gmin" not in c.capacitance_deck(spec("ge_isolo_1"), TYPICAL, netlist, 0.1, 0.001)


# LEF OUTLINE

def write_lef(folder, cell, size="2.76 BY 2.72"):
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  SIZE {size} ;\nEND {cell}\n")
    return path


def test_outline_area_from_lef(tmp_path):
    assert area.outline_area(write_lef(tmp_path, "ge_probe_1"), "ge_probe_1") == pytest.approx(7.5072)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no LEF"):
        area.outline_area(tmp_path / "ge_probe_1.lef", "ge_probe_1")
    assert c.main(["ge_isolo_1", "--lef", str(tmp_path), "--netlists", str(tmp_path)]) == 2


def test_garbled_size_fails(tmp_path):
    with pytest.raises(area.AreaError, match="unreadable"):
        area.outline_area(write_lef(tmp_path, "ge_probe_1", "wide BY 2.72"), "ge_probe_1")


def test_lef_of_another_cell_fails(tmp_path):
    path = write_lef(tmp_path, "ge_other_1")
    with pytest.raises(area.AreaError, match="describes ge_other_1"):
        area.outline_area(path, "ge_probe_1")


# CORNERS

def test_corners_from_the_specification():
    names = [corner.name for corner in c.corners(ROOT / "signoff" / "gewatch.limits.toml")]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]


def test_corner_of_a_missing_kit_fails():
    corner = liberty.Corner("nokit_025C_1v80", "tt", 1.8, 25.0)
    with pytest.raises(liberty.LibertyError):
        c.index_values(corner, "sky130_fd_sc_hd__inv_1")


def test_missing_netlist_fails(tmp_path):
    assert c.main(["ge_isolo_1", "--netlists", str(tmp_path), "--lef", str(ROOT / "lef")]) == 2


def test_each_output_keeps_its_own_arcs():
    from gewatch.catalog import Arc, CellSpec
    two = CellSpec("ge_probe_2", ("A",), {"Y": "(A)", "Z": "(!A)"},
                   (Arc("A", "Y", "positive_unate", None, {}), Arc("A", "Z", "negative_unate", None, {})),
                   "sky130_fd_sc_hd__inv_1")
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    points = [(0, 0), (0, 1), (1, 0), (1, 1)]
    results = [(("arc", arc, slews, loads), job(f"A_{arc.output}"), arc_log(points)) for arc in two.arcs]
    results.append((("capacitance", None, slews, loads), job("capacitance"),
                    "PIN A\ncharge_rise = -3.0e-15\ncharge_fall = 3.0e-15\nDONE"))
    results.append((("leakage", None, slews, loads), job("leakage"),
                    "STATE 0\ncurrent_supply = -1.0e-11\nSTATE 1\ncurrent_supply = -2.0e-11\nDONE"))
    cell = c.assemble(two, TYPICAL, results, 1.0)
    assert [(pin.name, [arc.sense for arc in pin.timing]) for pin in cell.outputs] == [
        ("Y", ["positive_unate"]), ("Z", ["negative_unate"])]
    assert [state.value for state in cell.leakage] == pytest.approx([0.018, 0.036])


def limited(limits):
    from gewatch.catalog import Arc, CellSpec
    one = CellSpec("ge_probe_1", ("A",), {"Y": "(!A)"}, (Arc("A", "Y", "negative_unate", None, {}),),
                   "sky130_fd_sc_hd__inv_1", max_capacitance=limits)
    slews, loads = [0.01, 0.1], [0.001, 0.01]
    points = [(0, 0), (0, 1), (1, 0), (1, 1)]
    results = [(("arc", one.arcs[0], slews, loads), job("A_Y"), arc_log(points)),
               (("capacitance", None, slews, loads), job("capacitance"),
                "PIN A\ncharge_rise = -3.0e-15\ncharge_fall = 3.0e-15\nDONE"),
               (("leakage", None, slews, loads), job("leakage"),
                "STATE 0\ncurrent_supply = -1.0e-11\nSTATE 1\ncurrent_supply = -2.0e-11\nDONE")]
    return c.assemble(one, TYPICAL, results, 1.0)


def test_max_capacitance_ends_at_the_tables_by_default():
    assert limited({}).outputs[0].max_capacitance == pytest.approx(0.01)


@pytest.mark.parametrize("limit", [0.003, 0.01])
def test_max_capacitance_inside_the_tables(limit):
    assert limited({"Y": limit}).outputs[0].max_capacitance == pytest.approx(limit)


@pytest.mark.parametrize("limits", [{"Y": 0.0101}, {"Y": 0.0}, {"Z": 0.003}])
def test_max_capacitance_outside_the_tables_fails(limits):
    with pytest.raises(c.CharacteriseError, match="lies outside its tables"):
        limited(limits)


# BORDERS OF THE WINDOW

OPENING = spec("ge_wdet_1").openings[0]
OPENED, SHUT = 1.2e-9, 1.5e-9


def opening_log(early, late, nominal_works=True, early_end_works=False, late_end_works=False, quiet=0.002,
                drop=None):
    """A planted border run whose cell warns for an edge up to early[edge] seconds before the window opens
    and from late[edge] seconds before it shuts."""
    blocks = ["Circuit: planted", printed("WINDOW 0", {"opened": OPENED, "shut": SHUT, "quiet": quiet},
                                          ("opened", "shut", "quiet"))]

    def measures(x, works):
        return {"x": x, "level": 1.75 if works else 0.3, "before": 0.001}

    for e, edge in enumerate(("rise", "fall")):
        blocks.append(printed(f"PIN {e}", {"driven": 1.2e-10}, ("driven",)))
        blocks.append(printed(f"NOMINAL {e} early", measures(0.0, nominal_works)))
        for kind, good, bad, end_works, border in (("early", 0.0, c.OPENING_SPAN, early_end_works, early[edge]),
                                                   ("late", SHUT - OPENED, 0.0, late_end_works, late[edge])):
            blocks.append(printed(f"END {e} {kind}", measures(bad, end_works)))
            for k in range(c.BISECTION_STEPS):
                x = (good + bad) / 2
                works = x <= border if kind == "early" else x >= border
                blocks.append(printed(f"STEP {e} {kind} {k}", measures(x, works)))
                good, bad = (x, bad) if works else (good, x)
    log = "\n".join(blocks + ["DONE"])
    if drop:
        log = log.replace(drop, "")
    return log


EARLY_TIMES = {"rise": 2.6e-10, "fall": 2.3e-10}
LATE_TIMES = {"rise": 7.2e-11, "fall": 1.39e-10}


def parse_opening(log):
    return c.parse_opening(log, job("opening_DD"), OPENING, TYPICAL)


@pytest.mark.parametrize("order", [1, -1])
def test_borders_of_each_edge(order):
    early = dict(zip(("rise", "fall"), (2.58e-10, 2.30e-10)[::order]))
    late = dict(zip(("rise", "fall"), (0.72e-10, 1.39e-10)[::order]))
    found_early, found_late = parse_opening(opening_log(early, late))
    early_step = c.OPENING_SPAN / 2 ** c.BISECTION_STEPS * 1e9
    late_step = (SHUT - OPENED) / 2 ** c.BISECTION_STEPS * 1e9
    for edge in ("rise", "fall"):
        assert early[edge] * 1e9 - early_step <= found_early[edge] <= early[edge] * 1e9
        assert late[edge] * 1e9 <= found_late[edge] <= late[edge] * 1e9 + late_step


def test_edge_as_the_window_opens_that_sets_nothing_fails():
    with pytest.raises(c.CharacteriseError, match="as the window opens does not set WARN"):
        parse_opening(opening_log(EARLY_TIMES, LATE_TIMES, nominal_works=False))


def test_edge_at_the_early_end_that_still_warns_fails():
    with pytest.raises(c.CharacteriseError, match="before the window opens still sets WARN"):
        parse_opening(opening_log(EARLY_TIMES, LATE_TIMES, early_end_works=True))


def test_edge_as_the_window_shuts_that_still_warns_fails():
    with pytest.raises(c.CharacteriseError, match="0 ns before the window shuts still sets WARN"):
        parse_opening(opening_log(EARLY_TIMES, LATE_TIMES, late_end_works=True))


@pytest.mark.parametrize("quiet, fails", [(0.17, False), (0.19, True)])
def test_warning_with_no_edge_fails(quiet, fails):
    log = opening_log(EARLY_TIMES, LATE_TIMES, quiet=quiet)
    if fails:
        with pytest.raises(c.CharacteriseError, match="with no edge of DD"):
            parse_opening(log)
    else:
        parse_opening(log)


@pytest.mark.parametrize("drop", ["STEP 1 late 9\n", "PIN 1\n", "DONE",
                                  "tran1.before = 1.000000e-03\nSTEP 0 early 3\n"])
def test_missing_border_block_fails(drop):
    with pytest.raises(c.CharacteriseError):
        parse_opening(opening_log(EARLY_TIMES, LATE_TIMES, drop=drop))


def test_garbled_border_value_fails():
    log = opening_log(EARLY_TIMES, LATE_TIMES).replace("tran1.level = 1.750000e+00", "tran1.level = high", 1)
    with pytest.raises(c.CharacteriseError, match="level was not measured"):
        parse_opening(log)


def test_borders_need_the_generator():
    from dataclasses import replace
    alone = replace(spec("ge_wdet_1"), pulses=())
    with pytest.raises(c.CharacteriseError, match="window.s borders of DD need a netlist of ge_wwgen_1"):
        c.jobs_for(alone, TYPICAL, {"ge_wdet_1": ROOT / "cells" / "ge_wdet_1.cdl"}, Path("/nonexistent"))


# SEQUENTIAL PARSING

DETECTOR = spec("ge_wdet_1")
SETUP, HOLD = DETECTOR.checks
RISING, FALLING, CLEAR = DETECTOR.arcs
GRID = [0.01, 0.0531329, 0.2823108]
VDD = TYPICAL.vdd
NOMINAL_HALF, NOMINAL_HIGH = 1.0e-10, 1.3e-10


def printed(marker, found, measured=()):
    """A block as ngspice prints it: meas lines, then the print, then the marker line."""
    lines = [f"{name}              =  {found[name]:.6e} at=  1.0e-10" for name in measured]
    lines += [f"{'const' if name == 'x' else 'tran1'}.{name} = {value:.6e}" for name, value in found.items()]
    return "\n".join(lines + [marker])


def check_measures(setup, works):
    if setup:
        return {"reached": 1.3 if works else 0.4, "settled": 1.75 if works else 0.6, "peak": 1.75 if works else 0.6}
    return {"reached": 0.01 if works else 1.2, "settled": 0.01 if works else 1.7, "peak": 0.02 if works else 1.7}


def check_ends(i, j):
    related_ramp, pin_ramp = (c.ramp_time(slew) * 1e-9 for slew in (GRID[i], GRID[j]))
    return -(c.LATE * NOMINAL_HIGH + related_ramp / 2 + c.MARGIN), (related_ramp + pin_ramp) / 2 + c.MARGIN


def check_log(check, border, late_end_works=None):
    """A planted setup or hold run whose cell works on one side of border(i, j), a time in seconds."""
    setup = check.kind.startswith("setup")
    blocks = ["Circuit: planted"]
    for i, j in ((i, j) for i in range(3) for j in range(3)):
        works = (lambda x: x <= border(i, j)) if setup else (lambda x: x >= border(i, j))
        blocks.append(printed(f"NOMINAL {i} {j}", {"delay_half": NOMINAL_HALF, "delay_high": NOMINAL_HIGH,
                                                   "before": 0.001}))
        early_end, late_end = check_ends(i, j)
        verdict = works(late_end) if late_end_works is None else late_end_works
        blocks.append(printed(f"END {i} {j}", {"x": late_end, **check_measures(setup, verdict)}, ("peak",)))
        good, bad = (early_end, late_end) if setup else (late_end, early_end)
        for k in range(c.BISECTION_STEPS):
            x = (good + bad) / 2
            blocks.append(printed(f"STEP {i} {j} {k}", {"x": x, **check_measures(setup, works(x))}, ("peak",)))
            good, bad = (x, bad) if works(x) else (good, x)
    return "\n".join(blocks + ["DONE"])


def parse_check(log, check=SETUP):
    return c.parse_check(log, job(check.kind), check, "rise", TYPICAL, GRID, 0.0005)


def resolution(i, j):
    early_end, late_end = check_ends(i, j)
    return (late_end - early_end) / 2 ** c.BISECTION_STEPS * 1e9


def border_at(i, j):
    return -(60 + 20 * i + 7 * j) * 1e-12


def test_setup_is_found_on_the_working_side():
    table = parse_check(check_log(SETUP, border_at))
    assert table.index_1 == GRID and table.index_2 == GRID
    for i in range(3):
        for j in range(3):
            truth = -border_at(i, j) * 1e9
            assert truth <= table.values[i][j] <= truth + resolution(i, j)


def test_hold_is_found_on_the_working_side():
    table = parse_check(check_log(HOLD, border_at), HOLD)
    for i in range(3):
        for j in range(3):
            truth = border_at(i, j) * 1e9
            assert truth <= table.values[i][j] <= truth + resolution(i, j)


def test_setup_that_a_late_edge_still_meets_fails():
    with pytest.raises(c.CharacteriseError, match="still sets WARN"):
        parse_check(check_log(SETUP, border_at, late_end_works=True))


def test_hold_that_a_late_edge_breaks_fails():
    with pytest.raises(c.CharacteriseError, match="does not leave WARN"):
        parse_check(check_log(HOLD, border_at, late_end_works=False), HOLD)


def test_step_away_from_the_middle_fails():
    log = check_log(SETUP, border_at)
    blocks = log.split("STEP 1 2 4\n")
    shifted = re.sub(r"const\.x = (\S+)\ntran1\.reached = (\S+)\ntran1\.settled = (\S+)\ntran1\.peak = (\S+)\nSTEP 1 2 5",
                     lambda m: f"const.x = {float(m[1]) + 3e-12:.6e}\ntran1.reached = {m[2]}\ntran1.settled = {m[3]}"
                               f"\ntran1.peak = {m[4]}\nSTEP 1 2 5", blocks[1], count=1)
    with pytest.raises(c.CharacteriseError, match="point 1 2: step 5 ran at"):
        parse_check("STEP 1 2 4\n".join([blocks[0], shifted]))


def test_verdict_that_ngspice_took_otherwise_fails():
    # Step 3 of point 0 0 printed the other verdict, so step 4 lies where the branch did not lead
    head, rest = check_log(SETUP, border_at).split("STEP 0 0 2\n", 1)
    step, tail = rest.split("STEP 0 0 3\n", 1)
    position = float(re.search(r"const\.x = (\S+)", step)[1])
    flipped = printed("STEP 0 0 3", {"x": position, **check_measures(True, "tran1.reached = 1.3" not in step)})
    with pytest.raises(c.CharacteriseError, match="point 0 0: step 4 ran at"):
        parse_check(head + "STEP 0 0 2\n" + flipped + "\n" + tail)


def test_missing_step_fails():
    log = check_log(SETUP, border_at)
    start = log.index("STEP 2 2 8")
    cut = log.rindex("\n", 0, log.rindex("const.x", 0, start))
    with pytest.raises(c.CharacteriseError, match="no STEP 2 2 8"):
        parse_check(log[:cut] + log[start + len("STEP 2 2 8"):])


def test_truncated_check_log_fails():
    log = check_log(HOLD, border_at)
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        parse_check(log[:int(len(log) * 0.6)], HOLD)


def test_garbled_check_measure_fails():
    log = check_log(HOLD, border_at).replace("tran1.peak = 2.000000e-02", "tran1.peak = 2.0e-0x2", 1)
    with pytest.raises(c.CharacteriseError, match="peak was not measured"):
        parse_check(log, HOLD)


def test_nominal_that_starts_high_fails():
    log = check_log(SETUP, border_at).replace("tran1.before = 1.000000e-03\nNOMINAL 2 1",
                                              "tran1.before = 1.700000e+00\nNOMINAL 2 1")
    with pytest.raises(c.CharacteriseError, match="point 2 1: the output is at 1.7 V before the nominal edge"):
        parse_check(log)


def test_measure_of_the_next_transient_is_not_taken():
    log = "\n".join(["delay = 1.0e-10", "POINT 0 0 0", "delay = 2.0e-10", "slew = 3.0e-11", "before = 0.0",
                     "after = 1.8", "POINT 0 0 1", "DONE"])
    found = {(marker, key): text for marker, key, text in c.sections(log, job())}
    with pytest.raises(c.CharacteriseError, match="slew was not measured"):
        c.values(found["POINT", ("0", "0", "0")], ("delay", "slew"), "probe")


# JUDGES AT THEIR LIMITS

def test_setup_judge_limits():
    assert c.setup_works({"reached": 0.5 * VDD, "settled": 0.9 * VDD}, VDD)
    assert not c.setup_works({"reached": 0.5 * VDD * (1 - 1e-6), "settled": 0.9 * VDD}, VDD)
    assert not c.setup_works({"reached": 0.5 * VDD, "settled": 0.9 * VDD * (1 - 1e-6)}, VDD)


def test_hold_judge_limits():
    assert c.hold_works({"peak": 0.1 * VDD * (1 - 1e-6)}, VDD)
    assert not c.hold_works({"peak": 0.1 * VDD}, VDD)


def test_width_judge_limits():
    assert c.width_works({"lowest": 0.9 * VDD}, VDD)
    assert not c.width_works({"lowest": 0.9 * VDD * (1 - 1e-6)}, VDD)


@pytest.mark.parametrize("good, bad", [(-2e-10, 1e-10), (1e-10, -2e-10)])
def test_replay_keeps_the_working_end_in_either_order(good, bad):
    border, steps = -3.3e-11, []
    works = (lambda x: x <= border) if good < bad else (lambda x: x >= border)
    low, high = good, bad
    for _ in range(c.BISECTION_STEPS):
        x = (low + high) / 2
        steps.append({"x": x, "ok": works(x)})
        low, high = (x, high) if works(x) else (low, x)
    found = c.replay(good, bad, steps, lambda step: step["ok"], "probe")
    assert works(found)
    assert abs(found - border) <= abs(bad - good) / 2 ** c.BISECTION_STEPS


def test_replay_of_too_few_steps_fails():
    with pytest.raises(c.CharacteriseError, match="9 bisection steps, not 10"):
        c.replay(0.0, 1.0, [{"x": 0.5}] * 9, lambda step: True, "probe")


# SEQUENTIAL ARCS

def arc_point(delay, slew, before=0.001, after=1.79):
    return {"delay": delay, "slew": slew, "before": before, "after": after}


def sequential_log(arc, slews, loads, point):
    blocks = [printed(f"POINT {i} {j} {k}", point(i, j, k)) for i in range(len(slews)) for j in range(len(loads))
              for k in range(len(arc.leads))]
    return "\n".join(["Circuit: planted"] + blocks + ["DONE"])


@pytest.mark.parametrize("slowest", [0, 3])
def test_clear_keeps_its_slowest_lead(slowest):
    slews, loads = [0.01, 0.5], [0.0005, 0.005]
    log = sequential_log(CLEAR, slews, loads, lambda i, j, k: arc_point(
        (1.0 + (0.2 if k == slowest else 0.01 * k)) * 1e-10, (3 + k) * 1e-11, 1.79, 0.002))
    arc = c.parse_sequential_arc(log, job("CLK_WARN_clear"), CLEAR, TYPICAL, slews, loads)
    assert arc.cell_rise is None and arc.rise_transition is None and arc.kind == "clear"
    assert arc.cell_fall.values[1][1] == pytest.approx(0.12)
    assert arc.fall_transition.values[1][1] == pytest.approx((3 + slowest) * 1e-2)


def test_edge_arc_that_does_not_set_the_output_fails():
    slews, loads = [0.01, 0.5], [0.0005, 0.005]
    log = sequential_log(RISING, slews, loads, lambda i, j, k: arc_point(1e-10, 3e-11, after=1.6 if i else 1.79))
    with pytest.raises(c.CharacteriseError, match="point 1 0 lead 0: WARN goes from 0.001 V to 1.6 V, not fully rise"):
        c.parse_sequential_arc(log, job("DD_WARN_rising_edge"), RISING, TYPICAL, slews, loads)


def test_clear_with_a_lead_missing_fails():
    slews, loads = [0.01, 0.5], [0.0005, 0.005]
    log = sequential_log(CLEAR, slews, loads, lambda i, j, k: arc_point(1e-10, 3e-11, 1.79, 0.002))
    log = re.sub(r"(?s)const\.delay[^P]*POINT 1 1 2\n", "", log.replace("tran1.", "const."))
    with pytest.raises(c.CharacteriseError, match="no POINT 1 1 2"):
        c.parse_sequential_arc(log, job("CLK_WARN_clear"), CLEAR, TYPICAL, slews, loads)


# PULSE WIDTH

PULSE = DETECTOR.pulses[0]
FLAG = 1.544055e-10
WINDOW = {"opened": 1.6e-10, "shut": 4.72e-10, "closed": 4.87e-10, "quiet": 0.03}


def pulse_log(setups, widths, window=WINDOW, long_clock_works=True, lead=0, passed_over=False):
    """A planted pulse-width run with a setup border and a width border for each clock slew and data edge. Its
    nominal data edge is the try numbered lead, after as many earlier tries that did not warn."""
    data_ramp = c.ramp_time(GRID[0]) * 1e-9
    blocks = ["Circuit: planted"]
    for i, slew in enumerate(GRID):
        clock = c.LEAD_START + c.ramp_time(slew) * 1e-9 / 2
        blocks.append(printed(f"WINDOW {i}", window))
        for e in range(2):
            for k in range(lead):
                blocks.append(printed(f"TRY {i} {e} {k}", {"early": 1.75 if passed_over and k == 0 else 0.4}))
            blocks.append(printed(f"NOMINAL {i} {e}", {"delay_half": NOMINAL_HALF, "delay_high": NOMINAL_HIGH,
                                                       "level": 0.001, "lead": lead}))
            good = window["opened"] + data_ramp / 2 + c.MARGIN - lead * (window["shut"] - window["opened"]) / 2 \
                - window["shut"]
            bad = window["closed"] - window["shut"] + data_ramp / 2 + c.MARGIN
            blocks.append(printed(f"END {i} {e} setup", {"x": bad, "reached": 0.01, "settled": 0.01}))
            for k in range(c.BISECTION_STEPS):
                x = (good + bad) / 2
                works = x <= setups[e]
                blocks.append(printed(f"STEP {i} {e} setup {k}", {"x": x, "reached": 1.3 if works else 0.2,
                                                                   "settled": 1.75 if works else 0.3}))
                good, bad = (x, bad) if works else (good, x)
            border = window["shut"] + good
            good, bad = border + c.LATE * NOMINAL_HIGH + FLAG + c.ramp_time(slew) * 1e-9 + c.MARGIN - clock, border - clock
            blocks.append(printed(f"END {i} {e} width", {"x": good, "lowest": 1.75 if long_clock_works else 0.9}))
            for k in range(c.BISECTION_STEPS):
                x = (good + bad) / 2
                works = x >= widths[e]
                blocks.append(printed(f"STEP {i} {e} width {k}", {"x": x, "lowest": 1.75 if works else 0.4}))
                good, bad = (x, bad) if works else (good, x)
    return "\n".join(blocks + ["DONE"])


def parse_pulse(log):
    return c.parse_pulse(log, job("pulse_CLK"), TYPICAL, GRID, GRID[0], FLAG)


@pytest.mark.parametrize("widths", [(5.0e-10, 5.5e-10), (5.5e-10, 5.0e-10)])
def test_pulse_width_is_the_longer_edge(widths):
    curve = parse_pulse(pulse_log((-9e-11, -1.5e-10), widths))
    assert curve.index_1 == GRID
    for value in curve.values:
        assert 0.55 <= value <= 0.55 + 1e-3


def test_pulse_from_an_earlier_nominal_edge():
    setups, widths = (-3.5e-10, -4.0e-10), (2.5e-10, 3.0e-10)
    log = pulse_log(setups, widths, lead=2)
    assert c.transients(log) == c.transients(pulse_log(setups, widths)) + 3 * 2 * 2
    for value in parse_pulse(log).values:
        assert 0.30 <= value <= 0.30 + 1e-3


def test_pulse_whose_passed_over_try_warned_fails():
    with pytest.raises(c.CharacteriseError, match="data rise: try 0 warned but was passed over"):
        parse_pulse(pulse_log((-3.5e-10, -4.0e-10), (5.0e-10, 5.5e-10), lead=2, passed_over=True))


def test_pulse_with_no_warned_try_fails():
    log = pulse_log((-9e-11, -1.5e-10), (5.0e-10, 5.5e-10)).replace("tran1.lead = 0.000000e+00\nNOMINAL 1 0",
                                                                   f"tran1.lead = {c.NOMINAL_TRIES + 1}\nNOMINAL 1 0")
    with pytest.raises(c.CharacteriseError, match=f"the nominal data edge is try {c.NOMINAL_TRIES + 1}"):
        parse_pulse(log)


def test_pulse_width_that_no_clock_meets_fails():
    with pytest.raises(c.CharacteriseError, match="does not last the flag time"):
        parse_pulse(pulse_log((-9e-11, -1.5e-10), (5.0e-10, 5.5e-10), long_clock_works=False))


def test_warning_with_no_data_edge_fails():
    with pytest.raises(c.CharacteriseError, match="rises to 1.2 V with no data edge"):
        parse_pulse(pulse_log((-9e-11, -1.5e-10), (5.0e-10, 5.5e-10), {**WINDOW, "quiet": 1.2}))


def test_truncated_pulse_log_fails():
    log = pulse_log((-9e-11, -1.5e-10), (5.0e-10, 5.5e-10))
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        parse_pulse(log[:log.index("STEP 2 1 width 3")])


@pytest.mark.parametrize("corner, width", [(TYPICAL, 0.1544055e-9),
                                           (liberty.Corner("ss_100C_1v60", "ss", 1.6, 100.0), 0.3258046e-9)])
def test_flag_time_is_the_kit_register_pulse(corner, width):
    assert c.flag_time(corner, PULSE) == pytest.approx(width)


# SEQUENTIAL DECKS

def detector_jobs(netlists=None):
    stub = ROOT / "tests" / "cases" / "characterise" / "detector.spice"
    return c.jobs_for(DETECTOR, TYPICAL, netlists or {"ge_wdet_1": stub, "ge_wwgen_1": stub}, Path("/nonexistent"))


def test_detector_runs_one_process_for_each_table():
    made = detector_jobs()
    names = [found.name for _, found in made]
    assert names == ["DD_WARN_rising_edge", "DD_WARN_falling_edge", "CLK_WARN_clear",
                     "setup_falling_DD_rise", "setup_falling_DD_fall", "hold_falling_DD_rise", "hold_falling_DD_fall",
                     "pulse_CLK", "opening_DD", "capacitance", "leakage"]
    assert len({found.folder for _, found in made}) == len(made)
    for key, found in made:
        assert found.deck.count("set num_threads=1") == 1
        if key[0] == "check":
            assert found.deck.count(f"while k < {c.BISECTION_STEPS}") == 9
        if key[0] == "pulse":
            assert found.deck.count(f"while k < {c.BISECTION_STEPS}") == 12
        if key[0] == "opening":
            assert found.deck.count(f"while k < {c.BISECTION_STEPS}") == 4
            assert "Xgenerator" in found.deck and "sky130_fd_sc_hd__buf_4" in found.deck


@pytest.mark.parametrize("lead", CLEAR.leads)
def test_clear_starts_once_the_setting_edge_has_settled(lead):
    points, judged, stop = c.sequential_transient(DETECTOR, CLEAR, lead, 0.01, 0.0005)
    for pin, pairs in points.items():
        times = [time for time, _ in pairs]
        assert times == sorted(times) and len(set(times)) == len(times), pin
    setting = points["DD"][-1][0]
    assert judged - setting >= c.LEAD_SETTLE
    assert points["CLK"][-2:] == [(judged, 1), (judged + c.ramp_time(0.01) * 1e-9, 0)]
    assert stop > judged


def test_detector_needs_the_generator_netlist():
    stub = ROOT / "tests" / "cases" / "characterise" / "detector.spice"
    with pytest.raises(c.CharacteriseError, match="needs a netlist of ge_wwgen_1"):
        detector_jobs({"ge_wdet_1": stub})


def detector_leakage_log(levels):
    return "\n".join(f"STATE {n}\ncurrent_supply = -5.0e-12\nkept_warn = {level}" for n, level in enumerate(levels)) + "\nDONE"


def test_detector_leakage_names_the_kept_output():
    leakage = job("leakage")
    found = c.parse_leakage(detector_leakage_log([1e-8] * 5 + [0.1 * VDD] + [1e-8] * 2), leakage, DETECTOR, TYPICAL)
    assert [state.when for state in found][4:] == ["CLK&!DD&!WIN&!WARN", "CLK&!DD&WIN&!WARN",
                                                   "CLK&DD&!WIN&!WARN", "CLK&DD&WIN&!WARN"]
    assert found[0].value == pytest.approx(0.009)
    with pytest.raises(c.CharacteriseError, match="state CLK&!DD&WIN at tt_025C_1v80: WARN settles at 0.18 V, not in its kept"):
        c.parse_leakage(detector_leakage_log([1e-8] * 5 + [0.1 * VDD * 1.001] + [1e-8] * 2), leakage, DETECTOR, TYPICAL)


def test_detector_leakage_starts_from_the_kept_state():
    stub = ROOT / "tests" / "cases" / "characterise" / "detector.spice"
    deck = c.leakage_deck(DETECTOR, TYPICAL, stub)
    assert deck.index(".nodeset v(warn)=0") < deck.index(".control")
    assert ".nodeset" not in c.leakage_deck(spec("ge_isolo_1"), TYPICAL, ROOT / "tests" / "cases" / "characterise" / "probe.spice")


# SECOND SIMULATION OF THE DETECTOR

def schematic_netlist(cdl, path):
    """The hand-drawn schematic as ngspice reads it, each device a call of the kit's subcircuit."""
    text = re.sub(r"^M(\S+)((?:\s+\S+){4})\s+(nfet_01v8|pfet_01v8_hvt|pfet_01v8)\b", r"XM\1\2 sky130_fd_pr__\3",
                  Path(cdl).read_text(), flags=re.MULTILINE)
    if re.search(r"^M", text, re.MULTILINE):
        raise AssertionError(f"{cdl} holds a device that the conversion does not know")
    path.write_text(text)
    return path


def drawn_netlist(name, tmp_path_factory):
    """The extracted netlist once the cell is drawn, its schematic until then."""
    from gewatch.cells import GENERATORS
    if name in GENERATORS:
        gds.write(name, ROOT / "build" / "gds")
        subprocess.run(["signoff", "extract", "signoff/gewatch.toml", name], cwd=ROOT, check=True,
                       capture_output=True)
        return ROOT / "build" / "extracted" / f"{name}.spice"
    return schematic_netlist(ROOT / "cells" / f"{name}.cdl", tmp_path_factory.mktemp("schematic") / f"{name}.spice")


@pytest.fixture(scope="module")
def detector_netlist(tmp_path_factory):
    return drawn_netlist("ge_wdet_1", tmp_path_factory)


def crossing(time, wave, level, after):
    """The first time after a given time at which a waveform crosses a level, or None."""
    import numpy
    above = wave >= level
    for k in numpy.nonzero(above[1:] != above[:-1])[0]:
        if time[k + 1] > after:
            return time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])
    return None


def second_look(netlist, folder, slew, cases):
    """WARN of a plain deck around each DD edge. A case is (name, DD edge, DD midpoint less WIN's falling
    midpoint, or None for a WIN that stays high); each gives DD's midpoint and WARN's waveform."""
    import numpy
    vdd, ramp = TYPICAL.vdd, c.ramp_time(slew) * 1e-9
    shut, stop, step = 1.0e-9, 2.5e-9, c.step_size(ramp)
    lines = ["* ge_wdet_1 second look at DD against WIN",
             f'.lib "{kit.spice_models()}" tt', f'.include "{netlist}"', ".temp 25", ".options reltol=1e-4",
             ".param shut=1e-9 at=5e-10 from=0 to=1.8",
             f"vsupply vdd 0 {vdd}",
             f"vclock clk 0 pwl(0 0 1e-10 0 1.1e-10 {vdd})",
             f"vwindow win 0 pwl(0 0 2e-10 0 2.1e-10 {vdd} {{shut-{ramp / 2}}} {vdd} {{shut+{ramp / 2}}} 0)",
             f"vdata dd 0 pwl(0 {{from}} {{at-{ramp / 2}}} {{from}} {{at+{ramp / 2}}} {{to}})",
             "xdut clk dd 0 0 vdd vdd warn win ge_wdet_1",
             "cwarn warn 0 0.5f",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for name, edge, offset in cases:
        at = 5e-10 if offset is None else shut + offset
        lines += [f"alterparam shut={1.0 if offset is None else shut}", f"alterparam at={at}",
                  f"alterparam from={0 if edge == 'rise' else vdd}", f"alterparam to={vdd if edge == 'rise' else 0}",
                  "reset", f"tran {step} {stop} 0 {step}", f"wrdata {folder / name}.txt v(warn)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    c.run(c.Job("ge_wdet_1", TYPICAL.name, "second_look", folder, "\n".join(lines)))
    waves = {}
    for name, edge, offset in cases:
        data = numpy.loadtxt(folder / f"{name}.txt")
        waves[name] = ((5e-10 if offset is None else shut + offset), data[:, 0], data[:, 1])
    return waves


def final_bracket(log, found, slew):
    """The width of a constraint's last bisection bracket, from the nominal delay that it printed."""
    (text,) = [text for marker, _, text in c.sections(log, found) if marker == "NOMINAL"]
    high = c.values(text, ("delay_high",), "nominal")["delay_high"]
    return (c.LATE * high + 1.5 * c.ramp_time(slew) * 1e-9 + 2 * c.MARGIN) / 2 ** c.BISECTION_STEPS


def test_detector_warns_at_its_setup_and_not_at_its_hold(detector_netlist, tmp_path):
    import numpy
    slew, load = 0.0531329, 0.0005
    checks = [(check, edge) for check in DETECTOR.checks for edge in ("rise", "fall")]
    jobs = [c.Job("ge_wdet_1", TYPICAL.name, f"{check.kind}_{edge}", tmp_path / f"{check.kind}_{edge}",
                  c.check_deck(DETECTOR, check, edge, TYPICAL, detector_netlist, [slew], load))
            for check, edge in checks]
    logs = c.run_all(jobs, workers=3, report=lambda line, flush: print(line))
    borders = {(check.kind, edge): c.parse_check(log, found, check, edge, TYPICAL, [slew], load).values[0][0] * 1e-9
               for (check, edge), found, log in zip(checks, jobs, logs)}
    brackets = {(check.kind, edge): final_bracket(log, found, slew) for (check, edge), found, log in zip(checks, jobs, logs)}

    # The bisection ends within one final bracket of the border, and this deck's own time grid
    # moves the border by a small part of that, so the edges at the setup and hold are taken one
    # bracket further out
    cases = []
    for edge in ("rise", "fall"):
        setup, hold = borders["setup_falling", edge], borders["hold_falling", edge]
        cases += [(f"nominal_{edge}", edge, None), (f"setup_{edge}", edge, -setup - brackets["setup_falling", edge]),
                  (f"inside_setup_{edge}", edge, -0.7 * setup), (f"hold_{edge}", edge, hold + brackets["hold_falling", edge]),
                  (f"inside_hold_{edge}", edge, hold - 0.3 * abs(hold))]
    waves = second_look(detector_netlist, tmp_path / "second", slew, cases)

    vdd = TYPICAL.vdd
    for edge in ("rise", "fall"):
        at, time, warn = waves[f"nominal_{edge}"]
        half, high = crossing(time, warn, vdd / 2, at) - at, crossing(time, warn, 0.9 * vdd, at) - at

        def on_time(name):
            at, time, warn = waves[name]
            late = crossing(time, warn, vdd / 2, at)
            settled = numpy.interp(at + c.LATE * high, time, warn)
            return late is not None and late - at <= c.LATE * half and settled >= 0.9 * vdd

        def peak(name):
            at, time, warn = waves[name]
            return warn[time >= at - c.ramp_time(slew) * 1e-9].max()

        setup, hold = borders["setup_falling", edge], borders["hold_falling", edge]
        print(f"DD {edge}: setup {setup * 1e12:.1f} ps, hold {hold * 1e12:.1f} ps, nominal {half * 1e12:.1f} ps; "
              f"WARN peaks at {peak(f'hold_{edge}'):.3f} V at the hold and {peak(f'inside_hold_{edge}'):.3f} V inside it")
        assert on_time(f"setup_{edge}")
        assert not on_time(f"inside_setup_{edge}")
        assert peak(f"hold_{edge}") < 0.1 * vdd
        assert peak(f"inside_hold_{edge}") >= 0.1 * vdd


@pytest.fixture(scope="module")
def window_netlist():
    gds.write("ge_wwgen_1", ROOT / "build" / "gds")
    subprocess.run(["signoff", "extract", "signoff/gewatch.toml", "ge_wwgen_1"], cwd=ROOT, check=True,
                   capture_output=True)
    return ROOT / "build" / "extracted" / "ge_wwgen_1.spice"


def clocked_look(netlist, window, folder, cases, stop=1.0e-9, cell="ge_wdet_1", clock=1e-10):
    """WARN of a warning cell behind the window generator. A case is (name, data edge, data midpoint, CLK
    high time), with CLK rising at clock; each gives WARN's waveform."""
    import numpy
    vdd, ramp = TYPICAL.vdd, c.ramp_time(0.01) * 1e-9
    nodes = {"CLK": "clk", "DD": "dd", "D": "dd", "WIN": "win", "WARN": "warn", "Q": "q", "VPWR": "vdd",
             "VPB": "vdd", "VGND": "0", "VNB": "0"}
    lines = [f"* {cell} behind ge_wwgen_1, second look at the clock's high phase",
             f'.lib "{kit.spice_models()}" tt', f'.include "{netlist}"', f'.include "{window}"', ".temp 25",
             ".options reltol=1e-4", ".param high=1 at=1 from=0 to=1.8",
             f"vsupply vdd 0 {vdd}",
             f"vclock clk 0 pwl(0 0 {clock - ramp / 2} 0 {clock + ramp / 2} {vdd} {{{clock}+high-{ramp / 2}}} {vdd} "
             f"{{{clock}+high+{ramp / 2}}} 0)",
             f"vdata dd 0 pwl(0 {{from}} {{at-{ramp / 2}}} {{from}} {{at+{ramp / 2}}} {{to}})",
             "xwindow clk 0 0 vdd vdd win ge_wwgen_1",
             f"xdut {' '.join(nodes[port] for port in c.ports(netlist, cell))} {cell}",
             "cwarn warn 0 0.5f",
             ".control", "set num_threads=1", "set wr_singlescale"]
    for name, edge, at, high in cases:
        lines += [f"alterparam high={high}", f"alterparam at={at}", f"alterparam from={0 if edge == 'rise' else vdd}",
                  f"alterparam to={vdd if edge == 'rise' else 0}", "reset", f"tran 1e-12 {stop} 0 1e-12",
                  f"wrdata {folder / name}.txt v(warn)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    c.run(c.Job(cell, TYPICAL.name, folder.name, folder, "\n".join(lines)))
    return {name: numpy.loadtxt(folder / f"{name}.txt") for name, *_ in cases}


def high_phase_keeps_the_warning(netlist, window_netlist, cell_spec, folder, times, clock, stop):
    """Characterise the warning's CLK high phase at the fastest clock, then scan the data edge across the
    window with a long clock and check that the phase keeps the latest full warning for t_flag, and that
    a phase 30 % shorter does not."""
    vdd = TYPICAL.vdd
    pulse = cell_spec.pulses[0]
    flag = c.flag_time(TYPICAL, pulse)
    load = c.index_values(TYPICAL, cell_spec.kit_cell, cell_spec.load_points)[1][0]
    width_job = c.Job(cell_spec.name, TYPICAL.name, "pulse_CLK", folder / "pulse",
                      c.pulse_deck(cell_spec, pulse, TYPICAL, netlist, window_netlist, [0.01], 0.01, load, flag))
    width = c.parse_pulse(c.run(width_job), width_job, TYPICAL, [0.01], 0.01, flag,
                          c.pulse_start(pulse)).values[0] * 1e-9

    # The latest data edge of each kind that still warns no more than 10 % later than the quickest
    # warning of the scan
    scan = clocked_look(netlist, window_netlist, folder / "scan",
                        [(f"{edge}_{k}", edge, at, 1.0e-9) for edge in ("rise", "fall") for k, at in enumerate(times)],
                        stop, cell_spec.name, clock)
    latest = {}
    for edge in ("rise", "fall"):
        delays = [crossing(scan[f"{edge}_{k}"][:, 0], scan[f"{edge}_{k}"][:, 1], 0.9 * vdd, at)
                  for k, at in enumerate(times)]
        quickest = min(delay - at for delay, at in zip(delays, times) if delay is not None)
        warned = [(at, delay) for delay, at in zip(delays, times) if delay is not None and delay - at <= c.LATE * quickest]
        latest[edge] = max(warned)
        at, delay = latest[edge]
        print(f"{pulse.data} {edge}: latest warned edge {(at - clock) * 1e12:.0f} ps after CLK, WARN at 90 % "
              f"{(delay - clock) * 1e12:.0f} ps; characterised high phase {width * 1e12:.1f} ps")
        # The characterised phase covers the scan's latest warning and the flag time
        assert width >= delay - clock + flag

    checks = clocked_look(netlist, window_netlist, folder / "checks",
                          [(f"{edge}_{share}", edge, latest[edge][0], share * width)
                           for edge in ("rise", "fall") for share in (1.0, 0.7)], stop, cell_spec.name, clock)
    for edge in ("rise", "fall"):
        for share, lasts in ((1.0, True), (0.7, False)):
            time, warn = checks[f"{edge}_{share}"][:, 0], checks[f"{edge}_{share}"][:, 1]
            fall = clock + share * width
            held = warn[(time >= fall - flag) & (time <= fall)]
            assert (held.min() >= 0.9 * vdd) == lasts, f"{pulse.data} {edge}, CLK high for {share} of the phase"


def test_clock_high_phase_keeps_a_late_warning_for_the_flag_time(detector_netlist, window_netlist, tmp_path):
    # DD edges in 10 ps steps across the window
    clock = 1e-10
    times = [clock + 1e-11 * step for step in range(15, 46)]
    high_phase_keeps_the_warning(detector_netlist, window_netlist, DETECTOR, tmp_path, times, clock, 1.0e-9)


def test_flop_clock_high_phase_keeps_a_late_warning_for_the_flag_time(flop_netlist, window_netlist, tmp_path):
    # D reaches the detector t_buf after it changes, so its edges run from 400 ps before the clock
    # edge to 250 ps after it
    clock = 5e-10
    times = [clock + 1e-11 * step for step in range(-40, 26)]
    high_phase_keeps_the_warning(flop_netlist, window_netlist, FLOP, tmp_path, times, clock, clock + 1.2e-9)

# REGISTER CHECKS

FLOP = spec("ge_wdff_1")
SETUP_CLOCK, HOLD_CLOCK = FLOP.captures
HIGH, LOW = FLOP.phases


def capture_log(capture, border, far_end_works=False):
    """A planted setup or hold run against the rising clock, whose register works on one side of border(i, j)."""
    setup = capture.kind == "setup_rising"
    blocks = ["Circuit: planted"]
    for i, j in ((i, j) for i in range(3) for j in range(3)):
        works = (lambda x: x <= border(i, j)) if setup else (lambda x: x >= border(i, j))
        early_end, late_end = c.capture_ends(*(c.ramp_time(slew) * 1e-9 for slew in (GRID[i], GRID[j])))
        good, bad = (early_end, late_end) if setup else (late_end, early_end)
        blocks.append(printed(f"NOMINAL {i} {j}", {"delay_half": NOMINAL_HALF, "delay_high": NOMINAL_HIGH,
                                                   "before": 0.001}))
        verdict = far_end_works or works(bad)
        blocks.append(printed(f"END {i} {j}", {"x": bad, "reached": 1.3 if verdict else 0.2,
                                               "settled": 1.75 if verdict else 0.3}))
        for k in range(c.BISECTION_STEPS):
            x = (good + bad) / 2
            blocks.append(printed(f"STEP {i} {j} {k}", {"x": x, "reached": 1.3 if works(x) else 0.2,
                                                        "settled": 1.75 if works(x) else 0.3}))
            good, bad = (x, bad) if works(x) else (good, x)
    return "\n".join(blocks + ["DONE"])


def parse_capture(log, capture=SETUP_CLOCK):
    return c.parse_capture(log, job(capture.kind), capture, "rise", TYPICAL, GRID, 0.0005)


def capture_resolution(i, j):
    early_end, late_end = c.capture_ends(*(c.ramp_time(slew) * 1e-9 for slew in (GRID[i], GRID[j])))
    return (late_end - early_end) / 2 ** c.BISECTION_STEPS * 1e9


@pytest.mark.parametrize("capture, sign", [(SETUP_CLOCK, -1), (HOLD_CLOCK, 1)])
def test_register_check_is_found_on_the_working_side(capture, sign):
    table = parse_capture(capture_log(capture, border_at), capture)
    assert table.index_1 == GRID and table.index_2 == GRID
    for i in range(3):
        for j in range(3):
            truth = sign * border_at(i, j) * 1e9
            assert truth <= table.values[i][j] <= truth + capture_resolution(i, j)


@pytest.mark.parametrize("capture, match", [(SETUP_CLOCK, "takes the new value of D even with its edge after CLK"),
                                            (HOLD_CLOCK, "takes the old value of D even with its edge before CLK")])
def test_register_check_whose_far_end_works_fails(capture, match):
    with pytest.raises(c.CharacteriseError, match=match):
        parse_capture(capture_log(capture, border_at, far_end_works=True), capture)


def test_truncated_or_garbled_register_check_fails():
    log = capture_log(HOLD_CLOCK, border_at)
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        parse_capture(log[:log.index("STEP 1 1 4")], HOLD_CLOCK)
    with pytest.raises(c.CharacteriseError, match="settled was not measured"):
        parse_capture(log.replace("tran1.settled = 1.750000e+00", "tran1.settled = 1.7x", 1), HOLD_CLOCK)
    with pytest.raises(c.CharacteriseError, match="point 0 2: the output is at 1.7 V before the nominal edge"):
        parse_capture(log.replace("tran1.before = 1.000000e-03\nNOMINAL 0 2", "tran1.before = 1.700000e+00\nNOMINAL 0 2"),
                      HOLD_CLOCK)


def test_register_check_with_a_step_missing_fails():
    log = capture_log(SETUP_CLOCK, border_at)
    start = log.index("STEP 2 0 9")
    cut = log.rindex("\n", 0, log.rindex("const.x", 0, start))
    with pytest.raises(c.CharacteriseError, match="no STEP 2 0 9"):
        parse_capture(log[:cut] + log[start + len("STEP 2 0 9"):])


def phase_log(widths, nominal_holds=True):
    """A planted phase run: widths[(phase, value)] is the shortest working phase in seconds."""
    blocks = ["Circuit: planted"]
    for i, slew in enumerate(GRID):
        ramp = c.ramp_time(slew) * 1e-9
        for phase in ("high", "low"):
            for value in ("rise", "fall"):
                name = f"{i} {phase} {value}"
                blocks.append(printed(f"NOMINAL {name}", {"delay_half": NOMINAL_HALF, "delay_high": NOMINAL_HIGH,
                                                          "before": 0.001, "lowest": 1.78 if nominal_holds else 1.5}))
                good, bad = ramp + c.PHASE_SPAN, ramp
                for k in range(c.BISECTION_STEPS):
                    x = (good + bad) / 2
                    works = x >= widths[phase, value]
                    blocks.append(printed(f"STEP {name} {k}", {"x": x, "reached": 1.3 if works else 0.4,
                                                               "lowest": 1.75 if works else 0.6}))
                    good, bad = (x, bad) if works else (good, x)
    return "\n".join(blocks + ["DONE"])


def parse_phases(log):
    return c.parse_phases(log, job("phases_CLK"), TYPICAL, GRID)


@pytest.mark.parametrize("rise, fall", [(2.0e-10, 2.6e-10), (2.6e-10, 2.0e-10)])
def test_each_phase_is_the_longer_value(rise, fall):
    high, low = parse_phases(phase_log({("high", "rise"): rise, ("high", "fall"): fall,
                                        ("low", "rise"): fall + 4e-11, ("low", "fall"): rise + 4e-11}))
    resolution = c.PHASE_SPAN / 2 ** c.BISECTION_STEPS * 1e9
    assert high.index_1 == low.index_1 == GRID
    # A phase can be no shorter than the clock's own edges
    for slew, high_value, low_value in zip(GRID, high.values, low.values):
        shortest = c.ramp_time(slew)
        assert max(0.26, shortest) <= high_value <= max(0.26, shortest) + 1.001 * resolution
        assert max(0.30, shortest) <= low_value <= max(0.30, shortest) + 1.001 * resolution


def test_phase_limited_by_its_own_edges_keeps_the_shortest_step():
    high, _ = parse_phases(phase_log({key: 0.0 for key in product(("high", "low"), ("rise", "fall"))}))
    for slew, value in zip(GRID, high.values):
        assert c.ramp_time(slew) <= value <= c.ramp_time(slew) + 1.001 * c.PHASE_SPAN / 2 ** c.BISECTION_STEPS * 1e9


def test_phase_whose_long_end_loses_the_value_fails():
    with pytest.raises(c.CharacteriseError, match="does not hold its new value even after"):
        parse_phases(phase_log({key: 2e-10 for key in product(("high", "low"), ("rise", "fall"))}, nominal_holds=False))


def test_truncated_or_garbled_phase_log_fails():
    log = phase_log({key: 2e-10 for key in product(("high", "low"), ("rise", "fall"))})
    with pytest.raises(c.CharacteriseError, match="stopped before its end"):
        parse_phases(log[:log.index("STEP 2 low rise 3")])
    with pytest.raises(c.CharacteriseError, match="unexpected block STEP 1 middle rise 2"):
        parse_phases(log.replace("STEP 1 low rise 2", "STEP 1 middle rise 2"))


# PULSE WIDTHS AND JOINED ARCS

@pytest.mark.parametrize("first, second", [([0.5, 0.6, 0.9], [0.7, 0.4, 0.9]), ([0.7, 0.4, 0.9], [0.5, 0.6, 0.9])])
def test_widest_takes_the_longest_at_each_slew(first, second):
    found = c.widest([liberty.Curve(GRID, first), liberty.Curve(GRID, second)])
    assert found.index_1 == GRID and found.values == [0.7, 0.6, 0.9]


def test_widest_of_unlike_slews_or_of_none_fails():
    with pytest.raises(c.CharacteriseError, match="pulse widths at different slews"):
        c.widest([liberty.Curve(GRID, [0.5, 0.6, 0.9]), liberty.Curve([0.01, 0.05, 0.3], [0.5, 0.6, 0.9])])
    with pytest.raises(c.CharacteriseError, match="no pulse width"):
        c.widest([])


def edge_table(seed):
    return liberty.Table([0.01, 0.5], [0.0005, 0.005], [[seed, seed + 0.1], [seed + 0.2, seed + 0.3]])


def test_clock_arcs_of_either_output_edge_join():
    rise = liberty.TimingArc("CLK", "non_unate", None, edge_table(0.3), edge_table(0.02), None, None, "rising_edge")
    fall = liberty.TimingArc("CLK", "non_unate", None, None, None, edge_table(0.35), edge_table(0.03), "rising_edge")
    clear = liberty.TimingArc("CLK", "positive_unate", None, None, None, edge_table(0.5), edge_table(0.04), "clear")
    for order in ([rise, fall, clear], [fall, rise, clear]):
        joined = c.joined(order)
        assert len(joined) == 2 and joined[1] == clear
        assert joined[0].cell_rise == edge_table(0.3) and joined[0].cell_fall == edge_table(0.35)
    with pytest.raises(c.CharacteriseError, match="two rising_edge arcs from CLK both give cell_rise"):
        c.joined([rise, rise])


# REGISTER LEAKAGE

def flop_leakage_log(levels):
    return "\n".join(f"STATE {n}\ncurrent_supply = -8.0e-12\nkept_q = {q}\nkept_warn = {warn}"
                     for n, (q, warn) in enumerate(levels)) + "\nDONE"


def test_register_leakage_names_the_value_found():
    leakage = job("leakage")
    levels = [(1e-8, 1e-8)] * 3 + [(0.9 * VDD, 1e-8)] + [(1e-8, 0.1 * VDD)] + [(1.79, 1e-8)] * 3
    found = c.parse_leakage(flop_leakage_log(levels), leakage, FLOP, TYPICAL)
    assert [state.when for state in found][2:6] == ["!CLK&D&!WIN&!Q&!WARN", "!CLK&D&WIN&Q&!WARN",
                                                    "CLK&!D&!WIN&!Q&!WARN", "CLK&!D&WIN&Q&!WARN"]
    with pytest.raises(c.CharacteriseError, match=r"state !CLK&D&WIN at tt_025C_1v80: Q settles halfway, at 1.62 V"):
        c.parse_leakage(flop_leakage_log(levels[:3] + [(0.9 * VDD * 0.999, 1e-8)] + levels[4:]), leakage, FLOP, TYPICAL)
    with pytest.raises(c.CharacteriseError, match="state CLK&!D&!WIN at tt_025C_1v80: WARN settles at 0.18 V, not in its kept"):
        c.parse_leakage(flop_leakage_log(levels[:4] + [(1e-8, 0.1 * VDD * 1.001)] + levels[5:]), leakage, FLOP, TYPICAL)


# REGISTER DECKS

def flop_jobs():
    stub = ROOT / "tests" / "cases" / "characterise" / "flop.spice"
    return c.jobs_for(FLOP, TYPICAL, {"ge_wdff_1": stub, "ge_wwgen_1": stub}, Path("/nonexistent"))


def test_flop_runs_one_process_for_each_table():
    made = flop_jobs()
    assert [found.name for _, found in made] == [
        "CLK_Q_rising_edge_rise", "CLK_Q_rising_edge_fall", "D_WARN_rising_edge", "D_WARN_falling_edge",
        "CLK_WARN_clear", "setup_rising_D_rise", "setup_rising_D_fall", "hold_rising_D_rise", "hold_rising_D_fall",
        "phases_CLK", "setup_falling_D_rise", "setup_falling_D_fall", "hold_falling_D_rise", "hold_falling_D_fall",
        "pulse_CLK", "opening_D", "capacitance", "leakage"]
    assert len({found.folder for _, found in made}) == len(made)
    for key, found in made:
        assert found.deck.count("set num_threads=1") == 1
        if key[0] == "capture":
            assert found.deck.count(f"while k < {c.BISECTION_STEPS}") == 9
        if key[0] == "phase":
            assert found.deck.count(f"while k < {c.BISECTION_STEPS}") == 12


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_register_check_judges_the_value_that_the_edge_stores(kind, edge):
    capture = {SETUP_CLOCK.kind: SETUP_CLOCK, HOLD_CLOCK.kind: HOLD_CLOCK}[kind]
    deck = c.capture_deck(FLOP, capture, edge, TYPICAL, ROOT / "tests" / "cases" / "characterise" / "flop.spice",
                          GRID[:1], 0.0005)
    stored = (edge == "rise") == (kind == "setup_rising")
    assert f"max v(judged_{'rise' if stored else 'fall'})" in deck
    assert f"v(judged_{'fall' if stored else 'rise'})" not in deck.split(".control")[1]
    source = re.search(r"^alter @vinput_d\[pwl\] = \[ (.*) \]$", deck, re.MULTILINE)[1].split()
    levels = [float(level) for level in source[1::2]]
    assert levels[-1] == (VDD if edge == "rise" else 0.0)
    target = 1 if edge == "rise" else 0
    assert levels[0] == VDD * (1 - target if kind == "setup_rising" else target)


# SECOND SIMULATION OF THE FLOP'S SETUP

@pytest.fixture(scope="module")
def flop_netlist(tmp_path_factory):
    return drawn_netlist("ge_wdff_1", tmp_path_factory)


def flop_look(netlist, corner, folder, slew, cases):
    """Q of a plain deck around one rising CLK at 3 ns, after a first CLK pulse has stored D's old level. A case
    is (name, D edge, D midpoint); each gives Q's waveform."""
    import numpy
    vdd, ramp, clock = corner.vdd, c.ramp_time(slew) * 1e-9, 3e-9
    nodes = {"CLK": "clk", "D": "d", "WIN": "0", "Q": "q", "WARN": "warn", "VPWR": "vdd", "VPB": "vdd",
             "VGND": "0", "VNB": "0"}
    order = c.ports(netlist, "ge_wdff_1")
    lines = [f"* ge_wdff_1 second look at D against CLK at {corner.name}",
             f'.lib "{kit.spice_models()}" {corner.process}', f'.include "{netlist}"', f".temp {corner.temp}",
             ".options reltol=1e-4", f".param at=1 from=0 to={vdd}",
             f"vsupply vdd 0 {vdd}",
             f"vclock clk 0 pwl(0 0 2e-10 0 {2e-10 + ramp} {vdd} 1.2e-9 {vdd} {1.2e-9 + ramp} 0 "
             f"{clock - ramp / 2} 0 {clock + ramp / 2} {vdd})",
             f"vdata d 0 pwl(0 {{from}} {{at-{ramp / 2}}} {{from}} {{at+{ramp / 2}}} {{to}})",
             f"xdut {' '.join(nodes[port] for port in order)} ge_wdff_1",
             "cq q 0 0.5f", "cwarn warn 0 0.5f",
             ".control", "set num_threads=1", "set wr_singlescale"]
    step = c.step_size(ramp)
    for name, edge, at in cases:
        lines += [f"alterparam at={at}", f"alterparam from={0 if edge == 'rise' else vdd}",
                  f"alterparam to={vdd if edge == 'rise' else 0}", "reset", f"tran {step} {clock + 2e-9} 0 {step}",
                  f"wrdata {folder / name}.txt v(q)", "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    c.run(c.Job("ge_wdff_1", corner.name, "second_look", folder, "\n".join(lines)))
    return clock, {name: numpy.loadtxt(folder / f"{name}.txt") for name, *_ in cases}


@pytest.mark.parametrize("corner", c.corners(ROOT / "signoff" / "gewatch.limits.toml"), ids=lambda corner: corner.name)
def test_flop_stores_at_its_setup_and_not_inside_it(flop_netlist, tmp_path, corner):
    import numpy
    grid = c.index_values(corner, FLOP.kit_cell, FLOP.load_points, c.CONSTRAINT_POINTS)[0]
    slew, load = grid[1], c.index_values(corner, FLOP.kit_cell)[1][0]
    edges = ("rise", "fall")
    jobs = [c.Job("ge_wdff_1", corner.name, f"setup_{edge}", tmp_path / f"setup_{edge}",
                  c.capture_deck(FLOP, SETUP_CLOCK, edge, corner, flop_netlist, [slew], load)) for edge in edges]
    logs = c.run_all(jobs, workers=2, report=lambda line, flush: print(line))
    setups = {edge: c.parse_capture(log, found, SETUP_CLOCK, edge, corner, [slew], load).values[0][0] * 1e-9
              for edge, found, log in zip(edges, jobs, logs)}
    early_end, late_end = c.capture_ends(c.ramp_time(slew) * 1e-9, c.ramp_time(slew) * 1e-9)
    bracket = (late_end - early_end) / 2 ** c.BISECTION_STEPS

    # Once the flop is drawn, the committed Liberty comes from the same netlist and holds the same setup
    _, cells = liberty.read_library(ROOT / "lib" / f"gewatch__{corner.name}.lib")
    for cell in cells:
        if cell.name == "ge_wdff_1" and flop_netlist.parent == ROOT / "build" / "extracted":
            [table] = [item for pin in cell.inputs if pin.name == "D" for item in pin.constraints
                       if item.kind == "setup_rising"]
            for edge, name in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
                assert getattr(table, name).values[1][1] * 1e-9 == pytest.approx(setups[edge], abs=bracket)

    # The bisection ends within one final bracket of the border, so the edge at the setup is taken
    # one bracket further out
    clock = 3e-9
    cases = []
    for edge in edges:
        setup = setups[edge]
        cases += [(f"nominal_{edge}", edge, clock - 1.4e-9), (f"setup_{edge}", edge, clock - setup - bracket),
                  (f"inside_{edge}", edge, clock - setup + 0.3 * abs(setup))]
    clock, waves = flop_look(flop_netlist, corner, tmp_path / "second", slew, cases)

    vdd = corner.vdd
    for edge in edges:
        def stored(name):
            time, q = waves[name][:, 0], waves[name][:, 1]
            return q if edge == "rise" else vdd - q

        time = waves[f"nominal_{edge}"][:, 0]
        half = crossing(time, stored(f"nominal_{edge}"), vdd / 2, clock) - clock
        high = crossing(time, stored(f"nominal_{edge}"), 0.9 * vdd, clock) - clock

        def on_time(name):
            time, value = waves[name][:, 0], stored(name)
            late = crossing(time, value, vdd / 2, clock)
            return late is not None and late - clock <= c.LATE * half and \
                numpy.interp(clock + c.LATE * high, time, value) >= 0.9 * vdd

        print(f"{corner.name} D {edge}: setup {setups[edge] * 1e12:.1f} ps, CLK to Q {half * 1e12:.1f} ps")
        assert on_time(f"setup_{edge}")
        assert not on_time(f"inside_{edge}")


def test_clock_arc_starts_from_the_stored_value():
    for arc, stored in zip(FLOP.arcs[:2], (0, 1)):
        [lead] = arc.leads
        points, judged = c.lead_points(FLOP, lead, 0.1e-12)
        assert points["CLK"] == [(0.0, 0)] and judged == c.LEAD_START
        deck = c.sequential_arc_deck(FLOP, arc, TYPICAL, ROOT / "tests" / "cases" / "characterise" / "flop.spice",
                                     GRID[:1], [0.0005])
        # The master holds D's new level and the slave the old value, and the master's node is D's
        # complement, so that both nodes sit at the old value
        master = slave = VDD * stored
        assert f".nodeset v(xdut.master)={master:g} v(xdut.master_n)={VDD - master:g} " \
               f"v(xdut.slave)={slave:g} v(xdut.slave_n)={VDD - slave:g}" in deck.split(".control")[0]
    detector_lead = CLEAR.leads[0]
    assert c.lead_points(DETECTOR, detector_lead, 0.0)[1] == pytest.approx(
        c.LEAD_START + 3 * c.LEAD_GAP + c.LEAD_SETTLE)
    assert c.lead_nodeset(DETECTOR, CLEAR.leads, VDD) is None


def test_register_start_of_a_value_that_no_register_holds_fails():
    with pytest.raises(c.CharacteriseError, match="holds 0 or 1"):
        c.register_nodeset(FLOP, 2, 0, VDD)
    with pytest.raises(c.CharacteriseError, match="no master and slave nodes"):
        c.register_nodeset(DETECTOR, 0, 0, VDD)


def test_leads_of_one_deck_from_different_stored_values_fail():
    first, second = (arc.leads[0] for arc in FLOP.arcs[:2])
    with pytest.raises(c.CharacteriseError, match="start from different states"):
        c.lead_nodeset(FLOP, (first, second), VDD)
    with pytest.raises(c.CharacteriseError, match="start from different states"):
        c.lead_nodeset(FLOP, (first, Lead(first.start)), VDD)
    with pytest.raises(c.CharacteriseError, match="clock starts low"):
        c.lead_nodeset(FLOP, (Lead({**first.start, "CLK": 1}, stored=0),), VDD)


def test_sources_take_new_points_without_a_reset():
    points = {"CLK": [(0.0, 0), (1e-10, 0), ("$&clock_to", 1)], "D": [(0.0, 1)]}
    assert c.alter_lines(points, 1.8) == ["alter @vinput_clk[pwl] = [ 0.000000e+00 0 1.000000e-10 0 $&clock_to 1.8 ]",
                                         "alter @vinput_d[pwl] = [ 0.000000e+00 1.8 ]"]
    decks = [found.deck for _, found in flop_jobs()]
    assert all("reset" not in deck.split() and "alterparam" not in deck for deck in decks)


def test_sequential_arc_ends_a_gate_settling_after_its_judged_edge():
    lead = RISING.leads[0]
    for slew, load in ((0.01, 0.0005), (1.5, 0.1)):
        points, judged, stop = c.sequential_transient(DETECTOR, RISING, lead, slew, load)
        assert points["DD"][-1][0] == pytest.approx(judged + c.ramp_time(slew) * 1e-9)
        assert stop == pytest.approx(points["DD"][-1][0] + 1e-9 + c.SETTLE_PER_FARAD * load * 1e-12)

    # Only an edge through the flop's delay line waits for it
    clock_arc, _, data_arc, _, clear = FLOP.arcs
    for arc, lag in ((clock_arc, 0.0), (clear, 0.0), (data_arc, FLOP.delay_line)):
        points, judged, stop = c.sequential_transient(FLOP, arc, arc.leads[0], 0.01, 0.0005)
        assert stop == pytest.approx(points[arc.pin][-1][0] + 1e-9 + c.SETTLE_PER_FARAD * 0.0005e-12 + lag)


@pytest.mark.parametrize("capture, border", [(SETUP_CLOCK, -1.0), (HOLD_CLOCK, 1.0)])
def test_register_check_that_no_step_meets_fails(capture, border):
    # The border lies a second beyond the working end, so every step fails
    with pytest.raises(c.CharacteriseError, match="no bisection step works"):
        parse_capture(capture_log(capture, lambda i, j: border), capture)


def test_phase_that_no_step_meets_fails():
    with pytest.raises(c.CharacteriseError, match="no bisection step works"):
        parse_phases(phase_log({key: 5e-9 for key in product(("high", "low"), ("rise", "fall"))}))


def test_phase_judge_limits():
    assert c.phase_works({"reached": 0.5 * VDD, "lowest": 0.9 * VDD}, VDD)
    assert not c.phase_works({"reached": 0.5 * VDD * (1 - 1e-6), "lowest": 0.9 * VDD}, VDD)
    assert not c.phase_works({"reached": 0.5 * VDD, "lowest": 0.9 * VDD * (1 - 1e-6)}, VDD)
