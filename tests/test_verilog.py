import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gewatch import liberty, verilog
from gewatch.liberty import (Cell, Constraint, Corner, Curve, InputPin, Leakage, OutputPin, PowerArc, Register,
                             StateTable, Table, TimingArc)

TYPICAL = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLEWS = [0.01, 0.0531329, 0.1224745, 0.2823108, 1.5]
LOADS = [0.0005, 0.0034855, 0.0092028, 0.0242979, 0.169383]
PATH = re.compile(r"^\s*(?:if \((?P<condition>[^)]*)\) )?\((?P<source>\w+) => (?P<sink>\w+)\) = \((?P<rise>[^,]+), (?P<fall>[^)]+)\);$",
                  re.MULTILINE)


# MADE-UP LIBERTY
def table(seed, slews=SLEWS, loads=LOADS):
    """Every entry differs, so a delay read from the wrong point shows."""
    return Table(list(slews), list(loads),
                 [[round(seed + 0.1 * i + 0.01 * j, 6) for j in range(len(loads))] for i in range(len(slews))])


def arc(pin, sense, when, seed, slews=SLEWS, loads=LOADS):
    return TimingArc(pin, sense, when, table(seed, slews, loads), table(seed + 2, slews, loads),
                     table(seed + 1, slews, loads), table(seed + 3, slews, loads))


def isolo(timing=None):
    return Cell(
        "ge_isolo_1", 7.5072,
        [InputPin("A", 0.00171, 0.001572), InputPin("ISO", 0.00162, 0.001496)],
        [OutputPin("X", "(A&!ISO)", 0.169383,
                   timing if timing is not None else [arc("A", "positive_unate", "!ISO", 0.1),
                                                      arc("ISO", "negative_unate", "A", 0.5)],
                   [PowerArc("A", "!ISO", table(0.01), table(0.02))])],
        [Leakage("!A&!ISO", 0.0064), Leakage("!A&ISO", 0.0066), Leakage("A&!ISO", 0.0012), Leakage("A&ISO", 0.0070)],
        {"is_isolation_cell": "true"})


def other():
    return Cell("ge_other_1", 3.7536, [InputPin("A", 0.0024, 0.0022)],
                [OutputPin("Y", "(!A)", 0.18, [arc("A", "negative_unate", None, 0.2)], [])],
                [Leakage("A", 0.0105), Leakage("!A", 0.0002)])


def generate(folder, cells):
    lib = liberty.write_library(TYPICAL, cells, Path(folder) / "gewatch__tt_025C_1v80.lib")
    code = verilog.main(["-o", str(Path(folder) / "verilog"), "--liberty", str(lib), "ge_isolo_1"])
    return code, Path(folder) / "verilog" / "ge_isolo_1.v", lib


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH")
    return path


# SPECIFY BLOCK
def test_specify_delays_are_the_table_middles(tmp_path):
    cell = isolo()
    code, path, lib = generate(tmp_path, [cell])
    assert code == 0
    text = path.read_text()
    paths = {(match["source"], match["sink"]): (float(match["rise"]), float(match["fall"]))
             for match in PATH.finditer(text)}
    timing = cell.outputs[0].timing
    assert paths == {("A", "X"): (timing[0].cell_rise.values[2][2], timing[0].cell_fall.values[2][2]),
                     ("ISO", "X"): (timing[1].cell_rise.values[2][2], timing[1].cell_fall.values[2][2])}
    assert paths[("A", "X")] == (0.32, 1.32)
    assert f"input transition 0.1225 ns and load 0.009203 pF, the middle point of each table of {lib.name}." in text
    assert text.index("\n    specify\n") > text.index("assign X")


def test_middle_of_a_seven_point_table(tmp_path):
    slews = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
    loads = [0.0005, 0.0013201, 0.0034855, 0.0092028, 0.0242979, 0.0641533, 0.169383]
    timing = [arc("A", "positive_unate", "!ISO", 0.1, slews, loads), arc("ISO", "negative_unate", "A", 0.5, slews, loads)]
    code, path, _ = generate(tmp_path, [isolo(timing)])
    assert code == 0
    assert "(A => X) = (0.43, 1.43);" in path.read_text()
    assert "input transition 0.1225 ns and load 0.009203 pF" in path.read_text()


def test_iverilog_and_yosys_read_the_model(tmp_path):
    code, path, _ = generate(tmp_path, [isolo()])
    assert code == 0
    for command in ([tool("iverilog"), "-o", "/dev/null", str(path)],
                    [tool("iverilog"), "-gspecify", "-o", "/dev/null", str(path)],
                    [tool("yosys"), "-p", f'read_verilog "{path}"']):
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
        output = result.stdout + result.stderr
        assert result.returncode == 0, output
        assert not re.search(r"(?i)\b(warning|error)\b", output), output


def test_side_states_give_conditional_paths(tmp_path):
    timing = [arc("A", "positive_unate", "!ISO", 0.1), arc("ISO", "negative_unate", "A", 0.5),
              arc("ISO", "negative_unate", "A&!ISO", 0.7)]
    code, path, _ = generate(tmp_path, [isolo(timing)])
    assert code == 0
    text = path.read_text()
    assert "(A => X) = (0.32, 1.32);" in text
    assert "if (A) (ISO => X) = (0.72, 1.72);" in text
    assert "if (A & ~ISO) (ISO => X) = (0.92, 1.92);" in text
    result = subprocess.run([tool("iverilog"), "-o", "/dev/null", str(path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_without_liberty_there_is_no_specify(tmp_path):
    assert verilog.main(["-o", str(tmp_path), "ge_isolo_1"]) == 0
    text = (tmp_path / "ge_isolo_1.v").read_text()
    assert "specify" not in text and "Path delays" not in text


# REFUSALS
def test_liberty_without_the_cell_fails(tmp_path, capsys):
    code, path, lib = generate(tmp_path, [other()])
    assert code == 1
    assert f"{lib} has no cell ge_isolo_1" in capsys.readouterr().err
    assert not path.exists()


def test_cell_without_timing_fails(tmp_path, capsys):
    code, path, _ = generate(tmp_path, [isolo([])])
    assert code == 1
    assert "has no timing on X" in capsys.readouterr().err
    assert not path.exists()


def test_missing_liberty_fails(tmp_path, capsys):
    assert verilog.main(["-o", str(tmp_path), "--liberty", str(tmp_path / "absent.lib"), "ge_isolo_1"]) == 1
    assert "no Liberty file" in capsys.readouterr().err


def test_pins_that_disagree_fail():
    cell = isolo()
    cell.inputs[1].name = "SLEEP"
    cell.outputs[0].timing[1].related_pin = "SLEEP"
    with pytest.raises(verilog.VerilogError, match="has inputs"):
        verilog.render("ge_isolo_1", cell, "probe.lib")


def test_arc_from_a_pin_the_model_lacks_fails():
    cell = isolo()
    cell.outputs[0].timing[1].related_pin = "SLEEP"
    with pytest.raises(verilog.VerilogError, match="arcs to X from SLEEP, which the model lacks"):
        verilog.render("ge_isolo_1", cell, "probe.lib")


def test_cell_without_model_fails(tmp_path, capsys):
    assert verilog.main(["-o", str(tmp_path), "ge_nomodel_1"]) == 1
    assert "no Verilog model for cell 'ge_nomodel_1'" in capsys.readouterr().err


def test_unconditioned_arc_beside_another_fails():
    timing = [arc("A", "positive_unate", "!ISO", 0.1), arc("ISO", "negative_unate", None, 0.5),
              arc("ISO", "negative_unate", "A", 0.7)]
    with pytest.raises(verilog.VerilogError, match="not all with a when"):
        verilog.render("ge_isolo_1", isolo(timing), "probe.lib")


@pytest.mark.parametrize("which", [0, 1])
def test_tables_with_other_middles_fail(which):
    timing = [arc("A", "positive_unate", "!ISO", 0.1), arc("ISO", "negative_unate", "A", 0.5)]
    timing[which].cell_fall.index_2 = [*LOADS[:2], 0.01, *LOADS[3:]]
    with pytest.raises(verilog.VerilogError, match="middle points differ"):
        verilog.render("ge_isolo_1", isolo(timing), "probe.lib")


# WINDOW PULSE

def window_cell(kind="rising_edge", max_capacitance=0.0095):
    edge = TimingArc("CLK", "non_unate", None, table(0.1), table(0.2), table(0.4), table(0.3), kind)
    return Cell("ge_wwgen_1", 12.512, [InputPin("CLK", 0.0037, 0.0037, {"clock": "true"})],
                [OutputPin("WIN", None, max_capacitance, [edge], [])], [Leakage("!CLK", 0.02), Leakage("CLK", 0.03)])


@pytest.mark.parametrize("limit, column", [(0.0092028, 2), (0.0092, 1), (0.0034855, 1), (0.003, 0)])
def test_window_delays_at_a_load_within_max_capacitance(limit, column):
    text = verilog.render("ge_wwgen_1", window_cell(max_capacitance=limit), "probe.lib")
    assert f"window <= #({0.1 + 0.1 * 2 + 0.01 * column:.10g}) 1'b1;" in text
    assert f"window <= #({0.4 + 0.1 * 2 + 0.01 * column:.10g}) 1'b0;" in text
    assert f"and load {LOADS[column]:.4g} pF" in text


def test_window_with_every_load_over_max_capacitance_fails():
    with pytest.raises(verilog.VerilogError, match="every load of the arc from CLK to WIN exceeds"):
        verilog.render("ge_wwgen_1", window_cell(max_capacitance=0.0004), "probe.lib")


def test_window_delays_are_the_table_middles():
    text = verilog.render("ge_wwgen_1", window_cell(), "probe.lib")
    middle = 2
    assert f"window <= #({0.1 + 0.1 * middle + 0.01 * middle:.10g}) 1'b1;" in text
    assert f"window <= #({0.4 + 0.1 * middle + 0.01 * middle:.10g}) 1'b0;" in text


def test_window_needs_its_rising_edge_arc():
    with pytest.raises(verilog.VerilogError, match="rising_edge"):
        verilog.render("ge_wwgen_1", window_cell("combinational"), "probe.lib")
    with pytest.raises(verilog.VerilogError, match="takes its delays"):
        verilog.render("ge_wwgen_1")


def test_window_pulse_in_simulation(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH")
    model = tmp_path / "ge_wwgen_1.v"
    model.write_text(verilog.render("ge_wwgen_1", window_cell(), "probe.lib"))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg clk = 1'b0;
    wire win;
    ge_wwgen_1 dut (.WIN(win), .CLK(clk));
    always @(win) $display("WIN %0d AT %0.3f", win, $realtime);
    initial begin
        #1 clk = 1'b1;
        #4 clk = 1'b0;
        #1 $finish;
    end
endmodule
""")
    subprocess.run(["iverilog", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    output = subprocess.run(["vvp", str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    events = [(int(value), float(time)) for value, time in re.findall(r"^WIN (\d) AT ([\d.]+)$", output, re.MULTILINE)]
    assert events == [(0, 0.0), (1, pytest.approx(1.32)), (0, pytest.approx(1.62))]


# WARNING DETECTOR

CONSTRAINT_SLEWS = [0.01, 0.0531329, 0.2823108]


def square(seed):
    return Table(list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS),
                 [[round(seed + 0.1 * i + 0.01 * j, 6) for j in range(3)] for i in range(3)])


BORDERS = {"warns_before_window_opens_rise": 0.45, "warns_before_window_opens_fall": 0.35,
           "warns_before_window_shuts_rise": 0.19, "warns_before_window_shuts_fall": 0.29}


def detector_cell(clear_tables=("cell_fall", "fall_transition"), hold=True, pulse=True, borders=BORDERS):
    rising = TimingArc("DD", "non_unate", None, table(0.11), table(0.12), None, None, "rising_edge")
    falling = TimingArc("DD", "non_unate", None, table(0.21), table(0.22), None, None, "falling_edge")
    clear_arc = TimingArc("CLK", "positive_unate", None, None, None, None, None, "clear")
    for name, seed in zip(clear_tables, (0.31, 0.32)):
        setattr(clear_arc, name, table(seed))
    constraints = [Constraint("WIN", "setup_falling", square(0.5), square(0.6))]
    if hold:
        constraints.append(Constraint("WIN", "hold_falling", square(-0.3), square(-0.4)))
    clock = [Constraint("CLK", "min_pulse_width", Curve(list(CONSTRAINT_SLEWS), [0.91, 0.92, 0.93]), None)] if pulse else []
    table_of_states = StateTable(("CLK", "WIN", "DD"), "IQ", ("L - - : - : L", "H L - : - : N", "H H R : - : H",
                                                              "H H F : - : H", "H H L : - : N", "H H H : - : N"))
    return Cell("ge_wdet_1", 15.0144,
                [InputPin("CLK", 0.0007, 0.0007, {"clock": "true"}, clock),
                 InputPin("DD", 0.009, 0.009, dict(borders), constraints),
                 InputPin("WIN", 0.0012, 0.0012, {"clock": "true"})],
                [OutputPin("WARN", None, 0.0095, [rising, falling, clear_arc], [], state_function="IQ")],
                [Leakage("!CLK&!DD&!WIN&!WARN", 0.007)], statetable=table_of_states)


def test_detector_paths_and_checks_are_the_table_middles():
    text = verilog.render("ge_wdet_1", detector_cell(), "probe.lib")
    middle = 0.1 * 2 + 0.01 * 2
    assert f"(posedge DD => (WARN +: DD)) = {0.11 + middle:.10g};" in text
    assert f"(negedge DD => (WARN +: DD)) = {0.21 + middle:.10g};" in text
    assert f"(negedge CLK => (WARN +: CLK)) = {0.31 + middle:.10g};" in text
    square_middle = 0.1 + 0.01
    assert f"$setuphold(negedge WIN, posedge DD, {0.5 + square_middle:.10g}, {-0.3 + square_middle:.10g});" in text
    assert f"$setuphold(negedge WIN, negedge DD, {0.6 + square_middle:.10g}, {-0.4 + square_middle:.10g});" in text
    assert "$width(posedge CLK, 0.92, 0);" in text


def test_clear_with_a_rising_table_only_fails():
    with pytest.raises(verilog.VerilogError, match="clear arc from CLK to WARN lacks its table"):
        verilog.render("ge_wdet_1", detector_cell(("cell_rise", "rise_transition")), "probe.lib")


def test_setup_without_hold_fails():
    with pytest.raises(verilog.VerilogError, match="a setup or a hold alone"):
        verilog.render("ge_wdet_1", detector_cell(hold=False), "probe.lib")


def test_edge_arc_with_both_output_edges_fails():
    cell = detector_cell()
    cell.outputs[0].timing[0].cell_fall = table(0.41)
    cell.outputs[0].timing[0].fall_transition = table(0.42)
    with pytest.raises(verilog.VerilogError, match="gives both output edges"):
        verilog.render("ge_wdet_1", cell, "probe.lib")


def test_unwritten_constraint_fails():
    cell = detector_cell()
    cell.inputs[1].constraints.append(Constraint("WIN", "recovery_rising", square(0.1), square(0.2)))
    with pytest.raises(verilog.VerilogError, match="recovery_rising, which the model does not write"):
        verilog.render("ge_wdet_1", cell, "probe.lib")


def test_detector_needs_a_liberty():
    with pytest.raises(verilog.VerilogError, match="takes its delays and checks"):
        verilog.render("ge_wdet_1")


def test_detector_in_simulation(tmp_path):
    model = tmp_path / "ge_wdet_1.v"
    model.write_text(verilog.render("ge_wdet_1", detector_cell(), "probe.lib"))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg clk = 1'b0, win = 1'b0, dd = 1'b0;
    wire warn;
    ge_wdet_1 dut (.WARN(warn), .CLK(clk), .DD(dd), .WIN(win));
    always @(warn) $display("WARN %0d AT %0.3f", warn, $realtime);
    initial begin
        #1 dd = 1'b1;
        #1 clk = 1'b1;
        #1 dd = 1'b0;
        #1 win = 1'b1;
        #1 dd = 1'b1;
        #1 win = 1'b0;
        #1 dd = 1'b0;
        #1 clk = 1'b0;
        #2 clk = 1'b1;
        win = 1'b1;
        #1 dd = 1'b1;
        #1 clk = 1'b0;
        win = 1'b0;
        #2 $finish;
    end
endmodule
""")
    subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    output = subprocess.run([tool("vvp"), str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    events = [(int(value), float(time)) for value, time in re.findall(r"^WARN (\d) AT ([\d.]+)$", output, re.MULTILINE)]
    rise, fall = 0.11 + 0.22, 0.31 + 0.22
    # The power-up state leaves through a path delay too. DD edges before the window, after it
    # and while CLK is low leave WARN low.
    assert events[1:] == [(1, pytest.approx(5 + rise)), (0, pytest.approx(8 + fall)),
                          (1, pytest.approx(11 + rise)), (0, pytest.approx(12 + fall))]
    assert events[0][0] == 0


def test_yosys_reads_the_detector_model(tmp_path):
    model = tmp_path / "ge_wdet_1.v"
    model.write_text(verilog.render("ge_wdet_1", detector_cell(), "probe.lib"))
    result = subprocess.run([tool("yosys"), "-p", f'read_verilog "{model}"'], capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"(?i)\b(warning|error)\b", output), output


# WINDOW BORDERS
# In the stand-in cells a rising edge of the watched pin warns from 0.45 ns before WIN rises and a
# falling one from 0.35 ns, and either until 0.19 ns and 0.29 ns before WIN falls.
OPENS, SHUTS = 3.0, 3.5


def warned(tmp_path, name, cell, data, edge, at):
    """Whether one edge of the watched pin at time at leaves WARN high just before CLK falls, with CLK
    high from 2 ns to 6 ns and WIN high from OPENS to SHUTS."""
    model = tmp_path / f"{name}.v"
    model.write_text(verilog.render(name, cell, "probe.lib"))
    ports = ".Q(q), .WARN(warn)" if name == "ge_wdff_1" else ".WARN(warn)"
    start, final = ("1'b0", "1'b1") if edge == "rise" else ("1'b1", "1'b0")
    bench = tmp_path / "bench.v"
    bench.write_text(f"""`timescale 1ns / 1ps
module bench;
    reg clk = 1'b0, win = 1'b0, {data.lower()} = {start};
    wire q, warn;
    {name} dut ({ports}, .CLK(clk), .{data}({data.lower()}), .WIN(win));
    initial begin
        fork
            begin #2 clk = 1'b1; #4 clk = 1'b0; end
            begin #{OPENS} win = 1'b1; #{SHUTS - OPENS} win = 1'b0; end
            begin #{at} {data.lower()} = {final}; end
            begin #5.9 $display("WARN %0d", warn); end
        join
        $finish;
    end
endmodule
""")
    subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(bench), str(model)],
                   check=True)
    output = subprocess.run([tool("vvp"), str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    found = re.findall(r"^WARN (\w)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return found[0] == "1"


BORDER_CASES = [
    *((edge, OPENS - BORDERS[f"warns_before_window_opens_{edge}"] + shift, shift > 0)
      for edge in ("rise", "fall") for shift in (0.02, -0.02)),
    *((edge, SHUTS - BORDERS[f"warns_before_window_shuts_{edge}"] + shift, shift < 0)
      for edge in ("rise", "fall") for shift in (0.02, -0.02)),
]


@pytest.mark.parametrize("edge, at, warns", BORDER_CASES)
def test_detector_model_follows_the_window_borders(tmp_path, edge, at, warns):
    assert warned(tmp_path, "ge_wdet_1", detector_cell(), "DD", edge, at) is warns


@pytest.mark.parametrize("edge, at, warns", BORDER_CASES)
def test_flop_model_follows_the_window_borders(tmp_path, edge, at, warns):
    assert warned(tmp_path, "ge_wdff_1", flop_cell(), "D", edge, at) is warns


def test_missing_border_fails():
    partial = {key: value for key, value in BORDERS.items() if key != "warns_before_window_shuts_fall"}
    with pytest.raises(verilog.VerilogError, match="has no warns_before_window_shuts_fall"):
        verilog.render("ge_wdet_1", detector_cell(borders=partial), "probe.lib")


@pytest.mark.parametrize("value", ["soon", "-0.01", "inf"])
def test_garbled_border_fails(value):
    with pytest.raises(verilog.VerilogError, match="warns_before_window_opens_rise"):
        verilog.render("ge_wdet_1", detector_cell(borders=dict(BORDERS, warns_before_window_opens_rise=value)),
                       "probe.lib")


@pytest.mark.parametrize("late, fails", [(0.32, False), (0.34, True)])
def test_late_border_shorter_than_the_path_delay(late, fails):
    # A rising DD reaches WARN in 0.33 ns in the stand-in
    cell = detector_cell(borders=dict(BORDERS, warns_before_window_shuts_rise=late))
    if fails:
        with pytest.raises(verilog.VerilogError, match="late border of a rise of DD"):
            verilog.render("ge_wdet_1", cell, "probe.lib")
    else:
        verilog.render("ge_wdet_1", cell, "probe.lib")


# WARNING FLIP-FLOP

def flop_cell(clock_from="CLK"):
    detector = detector_cell()
    warn = detector.outputs[0]
    for arc in warn.timing:
        arc.related_pin = "D" if arc.related_pin == "DD" else arc.related_pin
    data = detector.inputs[1]
    data.name = "D"
    data.constraints += [Constraint("CLK", "setup_rising", square(0.15), square(0.25)),
                         Constraint("CLK", "hold_rising", square(-0.05), square(-0.09))]
    detector.inputs[0].constraints[0].fall_constraint = Curve(list(CONSTRAINT_SLEWS), [0.14, 0.15, 0.16])
    clock = TimingArc(clock_from, "non_unate", None, table(0.41), table(0.42), table(0.43), table(0.44), "rising_edge")
    return Cell("ge_wdff_1", 40.0384, detector.inputs,
                [OutputPin("Q", "IQ", 0.162, [clock], []),
                 OutputPin("WARN", None, 0.0095, warn.timing, [], state_function="IW")],
                [Leakage("!CLK&!D&!WIN&!Q&!WARN", 0.02)],
                statetable=StateTable(("CLK", "WIN", "D"), "IW", detector.statetable.rows),
                register=Register("IQ", "IQ_N", "CLK", "D"))


def test_flop_paths_and_checks_are_the_table_middles():
    text = verilog.render("ge_wdff_1", flop_cell(), "probe.lib")
    middle, square_middle = 0.1 * 2 + 0.01 * 2, 0.1 + 0.01
    assert f"(posedge CLK => (Q +: D)) = ({0.41 + middle:.10g}, {0.43 + middle:.10g});" in text
    assert f"(posedge D => (WARN +: D)) = {0.11 + middle:.10g};" in text
    assert f"(negedge D => (WARN +: D)) = {0.21 + middle:.10g};" in text
    assert f"(negedge CLK => (WARN +: CLK)) = {0.31 + middle:.10g};" in text
    assert "$width(posedge CLK, 0.92, 0);" in text and "$width(negedge CLK, 0.15, 0);" in text
    assert f"$setuphold(posedge CLK, posedge D, {0.15 + square_middle:.10g}, {-0.05 + square_middle:.10g});" in text
    assert f"$setuphold(posedge CLK, negedge D, {0.25 + square_middle:.10g}, {-0.09 + square_middle:.10g});" in text
    assert f"$setuphold(negedge WIN, posedge D, {0.5 + square_middle:.10g}, {-0.3 + square_middle:.10g});" in text
    assert text.index("$setuphold(posedge CLK") < text.index("$setuphold(negedge WIN")


def test_flop_clock_arc_from_another_pin_fails():
    with pytest.raises(verilog.VerilogError, match="no edge of the register's clock CLK"):
        verilog.render("ge_wdff_1", flop_cell("WIN"), "probe.lib")


def test_flop_hold_without_its_setup_fails():
    cell = flop_cell()
    cell.inputs[1].constraints = [item for item in cell.inputs[1].constraints if item.kind != "setup_rising"]
    with pytest.raises(verilog.VerilogError, match="a setup or a hold alone against rising CLK"):
        verilog.render("ge_wdff_1", cell, "probe.lib")


def test_flop_in_simulation(tmp_path):
    model = tmp_path / "ge_wdff_1.v"
    model.write_text(verilog.render("ge_wdff_1", flop_cell(), "probe.lib"))
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
    reg clk = 1'b0, win = 1'b0, d = 1'b0;
    wire q, warn;
    ge_wdff_1 dut (.Q(q), .WARN(warn), .CLK(clk), .D(d), .WIN(win));
    always @(q) $display("Q %0d AT %0.3f", q, $realtime);
    always @(warn) $display("WARN %0d AT %0.3f", warn, $realtime);
    initial begin
        #1 d = 1'b1;
        #1 clk = 1'b1;
        #1 win = 1'b1;
        #1 d = 1'b0;
        #1 win = 1'b0;
        #1 clk = 1'b0;
        #2 clk = 1'b1;
        #2 $finish;
    end
endmodule
""")
    subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "sim"), str(bench), str(model)], check=True)
    output = subprocess.run([tool("vvp"), str(tmp_path / "sim")], capture_output=True, text=True, check=True).stdout
    q = [(value, float(time)) for value, time in re.findall(r"^Q (\w) AT ([\d.]+)$", output, re.MULTILINE)]
    warn = [(int(value), float(time)) for value, time in re.findall(r"^WARN (\d) AT ([\d.]+)$", output, re.MULTILINE)]
    middle = 0.1 * 2 + 0.01 * 2
    # D is stored at each rising CLK, and its fall inside the window warns until CLK falls
    assert q == [("1", pytest.approx(2 + 0.41 + middle)), ("0", pytest.approx(8 + 0.43 + middle))]
    assert warn[1:] == [(1, pytest.approx(4 + 0.21 + middle)), (0, pytest.approx(6 + 0.31 + middle))]


def test_yosys_reads_the_flop_model(tmp_path):
    model = tmp_path / "ge_wdff_1.v"
    model.write_text(verilog.render("ge_wdff_1", flop_cell(), "probe.lib"))
    result = subprocess.run([tool("yosys"), "-p", f'read_verilog "{model}"'], capture_output=True, text=True,
                            timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"(?i)\b(warning|error)\b", output), output
