import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gewatch import liberty
from gewatch.liberty import (Cell, Constraint, Corner, Curve, InputPin, Leakage, LibertyError, OutputPin, PowerArc,
                             Register, StateTable, Table, TimingArc)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "liberty"
TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLEWS = [0.01, 0.0531329, 0.1224745, 0.2823108, 1.5]
LOADS = [0.0005, 0.0034855, 0.0092028, 0.0242979, 0.169383]
COMPLAINT = re.compile(r"(?im)^.*\b(warning|error)\b.*$")


# MADE-UP CELLS
def table(base, per_slew, per_load, slews=SLEWS, loads=LOADS):
    return Table(list(slews), list(loads),
                 [[round(base + per_slew * slew + per_load * load, 6) for load in loads] for slew in slews])


def timing(pin, sense, when, offset=0.0):
    return TimingArc(pin, sense, when,
                     table(0.08 + offset, 0.30, 5.0), table(0.02, 0.10, 8.0),
                     table(0.10 + offset, 0.25, 4.0), table(0.02, 0.08, 6.0))


def power(pin, when):
    return PowerArc(pin, when, table(0.011, 0.001, 0.05), table(0.008, 0.001, -0.02))


def isolation_cell():
    return Cell(
        "ge_probe_iso_1", 7.5072,
        [InputPin("A", 0.00171, 0.001572, {"isolation_cell_data_pin": "true"}),
         InputPin("ISO", 0.00162, 0.001496, {"isolation_cell_enable_pin": "true"})],
        [OutputPin("X", "(A&!ISO)", 0.169383,
                   [timing("A", "positive_unate", "!ISO"), timing("ISO", "negative_unate", "A", 0.02)],
                   [power("A", "!ISO"), power("ISO", "A")])],
        [Leakage("!A&!ISO", 0.0064238), Leakage("!A&ISO", 0.0066454),
         Leakage("A&!ISO", 0.0011725), Leakage("A&ISO", 0.0069574)],
        {"is_isolation_cell": "true"})


def inverter_cell():
    return Cell(
        "ge_probe_inv_1", 3.7536,
        [InputPin("A", 0.00239, 0.002214)],
        [OutputPin("Y", "(!A)", 0.181284, [timing("A", "negative_unate", None)], [power("A", None)])],
        [Leakage("A", 0.0104575), Leakage("!A", 0.0001958)])


GRID = [0.01, 0.0531329, 0.2823108]


def constraint(base):
    return Table(list(GRID), list(GRID), [[round(base + 0.2 * a + 0.1 * b, 6) for b in GRID] for a in GRID])


def detector_cell():
    """A warning detector: WARN set by either edge of DD while CLK and WIN are high, cleared while CLK is low."""
    edge = {"cell_rise": table(0.10, 0.30, 5.0), "rise_transition": table(0.04, 0.05, 8.0)}
    return Cell(
        "ge_probe_wdet_1", 15.0144,
        [InputPin("CLK", 0.00043, 0.00043, {"clock": "true"},
                  [Constraint("CLK", "min_pulse_width", Curve(list(GRID), [0.64, 0.65, 0.70]), None)]),
         InputPin("DD", 0.0043, 0.0038, {"warns_before_window_opens_rise": 0.258, "warns_before_window_opens_fall": 0.23,
                                         "warns_before_window_shuts_rise": 0.072, "warns_before_window_shuts_fall": 0.139},
                  [Constraint("WIN", "setup_falling", constraint(0.08), constraint(0.15)),
                   Constraint("WIN", "hold_falling", constraint(-0.05), constraint(-0.12))], 0.2823108),
         InputPin("WIN", 0.00053, 0.00055, {"clock": "true"})],
        [OutputPin("WARN", None, 0.00952062,
                   [TimingArc("DD", "non_unate", None, edge["cell_rise"], edge["rise_transition"], None, None,
                              "rising_edge"),
                    TimingArc("DD", "non_unate", None, table(0.15, 0.3, 5.0), table(0.04, 0.05, 8.0), None, None,
                              "falling_edge"),
                    TimingArc("CLK", "positive_unate", None, None, None, table(0.07, 0.25, 4.0),
                              table(0.03, 0.04, 6.0), "clear")],
                   [], state_function="IQ")],
        [Leakage("!CLK&!DD&!WIN&!WARN", 0.0084), Leakage("CLK&DD&WIN&!WARN", 0.0192)],
        statetable=StateTable(("CLK", "WIN", "DD"), "IQ", (
            "L - - : - : L", "H L - : - : N", "H H R : - : H", "H H F : - : H", "H H L : - : N", "H H H : - : N")))


def flop_cell():
    """A warning flip-flop: Q = D at rising CLK from a register, WARN from a statetable beside it."""
    detector = detector_cell()
    warn = detector.outputs[0]
    for arc in warn.timing:
        arc.related_pin = "D" if arc.related_pin == "DD" else arc.related_pin
    data = detector.inputs[1]
    data.name = "D"
    data.constraints += [Constraint("CLK", "setup_rising", constraint(0.10), constraint(0.20)),
                         Constraint("CLK", "hold_rising", constraint(-0.06), constraint(-0.11))]
    detector.inputs[0].constraints[0].fall_constraint = Curve(list(GRID), [0.15, 0.16, 0.19])
    clock = TimingArc("CLK", "non_unate", None, table(0.17, 0.3, 5.0), table(0.03, 0.05, 8.0),
                      table(0.19, 0.3, 4.0), table(0.03, 0.04, 6.0), "rising_edge")
    return Cell(
        "ge_probe_wdff_1", 40.0384, detector.inputs,
        [OutputPin("Q", "IQ", 0.162058, [clock], []), OutputPin("WARN", None, 0.00900162, warn.timing, [], state_function="IW")],
        [Leakage("!CLK&!D&!WIN&!Q&!WARN", 0.0211), Leakage("CLK&D&WIN&Q&!WARN", 0.0302)],
        statetable=StateTable(("CLK", "WIN", "D"), "IW", tuple(row for row in detector.statetable.rows)),
        register=Register("IQ", "IQ_N", "CLK", "D"))


def probe_cells():
    return [isolation_cell(), inverter_cell()]


def write_probe(folder, cells=None):
    return liberty.write_library(TYPICAL, cells or probe_cells(), Path(folder) / "gewatch__tt_025C_1v80.lib")


# TOOLS
def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


def opensta(path, script="read.tcl", **settings):
    """OpenSTA's complaints and report for one Liberty. OpenSTA 3.x prints its warnings to stdout."""
    result = subprocess.run([tool("sta"), "-no_init", "-exit", str(CASES / script)],
                            env={**os.environ, "GEWATCH_LIBERTY": str(path), **settings},
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    return result.returncode, [match.group() for match in COMPLAINT.finditer(output)], output


def yosys(path):
    result = subprocess.run([tool("yosys"), "-p", f'read_liberty -lib "{path}"'],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    return result.returncode, [match.group() for match in COMPLAINT.finditer(output)], output


# READERS OF OUR LIBRARY
def test_opensta_reads_probe_library_without_warning(tmp_path):
    path = write_probe(tmp_path)
    code, complaints, output = opensta(path)
    assert code == 0, output
    assert complaints == [], output
    assert "CELLS 2" in output
    assert "clamp/X (ge_probe_iso_1)" in output and "invert/Y (ge_probe_inv_1)" in output
    arrival = float(re.search(r"([\d.]+)\s+data arrival time", output).group(1))
    assert arrival > 0.1


def test_opensta_complaint_is_caught(tmp_path):
    path = write_probe(tmp_path)
    path.write_text(path.read_text().replace('timing_sense : "positive_unate"', 'timing_sense : "sideways"'))
    _, complaints, output = opensta(path)
    assert any("sideways" in line for line in complaints), output


def test_yosys_reads_probe_library_without_warning(tmp_path):
    path = write_probe(tmp_path)
    code, complaints, output = yosys(path)
    assert code == 0, output
    assert complaints == [], output
    assert "Imported 2 cell types" in output


def test_yosys_refusal_is_caught(tmp_path):
    path = write_probe(tmp_path)
    path.write_text(path.read_text().replace('direction : "output"', 'direction : "sideways"', 1))
    code, complaints, output = yosys(path)
    assert code != 0 and complaints, output


# FORMAT
def test_round_trip_gives_back_the_numbers(tmp_path):
    cells = probe_cells()
    cells[0].outputs[0].timing[0].cell_rise.values[2][2] = 0.1234567891
    text = liberty.format_library(TYPICAL, cells)
    header, read = liberty.read_library(text)
    assert read == cells
    assert header["name"] == "gewatch__tt_025C_1v80"
    assert header["corner"] == TYPICAL
    assert header["voltage_map"] == {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8}
    assert liberty.read_library(write_probe(tmp_path, cells))[1] == cells


def test_output_is_deterministic_and_marked_generated():
    first = liberty.format_library(TYPICAL, probe_cells())
    assert first == liberty.format_library(TYPICAL, probe_cells())
    assert first.splitlines()[0] == "/* Generated by gewatch/characterise.py through make lib. Do not edit this file. */"
    assert 'library ("gewatch__tt_025C_1v80")' in first
    assert 'lu_table_template ("delay_template_5x5")' in first
    assert 'power_lut_template ("power_template_5x5")' in first


def test_means_and_conditions():
    text = liberty.format_library(TYPICAL, probe_cells())
    iso = text[text.index('cell ("ge_probe_iso_1")'):text.index('cell ("ge_probe_inv_1")')]
    leakage = float(re.search(r"cell_leakage_power : ([\d.]+)", iso).group(1))
    assert leakage == pytest.approx((0.0064238 + 0.0066454 + 0.0011725 + 0.0069574) / 4, rel=1e-9)
    enable = iso[iso.index('pin ("ISO")'):]
    assert float(re.search(r"\bcapacitance : ([\d.]+)", enable).group(1)) == pytest.approx((0.00162 + 0.001496) / 2)
    assert 'when : "!ISO";' in iso and "sdf_cond : \"ISO == 1'b0\";" in iso
    assert 'sdf_cond : "A == 1\'b1";' in iso
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        assert re.search(rf'pg_pin \("{name}"\) {{\s*pg_type : "{kind}";', iso)


@pytest.mark.parametrize("edge", ["rise_transition", "fall_transition"])
def test_max_transition_is_the_greatest_slew_of_either_edge(edge):
    cell = inverter_cell()
    getattr(cell.outputs[0].timing[0], edge).values[4][4] = 1.75
    text = liberty.format_library(TYPICAL, [cell])
    output = text[text.index('pin ("Y")'):]
    assert float(re.search(r"max_transition : ([\d.]+)", output).group(1)) == 1.75


def test_two_point_axis_is_written():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_rise = table(0.08, 0.3, 5.0, SLEWS[:2], LOADS[:2])
    text = liberty.format_library(TYPICAL, [cell])
    assert 'lu_table_template ("delay_template_2x2")' in text
    assert liberty.read_library(text)[1] == [cell]


# REFUSALS
def refused(cell, match):
    with pytest.raises(LibertyError, match=match):
        liberty.format_library(TYPICAL, [cell])


def test_row_one_value_short_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_fall.values[2] = cell.outputs[0].timing[0].cell_fall.values[2][:4]
    refused(cell, "row 2 has 4 values for 5 points of index_2")


def test_index_one_point_short_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].rise_transition.index_2 = LOADS[:4]
    refused(cell, "row 0 has 5 values for 4 points of index_2")
    cell = inverter_cell()
    cell.outputs[0].power[0].fall_power.index_1 = SLEWS[:4]
    refused(cell, "5 rows for 4 points of index_1")


def test_one_point_axis_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_rise = table(0.08, 0.3, 5.0, SLEWS[:1], LOADS)
    refused(cell, "index_1 has 1 points, at least 2")


def test_falling_index_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_rise.index_2 = [LOADS[1], LOADS[0], *LOADS[2:]]
    refused(cell, "index_2 does not rise strictly")


def test_nan_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_rise.values[1][3] = math.nan
    refused(cell, r"value \[1\]\[3\] is NaN")
    cell = inverter_cell()
    cell.inputs[0].fall_capacitance = math.nan
    refused(cell, "fall_capacitance is NaN")
    cell = inverter_cell()
    cell.leakage[0].value = math.inf
    refused(cell, "is inf")


def test_unknown_sense_is_refused():
    cell = inverter_cell()
    cell.outputs[0].timing[0].sense = "negative"
    refused(cell, "unknown timing sense 'negative'")


def test_condition_on_unknown_pin_is_refused():
    cell = isolation_cell()
    cell.outputs[0].timing[0].when = "!SLEEP"
    refused(cell, "names SLEEP, which is no input")


def test_empty_cell_list_is_refused():
    with pytest.raises(LibertyError, match="no cell"):
        liberty.format_library(TYPICAL, [])


def test_doubled_cell_is_refused():
    with pytest.raises(LibertyError, match="appears twice"):
        liberty.format_library(TYPICAL, [inverter_cell(), inverter_cell()])


# GARBLED INPUT
@pytest.mark.parametrize("share", [0.3, 0.5, 0.9])
def test_truncated_text_fails(share):
    text = liberty.format_library(TYPICAL, probe_cells())
    with pytest.raises(LibertyError, match="ends inside"):
        liberty.read_library(text[:int(len(text) * share)])


@pytest.mark.parametrize("old, new, match", [
    ('values("0.', 'values("zero, 0.', "'zero' is not a number"),
    ('area : 3.', 'area : ;', "attribute area has no value"),
    ('index_1("', 'index_1("0.005, ', r"values are 5 rows of \[5, 5, 5, 5, 5\], not 6 of 5"),
    ('cell_rise ("delay_template_5x5") {', 'cell_rise ("delay_template_5x5") {\n index_1("0.01");', "index_1 twice"),
    ('pin ("A") {', 'pin ("A") { }', "attribute or group name expected"),
    ('/* Generated', '/* Generated */ }', "attribute or group name expected"),
])
def test_garbled_text_fails(old, new, match):
    text = liberty.format_library(TYPICAL, [inverter_cell()])
    if old.startswith("/*"):
        text = text.replace(old, new, 1)
    else:
        start = text.index('cell ("ge_probe_inv_1")')
        text = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(LibertyError, match=match):
        liberty.read_library(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError, match="no Liberty file"):
        liberty.read_library(tmp_path / "absent.lib")


# THE KIT'S LIBERTY
def test_kit_cell_is_read():
    cell = liberty.read_cell(liberty.kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__inv_1")
    assert cell.name == "sky130_fd_sc_hd__inv_1"
    assert cell.area == pytest.approx(3.7536)
    (output,) = cell.outputs
    assert output.function == "(!A)"
    (arc,) = output.timing
    assert arc.related_pin == "A" and arc.sense == "negative_unate"
    assert len(arc.cell_rise.index_1) == 7 and len(arc.cell_rise.index_2) == 7
    assert len(arc.cell_rise.values) == 7 and all(len(row) == 7 for row in arc.cell_rise.values)
    assert arc.cell_rise.index_1[0] == 0.01 and arc.cell_rise.index_1[-1] == 1.5


def test_missing_kit_cell_fails():
    path = liberty.kit_liberty("tt_025C_1v80")
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__nocell_1"):
        liberty.read_cell(path, "sky130_fd_sc_hd__nocell_1")
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__inv$"):
        liberty.read_cell(path, "sky130_fd_sc_hd__inv")


def test_latch_kit_cell_fails_clearly():
    with pytest.raises(LibertyError, match="holds latch; only combinational cells, statetables and one ff are read"):
        liberty.read_cell(liberty.kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__dlxbn_1")


def test_kit_flop_is_read():
    cell = liberty.read_cell(liberty.kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__dfxtp_1")
    assert cell.register == Register("IQ", "IQ_N", "CLK", "D")
    assert [(pin.name, pin.function, [arc.kind for arc in pin.timing]) for pin in cell.outputs] == [("Q", "IQ", ["rising_edge"])]


def test_truncated_kit_file_fails(tmp_path):
    text = liberty.kit_liberty("tt_025C_1v80").read_text()
    end = text.index('cell ("sky130_fd_sc_hd__inv_2")')
    path = tmp_path / "cut.lib"
    path.write_text(text[:end])
    with pytest.raises(LibertyError, match="truncated"):
        liberty.read_cell(path, "sky130_fd_sc_hd__inv_1")


def test_own_file_cell_is_read(tmp_path):
    assert liberty.read_cell(write_probe(tmp_path), "ge_probe_inv_1") == inverter_cell()


def test_kit_liberty_of_unknown_kit_fails():
    assert liberty.kit_liberty("tt_025C_1v80").name == "sky130_fd_sc_hd__tt_025C_1v80.lib"
    with pytest.raises(LibertyError, match="no kit Liberty for corner nokit_025C_1v80"):
        liberty.kit_liberty("nokit_025C_1v80")


# STATETABLE CELLS
def test_detector_round_trip(tmp_path):
    cell = detector_cell()
    text = liberty.format_library(TYPICAL, [cell])
    assert liberty.read_library(text)[1] == [cell]
    assert liberty.read_cell(write_probe(tmp_path, [cell]), "ge_probe_wdet_1") == cell
    assert 'statetable ("CLK WIN DD", "IQ") {' in text
    assert 'table : "L - - : - : L, H L - : - : N, H H R : - : H, H H F : - : H, H H L : - : N, H H H : - : N";' in text
    assert 'lu_table_template ("constraint_template_3x3")' in text and 'lu_table_template ("constraint_template_3")' in text


def test_detector_writes_each_arc_in_its_form():
    text = liberty.format_library(TYPICAL, [detector_cell()])
    warn = text[text.index('pin ("WARN")'):text.index('pin ("IQ")')]
    assert 'state_function : "IQ";' in warn and "function :" not in warn.replace("state_function", "")
    clear = warn[warn.index('related_pin : "CLK"'):]
    assert clear.index('timing_sense : "positive_unate";') < clear.index('timing_type : "clear";')
    assert "cell_rise" not in clear and "cell_fall" in clear
    edges = warn[:warn.index('related_pin : "CLK"')]
    assert "timing_sense" not in edges and "cell_fall" not in edges
    assert re.search(r'pin \("IQ"\) \{\s*direction : "internal";\s*internal_node : "IQ";', text)
    data = text[text.index('pin ("DD")'):text.index('pin ("WIN")')]
    assert "max_transition : 0.2823108000;" in data


def test_window_borders_are_declared_once():
    text = liberty.format_library(TYPICAL, [detector_cell(), flop_cell()])
    for name in liberty.PIN_DEFINES:
        assert text.count(f'define ("{name}", "pin", "float");') == 1
    data = text[text.index('pin ("DD")'):text.index('pin ("WIN")')]
    assert "warns_before_window_opens_rise : 0.2580000000;" in data
    assert "warns_before_window_shuts_fall : 0.1390000000;" in data
    assert "define" not in liberty.format_library(TYPICAL, probe_cells())


def test_window_border_that_is_no_number_is_refused():
    cell = detector_cell()
    cell.inputs[1].attributes["warns_before_window_shuts_fall"] = "soon"
    refused(cell, "warns_before_window_shuts_fall: 'soon' is not a number")


def test_garbled_window_border_fails_to_read():
    text = liberty.format_library(TYPICAL, [detector_cell()]).replace(
        "warns_before_window_opens_rise : 0.2580000000;", "warns_before_window_opens_rise : soon;")
    with pytest.raises(LibertyError, match="warns_before_window_opens_rise"):
        liberty.read_library(text)


def test_opensta_and_yosys_read_detector_without_warning(tmp_path):
    path = write_probe(tmp_path, probe_cells() + [detector_cell()])
    code, complaints, output = opensta(path)
    assert code == 0 and complaints == [], output
    assert "CELLS 3" in output
    code, complaints, output = yosys(path)
    assert code == 0 and complaints == [], output
    assert "Imported 3 cell types" in output


def test_flop_round_trip_and_form(tmp_path):
    cell = flop_cell()
    text = liberty.format_library(TYPICAL, [cell])
    assert liberty.read_library(text)[1] == [cell]
    assert liberty.read_cell(write_probe(tmp_path, [cell]), "ge_probe_wdff_1") == cell
    assert re.search(r'ff \("IQ", "IQ_N"\) \{\s*clocked_on : "CLK";\s*next_state : "D";\s*\}', text)
    q = text[text.index('pin ("Q")'):text.index('pin ("WARN")')]
    assert 'function : "IQ";' in q and "state_function" not in q
    assert q.count("cell_rise") == q.count("cell_fall") == 1


def test_opensta_and_yosys_read_flop_without_warning(tmp_path):
    path = write_probe(tmp_path, probe_cells() + [flop_cell()])
    code, complaints, output = opensta(path)
    assert code == 0 and complaints == [], output
    assert "CELLS 3" in output
    code, complaints, output = yosys(path)
    assert code == 0 and complaints == [], output
    assert "Imported 3 cell types" in output


def flop_report(tmp_path, period):
    code, complaints, output = opensta(write_probe(tmp_path, probe_cells() + [flop_cell()]), "flop.tcl",
                                       PERIOD=f"{period:.3f}")
    assert code == 0 and complaints == [] and "== END" in output, output
    parts = re.split(r"^== (\w+)$", output, flags=re.MULTILINE)
    return dict(zip(parts[1::2], parts[2::2]))


def test_opensta_times_the_flop_as_a_register(tmp_path):
    report = flop_report(tmp_path, 2.0)
    assert "Endpoint: flop (rising edge-triggered flip-flop clocked by clk)" in report["SETUP"]
    assert re.search(r"^\s*-0\.\d+\s+\d+\.\d+\s+library setup time$", report["SETUP"], re.MULTILINE)
    assert "Startpoint: flop (rising edge-triggered flip-flop clocked by clk)" in report["CLOCK"]
    assert "VIOLATED" not in report["PULSE"]


def test_opensta_reports_a_high_phase_shorter_than_the_flop_pulse_width(tmp_path):
    # The probe's high pulse width is 0.64 ns at the sharpest clock, so a 1 ns period falls short
    pulse = flop_report(tmp_path, 1.0)["PULSE"]
    assert "Pin: flop/CLK" in pulse and "required pulse width (high)" in pulse and "VIOLATED" in pulse


def test_register_that_clashes_or_names_no_input_is_refused():
    cell = flop_cell()
    cell.register.inverted = "IW"
    refused(cell, "node 'IW' is no free plain identifier")
    cell = flop_cell()
    cell.register.inverted = "IQ"
    refused(cell, "its two nodes are both 'IQ'")
    cell = flop_cell()
    cell.register.next_state = "DD"
    refused(cell, "names DD, which is no input of the cell")
    cell = flop_cell()
    cell.outputs[0].function = "IQX"
    refused(cell, "names IQX, which is no input or register node of the cell")
    cell = flop_cell()
    cell.register = None
    refused(cell, "names IQ, which is no input of the cell")


def test_register_with_a_clear_or_a_second_ff_fails():
    text = liberty.format_library(TYPICAL, [flop_cell()])
    with pytest.raises(LibertyError, match="clear is not read; only a plain edge-triggered ff is"):
        liberty.read_library(text.replace('next_state : "D";', 'next_state : "D";\n            clear : "WIN";'))
    group = re.search(r'        ff \(.*?\n        \}\n', text, re.S).group()
    with pytest.raises(LibertyError, match="holds 2 ff groups"):
        liberty.read_library(text.replace(group, group + group.replace('"IQ", "IQ_N"', '"IP", "IP_N"')))
    with pytest.raises(LibertyError, match="has no next_state"):
        liberty.read_library(text.replace('next_state : "D";', ""))


@pytest.mark.parametrize("rows, match", [
    (("L - : - : L",), "is not 3 inputs, a state and a next state"),
    (("L - - : - : L : H",), "is not 3 inputs, a state and a next state"),
    (("L - Q : - : L",), "holds a value that a statetable does not take"),
    (("L - - : R : L",), "holds a value that a statetable does not take"),
    ((), "has no row"),
])
def test_garbled_statetable_is_refused(rows, match):
    cell = detector_cell()
    cell.statetable.rows = rows
    refused(cell, match)


def test_statetable_of_unknown_pin_is_refused():
    cell = detector_cell()
    cell.statetable.inputs = ("CLK", "WIN", "D")
    refused(cell, "are not all inputs of the cell")
    cell = detector_cell()
    cell.statetable.node = "WARN"
    refused(cell, "node 'WARN' is no free plain identifier")


def test_state_function_without_its_statetable_is_refused():
    cell = detector_cell()
    cell.statetable = None
    for state in cell.leakage:
        state.when = state.when.replace("&!WARN", "")
    refused(cell, "state_function 'IQ' is no statetable node")
    cell = detector_cell()
    cell.outputs[0].state_function = "IQN"
    refused(cell, "state_function 'IQN' is no statetable node")


def test_constraint_of_the_wrong_shape_is_refused():
    cell = detector_cell()
    cell.inputs[1].constraints[0].rise_constraint = Curve(list(GRID), [0.1, 0.2, 0.3])
    refused(cell, "has one axis, two are needed")
    cell = detector_cell()
    cell.inputs[0].constraints[0].rise_constraint = constraint(0.6)
    refused(cell, "a pulse width has one axis")
    cell = detector_cell()
    cell.inputs[0].constraints[0].rise_constraint = Curve(list(GRID), [0.64, 0.65])
    refused(cell, "2 values for 3 points of index_1")


def test_constraint_against_the_wrong_pin_is_refused():
    cell = detector_cell()
    cell.inputs[0].constraints[0].related_pin = "WIN"
    refused(cell, "a pulse width is related to its own pin")
    cell = detector_cell()
    cell.inputs[1].constraints[1].kind = "hold_sideways"
    refused(cell, "unknown constraint type 'hold_sideways'")
    cell = detector_cell()
    cell.inputs[1].constraints[0].related_pin = "SET"
    refused(cell, "SET is no input of the cell")


def test_edge_arc_needs_its_transition():
    cell = detector_cell()
    cell.outputs[0].timing[0].rise_transition = None
    refused(cell, "cell_rise and rise_transition come together")
    cell = detector_cell()
    cell.outputs[0].timing[2].cell_fall = cell.outputs[0].timing[2].fall_transition = None
    refused(cell, "timing from CLK has no delay table")


def test_combinational_arc_needs_both_edges():
    cell = inverter_cell()
    cell.outputs[0].timing[0].cell_fall = cell.outputs[0].timing[0].fall_transition = None
    refused(cell, "a combinational arc needs both output edges")


def test_leakage_may_name_the_stored_output_only_with_a_statetable():
    refused_cell = inverter_cell()
    refused_cell.leakage[0].when = "A&Y"
    refused(refused_cell, "names Y, which is no input of the cell")
    cell = detector_cell()
    cell.leakage[0].when = "CLK&WARN&Q"
    refused(cell, "names Q, which is no pin of the cell")


def test_internal_pin_without_statetable_fails():
    text = liberty.format_library(TYPICAL, [detector_cell()])
    start = text.index("        statetable (")
    with pytest.raises(LibertyError, match="an internal pin is read only as the node of the cell's statetable"):
        liberty.read_library(text[:start] + text[text.index("}", start) + 2:])


def test_one_axis_table_with_a_value_short_fails():
    text = liberty.format_library(TYPICAL, [detector_cell()])
    text = text.replace('values("0.6400000000, 0.6500000000, 0.7000000000");', 'values("0.6400000000, 0.6500000000");')
    with pytest.raises(LibertyError, match="2 values for 3 points of index_1"):
        liberty.read_library(text)


def test_kit_statetable_cell_is_read():
    cell = liberty.read_cell(liberty.kit_liberty("tt_025C_1v80"), "sky130_fd_sc_hd__dlclkp_1")
    assert cell.statetable == StateTable(("CLK", "GATE"), "M0", ("L L : - : L", "L H : - : H", "H - : - : N"))
    assert [(item.kind, item.related_pin) for pin in cell.inputs for item in pin.constraints] == [
        ("min_pulse_width", "CLK"), ("setup_rising", "CLK"), ("hold_rising", "CLK")]


# PULSE WIDTH OF A KIT REGISTER
@pytest.mark.parametrize("corner, first", [("tt_025C_1v80", 0.1544055), ("ss_100C_1v60", 0.3258046)])
def test_kit_register_pulse_width(corner, first):
    curve = liberty.pulse_width(liberty.kit_liberty(corner), "sky130_fd_sc_hd__dfrtp_1", "CLK")
    assert curve.index_1[0] == 0.01 and curve.values[0] == pytest.approx(first)


def test_pulse_width_of_a_pin_without_one_fails():
    path = liberty.kit_liberty("tt_025C_1v80")
    with pytest.raises(LibertyError, match="has 0 min_pulse_width groups, not one"):
        liberty.pulse_width(path, "sky130_fd_sc_hd__dfrtp_1", "D")
    with pytest.raises(LibertyError, match="has no pin CK"):
        liberty.pulse_width(path, "sky130_fd_sc_hd__dfrtp_1", "CK")
    with pytest.raises(LibertyError, match="has no cell sky130_fd_sc_hd__dfrtp_9"):
        liberty.pulse_width(path, "sky130_fd_sc_hd__dfrtp_9", "CLK")
