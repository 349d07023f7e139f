import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from gewatch import characterise as c
from gewatch import area, gds, kit, liberty
from gewatch.catalog import spec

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
        assert re.fullmatch(rf"characterise: {count}/2 ge_probe_1 tt_025C_1v80 (A_X|ISO_X) \d+\.\d s done", line)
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
    assert passed.endswith(" done")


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
    results = [(("arc", arc), job(f"A_{arc.output}"), arc_log(points)) for arc in two.arcs]
    results.append((("capacitance", None), job("capacitance"),
                    "PIN A\ncharge_rise = -3.0e-15\ncharge_fall = 3.0e-15\nDONE"))
    results.append((("leakage", None), job("leakage"),
                    "STATE 0\ncurrent_supply = -1.0e-11\nSTATE 1\ncurrent_supply = -2.0e-11\nDONE"))
    cell = c.assemble(two, TYPICAL, results, slews, loads, 1.0)
    assert [(pin.name, [arc.sense for arc in pin.timing]) for pin in cell.outputs] == [
        ("Y", ["positive_unate"]), ("Z", ["negative_unate"])]
    assert [state.value for state in cell.leakage] == pytest.approx([0.018, 0.036])
