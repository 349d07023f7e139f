import re
import statistics
import subprocess
from pathlib import Path

import pytest

from gewatch import characterise as c
from gewatch import gds, kit, liberty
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
