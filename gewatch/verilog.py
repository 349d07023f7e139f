import argparse
import math
import sys
from pathlib import Path

from . import liberty


class VerilogError(RuntimeError):
    pass


# FUNCTIONAL MODELS

def warning_body(data):
    """The warning of a detector that watches data, with the window's borders from the Liberty.

    An edge that comes before WIN rises still warns once it does, if it came at most the early border
    before. An edge inside the window warns at once, and the warning is withdrawn when WIN falls sooner
    after the edge than the late border. The withdrawal comes before the path delay has passed, so the
    output never shows it. Delayed assignments keep the time, because Yosys reads no real variables.
    """
    lines = ["reg warn, armed, rose_recent, fell_recent;",
             "initial begin",
             "    warn = 1'b0;",
             "    armed = 1'b0;",
             "    rose_recent = 1'b0;",
             "    fell_recent = 1'b0;",
             "end"]
    for edge, recent in (("rise", "rose_recent"), ("fall", "fell_recent")):
        lines += [f"always @({'posedge' if edge == 'rise' else 'negedge'} {data}) begin",
                  f"    {recent} <= 1'b1;",
                  f"    {recent} <= #({{early_{edge}}}) 1'b0;",
                  "    if (CLK === 1'b1 && WIN === 1'b1 && warn !== 1'b1) begin",
                  "        warn <= 1'b1;",
                  "        armed <= 1'b1;",
                  f"        armed <= #({{late_{edge}}}) 1'b0;",
                  "    end",
                  "end"]
    return lines + ["always @(posedge WIN)",
                    "    if (CLK === 1'b1 && (rose_recent === 1'b1 || fell_recent === 1'b1)) warn <= 1'b1;",
                    "always @(negedge WIN)",
                    "    if (armed === 1'b1) warn <= 1'b0;",
                    "always @(CLK)",
                    "    if (CLK === 1'b0) warn <= 1'b0;"]


MODELS = {
    "ge_isolo_1": {
        "about": "Isolation cell that clamps X low while ISO is high.",
        "inputs": ["A", "ISO"],
        "outputs": ["X"],
        "body": ["assign X = A & ~ISO;"],
    },
    "ge_wwgen_1": {
        "about": "Window generator, a pulse on WIN after each rising CLK.",
        "inputs": ["CLK"],
        "outputs": ["WIN"],
        "pulse": ("CLK", "WIN"),
        "body": ["reg window;",
                 "initial window = 1'b0;",
                 "always @(posedge CLK) begin",
                 "    window <= #({open}) 1'b1;",
                 "    window <= #({close}) 1'b0;",
                 "end",
                 "always @(negedge CLK) window <= 1'b0;",
                 "assign WIN = window;"],
    },
    "ge_wdet_1": {
        "about": "Warning detector, WARN set by a DD edge shortly before or inside the window while CLK is high, "
                 "cleared while CLK is low.",
        "inputs": ["CLK", "DD", "WIN"],
        "outputs": ["WARN"],
        "state": True,
        "watched": "DD",
        "body": [*warning_body("DD"), "assign WARN = warn;"],
    },
    # Q powers up unknown, as the flop does. The detector watches D itself, and its paths and borders
    # carry t_buf.
    "ge_wdff_1": {
        "about": "Warning flip-flop, Q = D at rising CLK, WARN set by a D edge shortly before or inside the "
                 "window while CLK is high, cleared while CLK is low.",
        "inputs": ["CLK", "D", "WIN"],
        "outputs": ["Q", "WARN"],
        "state": True,
        "watched": "D",
        "body": ["reg q;",
                 "always @(posedge CLK)",
                 "    q <= D;",
                 *warning_body("D"),
                 "assign Q = q;",
                 "assign WARN = warn;"],
    },
}

SUPPLIES = ["VPWR", "VGND", "VPB", "VNB"]


# PATH DELAYS

def check_pins(model, cell, where):
    pins = ({pin.name for pin in cell.inputs}, {pin.name for pin in cell.outputs})
    if pins != (set(model["inputs"]), set(model["outputs"])):
        raise VerilogError(f"{where} has inputs {sorted(pins[0])} and outputs {sorted(pins[1])}, "
                           f"the model {sorted(model['inputs'])} and {sorted(model['outputs'])}")


def middle(index):
    return index[(len(index) - 1) // 2]


def path_delays(name, model, cell, source):
    """Specify lines from the middle point of each timing table, and that point as (slew, load)."""
    where = f"{source} cell {name}"
    check_pins(model, cell, where)
    lines, points = [], set()
    for output in sorted(cell.outputs, key=lambda pin: model["outputs"].index(pin.name)):
        if not output.timing:
            raise VerilogError(f"{where} has no timing on {output.name}")
        strangers = sorted({arc.related_pin for arc in output.timing} - set(model["inputs"]))
        if strangers:
            raise VerilogError(f"{where} has arcs to {output.name} from {', '.join(strangers)}, which the model lacks")
        for related in model["inputs"]:
            arcs = [arc for arc in output.timing if arc.related_pin == related]
            if len(arcs) > 1 and any(arc.when is None for arc in arcs):
                raise VerilogError(f"{where}: {len(arcs)} arcs from {related} to {output.name}, not all with a when")
            for arc in arcs:
                tables = (arc.cell_rise, arc.cell_fall)
                if None in tables:
                    raise VerilogError(f"{where}: the arc from {related} to {output.name} lacks a delay table")
                points |= {(middle(table.index_1), middle(table.index_2)) for table in tables}
                rise, fall = (middle(middle(table.values)) for table in tables)
                condition = f"if ({liberty.verilog_expression(arc.when, where)}) " if len(arcs) > 1 else ""
                lines.append(f"        {condition}({related} => {output.name}) = ({rise:.10g}, {fall:.10g});")
    if len(points) != 1:
        raise VerilogError(f"{where}: the tables' middle points differ, {sorted(points)}")
    return lines, points.pop()


def pulse_delays(name, model, cell, source):
    """Window open and close delays of the rising-edge arc at its middle slew and at its middle load, or
    at the largest load within the output's max_capacitance where that is smaller."""
    where = f"{source} cell {name}"
    clock, output = model["pulse"]
    pins = {pin.name: pin for pin in cell.outputs}
    arcs = [arc for arc in pins[output].timing if arc.related_pin == clock and arc.kind == "rising_edge"] \
        if output in pins else []
    if len(arcs) != 1:
        raise VerilogError(f"{where} needs one rising_edge arc from {clock} to {output}, not {len(arcs)}")
    arc = arcs[0]
    loads = arc.cell_rise.index_2
    legal = [k for k, load in enumerate(loads) if load <= pins[output].max_capacitance * (1 + 1e-9)]
    if not legal:
        raise VerilogError(f"{where}: every load of the arc from {clock} to {output} exceeds its max_capacitance")
    row, column = (len(arc.cell_rise.index_1) - 1) // 2, min((len(loads) - 1) // 2, legal[-1])
    point = (arc.cell_rise.index_1[row], loads[column])
    return {"open": f"{arc.cell_rise.values[row][column]:.10g}",
            "close": f"{arc.cell_fall.values[row][column]:.10g}"}, point


# STATE PATHS AND TIMING CHECKS

EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
CHECK_EDGES = {"rising": "posedge", "falling": "negedge"}


def middle_value(table, where):
    if table is None:
        raise VerilogError(f"{where} lacks its table")
    return middle(middle(table.values))


def state_paths(name, model, cell, source):
    """Edge-sensitive path delays and timing checks, each from the middle point of its table.

    A detector's edge arc gives one output edge, so its path carries that one delay, and a register's
    clock arc gives both, with the register's data as the path's source. A clear that follows a
    falling clock is a path from that edge.
    """
    where = f"{source} cell {name}"
    check_pins(model, cell, where)
    register = cell.register
    paths, checks = [], []
    for output in sorted(cell.outputs, key=lambda pin: model["outputs"].index(pin.name)):
        if not output.timing:
            raise VerilogError(f"{where} has no timing on {output.name}")
        stored = register is not None and output.function == register.node
        for arc in output.timing:
            label = f"{where}: the {arc.kind} arc from {arc.related_pin} to {output.name}"
            if arc.kind in EDGES and stored:
                if arc.related_pin != register.clocked_on or register.next_state not in model["inputs"]:
                    raise VerilogError(f"{label} is no edge of the register's clock {register.clocked_on} "
                                       f"that loads a plain pin")
                rise, fall = (middle_value(table, label) for table in (arc.cell_rise, arc.cell_fall))
                paths.append(f"        ({EDGES[arc.kind]} {arc.related_pin} => ({output.name} +: {register.next_state})) "
                             f"= ({rise:.10g}, {fall:.10g});")
                continue
            if arc.kind in EDGES:
                gives = [table for table in (arc.cell_rise, arc.cell_fall) if table is not None]
                if len(gives) != 1:
                    raise VerilogError(f"{label} gives both output edges")
                delay = middle_value(gives[0], label)
                edge = EDGES[arc.kind]
            elif arc.kind == "clear" and arc.sense == "positive_unate":
                delay = middle_value(arc.cell_fall, label)
                edge = "negedge"
            else:
                raise VerilogError(f"{label} has no state path")
            paths.append(f"        ({edge} {arc.related_pin} => ({output.name} +: {arc.related_pin})) = {delay:.10g};")
    for pin in sorted(cell.inputs, key=lambda pin: model["inputs"].index(pin.name)):
        found = {}
        for constraint in pin.constraints:
            kind = constraint.kind
            if kind != "min_pulse_width" and kind.split("_", 1) not in [[check, edge] for check in ("setup", "hold")
                                                                        for edge in CHECK_EDGES]:
                raise VerilogError(f"{where}: pin {pin.name} has {kind}, which the model does not write")
            if (kind, constraint.related_pin) in found:
                raise VerilogError(f"{where}: pin {pin.name} has two {kind} groups against {constraint.related_pin}")
            found[kind, constraint.related_pin] = constraint
        if ("min_pulse_width", pin.name) in found:
            width = found["min_pulse_width", pin.name]
            if width.rise_constraint is None:
                raise VerilogError(f"{where}: pin {pin.name} has no high pulse width")
            for edge, curve in (("posedge", width.rise_constraint), ("negedge", width.fall_constraint)):
                if curve is not None:
                    checks.append(f"        $width({edge} {pin.name}, {middle(curve.values):.10g}, 0);")
        pairs = sorted({(kind.split("_", 1)[1], related) for kind, related in found if kind != "min_pulse_width"},
                       key=lambda pair: (model["inputs"].index(pair[1]), pair[0]))
        for edge, related in pairs:
            setup, hold = found.get((f"setup_{edge}", related)), found.get((f"hold_{edge}", related))
            if setup is None or hold is None:
                raise VerilogError(f"{where}: pin {pin.name} has a setup or a hold alone against {edge} {related}")
            for data, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
                label = f"{where}: pin {pin.name} {table}"
                early = middle_value(getattr(setup, table), label)
                late = middle_value(getattr(hold, table), label)
                checks.append(f"        $setuphold({CHECK_EDGES[edge]} {related}, {data} {pin.name}, "
                              f"{early:.10g}, {late:.10g});")
    return paths + checks


def window_borders(name, model, cell, source):
    """The early and late borders of the window in ns for each edge of the watched pin, from the pin's
    warns_before_window attributes. Each late border must be shorter than that edge's path delay to
    the warning, so that a withdrawn warning never reaches the output."""
    where = f"{source} cell {name}"
    watched = model["watched"]
    pins = {pin.name: pin for pin in cell.inputs}
    if watched not in pins:
        raise VerilogError(f"{where} has no pin {watched}")
    pin = pins[watched]
    delays = {}
    for output in cell.outputs:
        for arc in output.timing:
            if arc.related_pin == watched and arc.kind in EDGES:
                delays["rise" if arc.kind == "rising_edge" else "fall"] = middle_value(arc.cell_rise, where)
    borders = {}
    for edge in ("rise", "fall"):
        for border, key in (("early", f"warns_before_window_opens_{edge}"), ("late", f"warns_before_window_shuts_{edge}")):
            try:
                value = float(pin.attributes[key])
            except KeyError:
                raise VerilogError(f"{where}: pin {watched} has no {key}") from None
            except (TypeError, ValueError):
                raise VerilogError(f"{where}: pin {watched} {key} is {pin.attributes[key]!r}, not a number") from None
            if not (math.isfinite(value) and value >= 0):
                raise VerilogError(f"{where}: pin {watched} {key} is {value}")
            borders[f"{border}_{edge}"] = value
        if edge not in delays:
            raise VerilogError(f"{where}: no {edge} edge arc from {watched}")
        if borders[f"late_{edge}"] >= delays[edge]:
            raise VerilogError(f"{where}: the late border of a {edge} of {watched}, {borders[f'late_{edge}']:.4g} ns, "
                               f"is not shorter than its path delay, {delays[edge]:.4g} ns")
    return {key: f"{value:.10g}" for key, value in borders.items()}


# MODULES

def render(name, cell=None, source=None):
    """The module of one cell. With a Liberty cell, its specify block holds the path delays."""
    try:
        model = MODELS[name]
    except KeyError:
        raise VerilogError(f"no Verilog model for cell {name!r}") from None
    ports = model["outputs"] + model["inputs"]
    lines = [
        f"// {model['about']}",
        "// Generated by gewatch/verilog.py through make verilog. Do not edit this file.",
    ]
    delays, timing = [], {}
    if "pulse" in model:
        if cell is None:
            raise VerilogError(f"the model of {name} takes its delays from a Liberty file")
        timing, (slew, load) = pulse_delays(name, model, cell, source)
        lines.append(f"// Window delays at input transition {slew:.4g} ns and load {load:.4g} pF, the middle slew of "
                     f"each table of {source} and its middle load or the largest within max_capacitance.")
    elif model.get("state"):
        if cell is None:
            raise VerilogError(f"the model of {name} takes its delays and checks from a Liberty file")
        delays = state_paths(name, model, cell, source)
        if "watched" in model:
            timing = window_borders(name, model, cell, source)
        lines.append(f"// Path delays and timing checks at the middle point of each table of {source}.")
    elif cell is not None:
        delays, (slew, load) = path_delays(name, model, cell, source)
        lines.append(f"// Path delays at input transition {slew:.4g} ns and load {load:.4g} pF, "
                     f"the middle point of each table of {source}.")
    lines += [
        "`timescale 1ns / 1ps",
        "`celldefine",
        f"module {name} ({', '.join(ports)});",
    ]
    lines += [f"    output {port};" for port in model["outputs"]]
    lines += [f"    input {port};" for port in model["inputs"]]
    lines += ["", "`ifdef USE_POWER_PINS"]
    lines += [f"    supply{1 if port in ('VPWR', 'VPB') else 0} {port};" for port in SUPPLIES]
    lines += ["`endif", ""]
    lines += [f"    {statement.format(**timing)}" for statement in model["body"]]
    if delays:
        lines += ["", "    specify"] + delays + ["    endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.verilog")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("-o", "--output", default="verilog")
    parser.add_argument("--liberty", help="the typical corner's Liberty, for the specify blocks")
    args = parser.parse_args(argv)
    names = args.cells or sorted(MODELS)
    try:
        timed = {}
        if args.liberty:
            _, cells = liberty.read_library(Path(args.liberty))
            timed = {cell.name: cell for cell in cells}
            missing = [name for name in names if name not in timed]
            if missing:
                raise VerilogError(f"{args.liberty} has no cell {', '.join(missing)}")
        texts = {name: render(name, timed.get(name), Path(args.liberty).name if args.liberty else None)
                 for name in names}
    except (VerilogError, liberty.LibertyError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    folder = Path(args.output)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = folder / f"{name}.v"
        path.write_text(text)
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
