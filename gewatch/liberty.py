import math
import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from . import kit


class LibertyError(RuntimeError):
    pass


# DATA MODEL

INPUT_MAX_TRANSITION = 1.5    # ns, for every input whose pin sets no other


@dataclass
class Table:          # index_1: input transition in ns; index_2: output load in pF
    index_1: list     # floats
    index_2: list
    values: list      # len(index_1) rows, each len(index_2) floats (ns, or pJ for power)


@dataclass
class Curve:          # index_1: related pin transition in ns
    index_1: list
    values: list      # one float (ns) for each point of index_1


@dataclass
class TimingArc:
    related_pin: str
    sense: str        # "positive_unate" | "negative_unate" | "non_unate"
    when: str | None  # Liberty boolean of side inputs, e.g. "!ISO"; None for none
    cell_rise: Table | None
    rise_transition: Table | None
    cell_fall: Table | None
    fall_transition: Table | None
    kind: str = "combinational"   # or an edge or clear; an edge arc may give one output edge only


@dataclass
class Constraint:     # a timing group of an input pin
    related_pin: str
    kind: str         # "setup_falling", "hold_falling", ..., or "min_pulse_width" on the clock itself
    rise_constraint: Table | Curve | None    # setup and hold: index_1 related, index_2 constrained pin transition
    fall_constraint: Table | Curve | None    # min_pulse_width: rise is the high pulse, fall the low one


@dataclass
class StateTable:
    inputs: tuple     # e.g. ("CLK", "WIN", "DD")
    node: str         # the internal pin that holds the state, e.g. "IQ"
    rows: tuple       # e.g. ("L - - : - : L", "H H R : - : H")


@dataclass
class Register:
    node: str         # the stored value that an output's function names, e.g. "IQ"
    inverted: str     # its complement, e.g. "IQ_N"
    clocked_on: str   # e.g. "CLK"
    next_state: str   # e.g. "D"


@dataclass
class PowerArc:       # output pin internal_power; energy per transition in pJ
    related_pin: str
    when: str | None
    rise_power: Table
    fall_power: Table


@dataclass
class InputPin:
    name: str
    rise_capacitance: float   # pF
    fall_capacitance: float
    attributes: dict = field(default_factory=dict)   # e.g. {"isolation_cell_enable_pin": "true"}
    constraints: list = field(default_factory=list)
    max_transition: float = INPUT_MAX_TRANSITION


@dataclass
class OutputPin:
    name: str
    function: str | None      # Liberty syntax, e.g. "(A&!ISO)"; None for a pulse or state output
    max_capacitance: float    # pF
    timing: list
    power: list
    attributes: dict = field(default_factory=dict)
    state_function: str | None = None                # the statetable's node, e.g. "IQ"


@dataclass
class Leakage:
    when: str                 # e.g. "!A&ISO"
    value: float              # nW


@dataclass
class Cell:
    name: str
    area: float               # um2, the LEF SIZE product
    inputs: list
    outputs: list
    leakage: list
    attributes: dict = field(default_factory=dict)   # e.g. {"is_isolation_cell": "true"}
    statetable: StateTable | None = None
    register: Register | None = None


@dataclass
class Corner:
    name: str                 # e.g. "tt_025C_1v80"
    process: str              # "tt", "ss", ...
    vdd: float
    temp: float


# LIBRARY CONVENTIONS
SENSES = ("positive_unate", "negative_unate", "non_unate")
KINDS = ("combinational", "rising_edge", "falling_edge", "clear")
SENSED_KINDS = ("combinational", "clear")
CONSTRAINT_KINDS = ("setup_rising", "setup_falling", "hold_rising", "hold_falling", "min_pulse_width")
TIMING_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAY_PAIRS = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
SUPPLIES = (
    ("VGND", "primary_ground", "VNB"),
    ("VNB", "pwell", None),
    ("VPB", "nwell", None),
    ("VPWR", "primary_power", "VPB"),
)
GROUNDS = ("VGND", "VNB")
THRESHOLD_PCT = 50.0
SLEW_LOWER_PCT, SLEW_UPPER_PCT = 20.0, 80.0
SIGNIFICANT_DIGITS = 10

# The kit's ramp grid. The ramp is straight, so its full swing takes the 20-80 % slew divided by 0.6.
DRIVER_SLEWS = (0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5)
DRIVER_VOLTAGES = (0.0, 0.5, 1.0)

# Keys the writer sets itself. Any other key of a group is read back among its attributes.
CELL_KEYS = {"area", "cell_leakage_power", "driver_waveform_rise", "driver_waveform_fall"}
INPUT_KEYS = {"direction", "capacitance", "rise_capacitance", "fall_capacitance", "max_transition",
              "related_power_pin", "related_ground_pin"}
OUTPUT_KEYS = {"direction", "function", "state_function", "max_capacitance", "max_transition",
               "related_power_pin", "related_ground_pin"}
SEQUENTIAL_GROUPS = {"latch", "ff_bank", "latch_bank", "bus", "bundle"}

# Our own pin attributes, each declared by a define group. The window's borders in ns: how long
# before WIN rises a rising or falling edge of the watched pin may come and still set WARN, and how
# long before WIN falls it must come.
PIN_DEFINES = ("warns_before_window_opens_rise", "warns_before_window_opens_fall",
               "warns_before_window_shuts_rise", "warns_before_window_shuts_fall")

# Values a statetable row may hold in its inputs, its current state and its next state
STATE_INPUTS = {"L", "H", "-", "R", "F", "~R", "~F", "L/H", "H/L"}
STATE_NOW = {"L", "H", "-", "L/H", "H/L"}
STATE_NEXT = {"L", "H", "-", "N", "X", "L/H", "H/L"}

HEADER_COMMENT = "/* Generated by gewatch/characterise.py through make lib. Do not edit this file. */"

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&*|+^()']))")


# KIT FILES

def kit_liberty(corner_name, root=None):
    """The kit's sky130_fd_sc_hd Liberty of one corner, e.g. tt_025C_1v80."""
    relative = f"libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner_name}.lib"
    try:
        return kit.kit_file(relative, root=root)
    except kit.KitError as error:
        raise LibertyError(f"no kit Liberty for corner {corner_name}: {error}") from None


# NUMBERS

def number(value):
    """Ten significant digits, written out without an exponent."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{value} is not a finite number")
    if value == 0:
        value = 0.0
    return format(Decimal(f"{value:.{SIGNIFICANT_DIGITS - 1}e}"), "f")


def number_list(values):
    return ", ".join(number(value) for value in values)


# EXPRESSIONS

def expression_tokens(text, where):
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{where}: cannot read {text!r} at {text[position:]!r}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    if not tokens:
        raise LibertyError(f"{where}: empty expression")
    return tokens


def expression_names(text, where):
    return {token for token in expression_tokens(text, where) if NAME.fullmatch(token)}


def verilog_expression(text, where):
    """A Liberty boolean in Verilog operators. A space between two operands is an AND."""
    tokens = expression_tokens(text, where)
    if "'" in tokens:
        raise LibertyError(f"{where}: the postfix inversion in {text!r} is not supported")
    words = []
    for token in tokens:
        operand_next = NAME.fullmatch(token) or token in "01(!"
        if words and operand_next and (NAME.fullmatch(words[-1]) or words[-1] in ("1'b0", "1'b1", ")")):
            words.append("&")
        words.append({"!": "~", "*": "&", "+": "|", "0": "1'b0", "1": "1'b1"}.get(token, token))
    return " ".join(words).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def sdf_condition(text, where):
    """SDF COND text, with a conjunction of pins written as comparisons and anything else in Verilog operators."""
    terms = re.split(r"\s*[&*]\s*", text.strip().strip("()").strip())
    literals = [re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)", term) for term in terms]
    if all(literals) and "(" not in text.strip()[1:-1]:
        return " && ".join(f"{match[2]} == 1'b{0 if match[1] else 1}" for match in literals)
    return verilog_expression(text, where)


# CHECKS BEFORE WRITING

def check_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if math.isnan(value):
        raise LibertyError(f"{where} is NaN")
    if not math.isfinite(value):
        raise LibertyError(f"{where} is {value}")


def check_index(index, axis, where):
    if len(index) < 2:
        raise LibertyError(f"{where}: {axis} has {len(index)} points, at least 2 are needed")
    for k, value in enumerate(index):
        check_number(value, f"{where} {axis}[{k}]")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: {axis} does not rise strictly")


def check_curve(curve, where):
    check_index(curve.index_1, "index_1", where)
    if len(curve.values) != len(curve.index_1):
        raise LibertyError(f"{where}: {len(curve.values)} values for {len(curve.index_1)} points of index_1")
    for k, value in enumerate(curve.values):
        check_number(value, f"{where} value [{k}]")


def check_table(table, where):
    if isinstance(table, Curve):
        raise LibertyError(f"{where} has one axis, two are needed")
    if not isinstance(table, Table):
        raise LibertyError(f"{where} is not a table")
    for axis, index in (("index_1", table.index_1), ("index_2", table.index_2)):
        check_index(index, axis, where)
    if len(table.values) != len(table.index_1):
        raise LibertyError(f"{where}: {len(table.values)} rows for {len(table.index_1)} points of index_1")
    for i, row in enumerate(table.values):
        if len(row) != len(table.index_2):
            raise LibertyError(f"{where}: row {i} has {len(row)} values for {len(table.index_2)} points of index_2")
        for j, value in enumerate(row):
            check_number(value, f"{where} value [{i}][{j}]")


def check_expression(text, pins, where, kind="input"):
    if not isinstance(text, str):
        raise LibertyError(f"{where}: {text!r} is not an expression")
    unknown = expression_names(text, where) - set(pins)
    if unknown:
        raise LibertyError(f"{where}: {text!r} names {', '.join(sorted(unknown))}, which is no {kind} of the cell")


def check_arc_tables(arc, where):
    """Each output edge that an arc gives has its delay and its transition; a combinational arc gives both."""
    given = []
    for delay, transition in DELAY_PAIRS:
        present = [getattr(arc, delay) is not None, getattr(arc, transition) is not None]
        if present[0] != present[1]:
            raise LibertyError(f"{where}: {delay} and {transition} come together")
        if present[0]:
            given.append(delay)
    if not given:
        raise LibertyError(f"{where} has no delay table")
    if arc.kind == "combinational" and len(given) < 2:
        raise LibertyError(f"{where}: a combinational arc needs both output edges")
    for name in TIMING_TABLES:
        if getattr(arc, name) is not None:
            check_table(getattr(arc, name), f"{where} {name}")


def check_constraint(constraint, pin, inputs, where):
    where = f"{where} {constraint.kind or 'timing'} from {constraint.related_pin}"
    if constraint.kind not in CONSTRAINT_KINDS:
        raise LibertyError(f"{where}: unknown constraint type {constraint.kind!r}")
    if constraint.related_pin not in inputs:
        raise LibertyError(f"{where}: {constraint.related_pin} is no input of the cell")
    pulse = constraint.kind == "min_pulse_width"
    if pulse != (constraint.related_pin == pin):
        raise LibertyError(f"{where}: a pulse width is related to its own pin, a setup or hold to another")
    tables = [(name, getattr(constraint, name)) for name in CONSTRAINT_TABLES if getattr(constraint, name) is not None]
    if not tables:
        raise LibertyError(f"{where} has no constraint table")
    for name, table in tables:
        if pulse:
            if not isinstance(table, Curve):
                raise LibertyError(f"{where} {name}: a pulse width has one axis")
            check_curve(table, f"{where} {name}")
        else:
            check_table(table, f"{where} {name}")


def check_statetable(table, cell, where):
    where = f"{where} statetable"
    inputs = [pin.name for pin in cell.inputs]
    if not table.inputs or any(name not in inputs for name in table.inputs):
        raise LibertyError(f"{where}: its inputs {list(table.inputs)} are not all inputs of the cell")
    if not NAME.fullmatch(table.node or "") or table.node in inputs + [pin.name for pin in cell.outputs]:
        raise LibertyError(f"{where}: node {table.node!r} is no free plain identifier")
    if not table.rows:
        raise LibertyError(f"{where} has no row")
    for row in table.rows:
        parts = [part.split() for part in row.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(table.inputs) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise LibertyError(f"{where}: row {row!r} is not {len(table.inputs)} inputs, a state and a next state")
        if not (set(parts[0]) <= STATE_INPUTS and parts[1][0] in STATE_NOW and parts[2][0] in STATE_NEXT):
            raise LibertyError(f"{where}: row {row!r} holds a value that a statetable does not take")
    driven = [pin.name for pin in cell.outputs if pin.state_function is not None]
    if not driven:
        raise LibertyError(f"{where}: no output follows node {table.node}")


def check_register(register, cell, where):
    where = f"{where} ff"
    inputs = [pin.name for pin in cell.inputs]
    taken = inputs + [pin.name for pin in cell.outputs] + ([cell.statetable.node] if cell.statetable else [])
    for node in (register.node, register.inverted):
        if not NAME.fullmatch(node or "") or node in taken:
            raise LibertyError(f"{where}: node {node!r} is no free plain identifier")
    if register.node == register.inverted:
        raise LibertyError(f"{where}: its two nodes are both {register.node!r}")
    check_expression(register.clocked_on, inputs, f"{where} clocked_on")
    check_expression(register.next_state, inputs, f"{where} next_state")


def check_cell(cell):
    where = f"cell {cell.name}"
    if not NAME.fullmatch(cell.name or ""):
        raise LibertyError(f"cell name {cell.name!r} is not a plain identifier")
    check_number(cell.area, f"{where} area")
    if cell.area <= 0:
        raise LibertyError(f"{where}: area {cell.area} is not positive")
    if not cell.outputs:
        raise LibertyError(f"{where} has no output")
    if not cell.leakage:
        raise LibertyError(f"{where} has no leakage state")
    for pin in cell.inputs:
        for key in PIN_DEFINES:
            if key in pin.attributes:
                check_number(pin.attributes[key], f"{where} pin {pin.name} {key}")
    names = [pin.name for pin in cell.inputs + cell.outputs]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise LibertyError(f"{where}: pin {', '.join(doubled)} appears twice")
    inputs = [pin.name for pin in cell.inputs]
    for pin in cell.inputs:
        if not NAME.fullmatch(pin.name):
            raise LibertyError(f"{where}: pin name {pin.name!r} is not a plain identifier")
        check_number(pin.rise_capacitance, f"{where} pin {pin.name} rise_capacitance")
        check_number(pin.fall_capacitance, f"{where} pin {pin.name} fall_capacitance")
        check_number(pin.max_transition, f"{where} pin {pin.name} max_transition")
        if pin.max_transition <= 0:
            raise LibertyError(f"{where} pin {pin.name}: max_transition {pin.max_transition} is not positive")
        for constraint in pin.constraints:
            check_constraint(constraint, pin.name, inputs, f"{where} pin {pin.name}")
    # A stored state may name the outputs in a leakage condition
    stored = [pin.name for pin in cell.outputs] if cell.statetable or cell.register else []
    for state in cell.leakage:
        check_expression(state.when, inputs + stored, f"{where} leakage when", "input" if not stored else "pin")
        check_number(state.value, f"{where} leakage {state.when}")
    if cell.statetable is not None:
        check_statetable(cell.statetable, cell, where)
    if cell.register is not None:
        check_register(cell.register, cell, where)
    nodes = [cell.register.node, cell.register.inverted] if cell.register else []
    for pin in cell.outputs:
        here = f"{where} pin {pin.name}"
        if not NAME.fullmatch(pin.name):
            raise LibertyError(f"{where}: pin name {pin.name!r} is not a plain identifier")
        if pin.function is not None:
            check_expression(pin.function, inputs + nodes, f"{here} function", "input or register node" if nodes else "input")
        if pin.state_function is not None:
            if pin.function is not None:
                raise LibertyError(f"{here} has both a function and a state_function")
            if cell.statetable is None or pin.state_function != cell.statetable.node:
                raise LibertyError(f"{here}: state_function {pin.state_function!r} is no statetable node of the cell")
        check_number(pin.max_capacitance, f"{here} max_capacitance")
        for arc in pin.timing:
            there = f"{here} timing from {arc.related_pin}"
            if arc.sense not in SENSES:
                raise LibertyError(f"{there}: unknown timing sense {arc.sense!r}")
            if arc.kind not in KINDS:
                raise LibertyError(f"{there}: unknown timing type {arc.kind!r}")
            if arc.related_pin not in inputs:
                raise LibertyError(f"{there}: {arc.related_pin} is no input of the cell")
            if arc.when is not None:
                check_expression(arc.when, inputs, f"{there} when")
            check_arc_tables(arc, there)
        for arc in pin.power:
            there = f"{here} internal_power from {arc.related_pin}"
            if arc.related_pin not in inputs:
                raise LibertyError(f"{there}: {arc.related_pin} is no input of the cell")
            if arc.when is not None:
                check_expression(arc.when, inputs, f"{there} when")
            if all(getattr(arc, name) is None for name in POWER_TABLES):
                raise LibertyError(f"{there} has no power table")
            for name in POWER_TABLES:
                if getattr(arc, name) is not None:
                    check_table(getattr(arc, name), f"{there} {name}")


# WRITING

def quoted(value):
    if isinstance(value, bool):
        return '"true"' if value else '"false"'
    if isinstance(value, (int, float)):
        return number(value)
    text = str(value)
    if '"' in text or "\n" in text:
        raise LibertyError(f"attribute value {text!r} cannot be written")
    return f'"{text}"'


def attribute_lines(attributes, taken, indent, where):
    lines = []
    for key, value in attributes.items():
        if not NAME.fullmatch(key) or key in taken:
            raise LibertyError(f"{where}: attribute {key!r} cannot be set here")
        lines.append(f"{indent}{key} : {quoted(value)};")
    return lines


def template_name(kind, table):
    if isinstance(table, Curve):
        return f"{kind}_template_{len(table.index_1)}"
    return f"{kind}_template_{len(table.index_1)}x{len(table.index_2)}"


def table_lines(kind, template, table, indent):
    inner = indent + "    "
    lines = [f'{indent}{kind} ("{template}") {{',
             f'{inner}index_1("{number_list(table.index_1)}");']
    if isinstance(table, Curve):
        return lines + [f'{inner}values("{number_list(table.values)}");', f"{indent}}}"]
    lines.append(f'{inner}index_2("{number_list(table.index_2)}");')
    rows = [f'"{number_list(row)}"' for row in table.values]
    lines.append(f"{inner}values({rows[0]}" + (", \\" if len(rows) > 1 else ");"))
    for k, row in enumerate(rows[1:], start=1):
        lines.append(f"{inner}    {row}" + (", \\" if k < len(rows) - 1 else ");"))
    lines.append(f"{indent}}}")
    return lines


def template_lines(group, name, variables, rows, columns=None):
    lines = [f'    {group} ("{name}") {{', f'        variable_1 : "{variables[0]}";']
    lines += [f'        variable_2 : "{variables[1]}";'] if columns else []
    lines.append(f'        index_1("{", ".join(str(k + 1) for k in range(rows))}");')
    lines += [f'        index_2("{", ".join(str(k + 1) for k in range(columns))}");'] if columns else []
    return lines + ["    }"]


def shapes(groups, names, kind=Table):
    return sorted({(len(table.index_1), len(table.index_2)) if kind is Table else len(table.index_1)
                   for group in groups for table in (getattr(group, name) for name in names)
                   if isinstance(table, kind)})


def header_lines(corner, cells):
    delay_shapes = shapes([arc for cell in cells for pin in cell.outputs for arc in pin.timing], TIMING_TABLES)
    power_shapes = shapes([arc for cell in cells for pin in cell.outputs for arc in pin.power], POWER_TABLES)
    constraints = [constraint for cell in cells for pin in cell.inputs for constraint in pin.constraints]
    constraint_shapes = shapes(constraints, CONSTRAINT_TABLES)
    pulse_shapes = shapes(constraints, CONSTRAINT_TABLES, Curve)
    full_swing = (SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100
    lines = [
        HEADER_COMMENT,
        f'library ("gewatch__{corner.name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        f"    default_cell_leakage_power : {number(0)};",
        f"    default_fanout_load : {number(1)};",
        f"    default_inout_pin_cap : {number(0)};",
        f"    default_input_pin_cap : {number(0)};",
        f"    default_output_pin_cap : {number(0)};",
        f"    default_max_transition : {number(INPUT_MAX_TRANSITION)};",
        f"    input_threshold_pct_rise : {number(THRESHOLD_PCT)};",
        f"    input_threshold_pct_fall : {number(THRESHOLD_PCT)};",
        f"    output_threshold_pct_rise : {number(THRESHOLD_PCT)};",
        f"    output_threshold_pct_fall : {number(THRESHOLD_PCT)};",
        f"    slew_lower_threshold_pct_rise : {number(SLEW_LOWER_PCT)};",
        f"    slew_lower_threshold_pct_fall : {number(SLEW_LOWER_PCT)};",
        f"    slew_upper_threshold_pct_rise : {number(SLEW_UPPER_PCT)};",
        f"    slew_upper_threshold_pct_fall : {number(SLEW_UPPER_PCT)};",
        f"    slew_derate_from_library : {number(1)};",
        f"    nom_process : {number(1)};",
        f"    nom_voltage : {number(corner.vdd)};",
        f"    nom_temperature : {number(corner.temp)};",
        f'    operating_conditions ("{corner.name}") {{',
        f"        process : {number(1)};",
        f"        voltage : {number(corner.vdd)};",
        f"        temperature : {number(corner.temp)};",
        '        tree_type : "balanced_tree";',
        "    }",
        f'    default_operating_conditions : "{corner.name}";',
    ]
    for name, _, _ in SUPPLIES:
        lines.append(f'    voltage_map ("{name}", {number(0 if name in GROUNDS else corner.vdd)});')
    used = {key for cell in cells for pin in cell.inputs for key in pin.attributes}
    lines += [f'    define ("{name}", "pin", "float");' for name in PIN_DEFINES if name in used]
    for rows, columns in delay_shapes:
        lines += template_lines("lu_table_template", f"delay_template_{rows}x{columns}",
                                ("input_net_transition", "total_output_net_capacitance"), rows, columns)
    for rows, columns in power_shapes:
        lines += template_lines("power_lut_template", f"power_template_{rows}x{columns}",
                                ("input_transition_time", "total_output_net_capacitance"), rows, columns)
    for rows, columns in constraint_shapes:
        lines += template_lines("lu_table_template", f"constraint_template_{rows}x{columns}",
                                ("related_pin_transition", "constrained_pin_transition"), rows, columns)
    for rows in pulse_shapes:
        lines += template_lines("lu_table_template", f"constraint_template_{rows}", ("related_pin_transition",), rows)
    ramp = Table(list(DRIVER_SLEWS), list(DRIVER_VOLTAGES),
                 [[slew / full_swing * level for level in DRIVER_VOLTAGES] for slew in DRIVER_SLEWS])
    lines += template_lines("lu_table_template", "driver_waveform_template",
                            ("input_net_transition", "normalized_voltage"), 2, 2)
    waveform = table_lines("normalized_driver_waveform", "driver_waveform_template", ramp, "    ")
    lines += waveform[:-1] + ['        driver_waveform_name : "ramp";', waveform[-1]]
    return lines


def cell_lines(cell):
    where = f"cell {cell.name}"
    lines = [f'    cell ("{cell.name}") {{']
    for state in cell.leakage:
        lines += ["        leakage_power () {",
                  f"            value : {number(state.value)};",
                  f'            when : "{state.when}";',
                  "        }"]
    mean_leakage = sum(state.value for state in cell.leakage) / len(cell.leakage)
    lines += [f"        area : {number(cell.area)};",
              f"        cell_leakage_power : {number(mean_leakage)};",
              '        driver_waveform_rise : "ramp";',
              '        driver_waveform_fall : "ramp";']
    lines += attribute_lines(cell.attributes, CELL_KEYS, "        ", where)
    for name, kind, bias in SUPPLIES:
        lines += [f'        pg_pin ("{name}") {{',
                  f'            pg_type : "{kind}";',
                  f'            voltage_name : "{name}";']
        lines += [f'            related_bias_pin : "{bias}";'] if bias else ['            physical_connection : "device_layer";']
        lines.append("        }")
    for pin in cell.inputs:
        lines += [f'        pin ("{pin.name}") {{',
                  '            direction : "input";',
                  f"            capacitance : {number((pin.rise_capacitance + pin.fall_capacitance) / 2)};",
                  f"            rise_capacitance : {number(pin.rise_capacitance)};",
                  f"            fall_capacitance : {number(pin.fall_capacitance)};",
                  f"            max_transition : {number(pin.max_transition)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";']
        lines += attribute_lines(pin.attributes, INPUT_KEYS, "            ", f"{where} pin {pin.name}")
        for constraint in pin.constraints:
            lines += ["            timing () {",
                      f'                related_pin : "{constraint.related_pin}";',
                      f'                timing_type : "{constraint.kind}";']
            for name in CONSTRAINT_TABLES:
                table = getattr(constraint, name)
                if table is not None:
                    lines += table_lines(name, template_name("constraint", table), table, "                ")
            lines.append("            }")
        lines.append("        }")
    for pin in cell.outputs:
        slews = [value for arc in pin.timing for table in (arc.rise_transition, arc.fall_transition)
                 if table is not None for row in table.values for value in row]
        lines += [f'        pin ("{pin.name}") {{',
                  '            direction : "output";']
        lines += [f'            function : "{pin.function}";'] if pin.function is not None else []
        lines += [f'            state_function : "{pin.state_function}";'] if pin.state_function is not None else []
        lines += [
                  f"            max_capacitance : {number(pin.max_capacitance)};",
                  f"            max_transition : {number(max(slews) if slews else INPUT_MAX_TRANSITION)};",
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";']
        lines += attribute_lines(pin.attributes, OUTPUT_KEYS, "            ", f"{where} pin {pin.name}")
        for arc in pin.power:
            lines += ["            internal_power () {",
                      f'                related_pin : "{arc.related_pin}";']
            lines += [f'                when : "{arc.when}";'] if arc.when is not None else []
            for name in POWER_TABLES:
                table = getattr(arc, name)
                if table is not None:
                    lines += table_lines(name, template_name("power", table), table, "                ")
            lines.append("            }")
        for arc in pin.timing:
            lines += ["            timing () {",
                      f'                related_pin : "{arc.related_pin}";']
            lines += [f'                timing_sense : "{arc.sense}";'] if arc.kind in SENSED_KINDS else []
            lines += [f'                timing_type : "{arc.kind}";']
            if arc.when is not None:
                lines += [f'                when : "{arc.when}";',
                          f'                sdf_cond : "{sdf_condition(arc.when, f"{where} pin {pin.name}")}";']
            for name in TIMING_TABLES:
                table = getattr(arc, name)
                if table is not None:
                    lines += table_lines(name, template_name("delay", table), table, "                ")
            lines.append("            }")
        lines.append("        }")
    if cell.register is not None:
        register = cell.register
        lines += [f'        ff ("{register.node}", "{register.inverted}") {{',
                  f'            clocked_on : "{register.clocked_on}";',
                  f'            next_state : "{register.next_state}";',
                  "        }"]
    if cell.statetable is not None:
        table = cell.statetable
        lines += [f'        pin ("{table.node}") {{',
                  '            direction : "internal";',
                  f'            internal_node : "{table.node}";',
                  '            related_ground_pin : "VGND";',
                  '            related_power_pin : "VPWR";',
                  "        }",
                  f'        statetable ("{" ".join(table.inputs)}", "{table.node}") {{',
                  f'            table : "{", ".join(" ".join(row.split()) for row in table.rows)}";',
                  "        }"]
    lines.append("    }")
    return lines


def format_library(corner, cells):
    cells = list(cells)
    if not cells:
        raise LibertyError("no cell to write")
    check_number(corner.vdd, f"corner {corner.name} vdd")
    check_number(corner.temp, f"corner {corner.name} temperature")
    if not re.fullmatch(r"[A-Za-z0-9_]+", corner.name or ""):
        raise LibertyError(f"corner name {corner.name!r} is not a plain identifier")
    names = [cell.name for cell in cells]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise LibertyError(f"cell {', '.join(doubled)} appears twice")
    for cell in cells:
        check_cell(cell)
    lines = header_lines(corner, cells)
    for cell in cells:
        lines += [""] + cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_library(corner, cells, path):
    text = format_library(corner, cells)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# READING

TOKEN = re.compile(r'''
    (?P<space>(?:\s|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[{}();:,])
  | (?P<word>[^\s{}();:,"\\]+)
''', re.S | re.X)


@dataclass
class Group:
    kind: str
    args: list
    simple: dict
    complex: list
    groups: list

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]


class Source:
    """Text with the offset at which it starts in its file, so errors name file lines."""

    def __init__(self, text, name, whole=None, offset=0):
        self.text, self.name, self.whole, self.offset = text, name, whole or text, offset

    def line(self, position):
        return self.whole.count("\n", 0, self.offset + position) + 1

    def error(self, position, message):
        return LibertyError(f"{self.name} line {self.line(position)}: {message}")


def tokens(source):
    found, position, text = [], 0, source.text
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match and text.startswith(("/*", '"'), position):
            kind = "comment" if text.startswith("/*", position) else "string"
            raise source.error(position, f"the file ends inside a {kind}, or the {kind} is never closed")
        if not match:
            raise source.error(position, f"cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind in ("word", "punct"):
            found.append((kind, match.group(), position))
        elif kind == "string":
            found.append((kind, match.group()[1:-1], position))
        position = match.end()
    return found


def parse(source):
    """The groups of a Liberty text. A group left open or a stray token is an error."""
    stream, at = tokens(source), 0

    def expect(punct, name, position):
        if at >= len(stream):
            raise source.error(position, f"the file ends inside {name}, where {punct!r} was expected")
        if stream[at][:2] != ("punct", punct):
            raise source.error(stream[at][2], f"{punct!r} expected, found {stream[at][1]!r}")

    def statement(body):
        nonlocal at
        kind, name, position = stream[at]
        if kind != "word":
            raise source.error(position, f"an attribute or group name expected, found {name!r}")
        at += 1
        if at < len(stream) and stream[at][:2] == ("punct", ":"):
            at += 1
            if at >= len(stream):
                raise source.error(position, f"the file ends inside attribute {name}")
            if stream[at][0] not in ("word", "string"):
                raise source.error(position, f"attribute {name} has no value")
            if name in body.simple:
                raise source.error(position, f"attribute {name} appears twice")
            body.simple[name] = stream[at][1]
            at += 1
            if at < len(stream) and stream[at][:2] == ("punct", ";"):
                at += 1
            return
        expect("(", name, position)
        at += 1
        args = []
        while True:
            if at >= len(stream):
                raise source.error(position, f"the file ends inside the arguments of {name}")
            kind, value, _ = stream[at]
            if (kind, value) == ("punct", ")"):
                at += 1
                break
            if kind not in ("word", "string"):
                raise source.error(stream[at][2], f"{value!r} in the arguments of {name}")
            args.append(value)
            at += 1
            if at < len(stream) and stream[at][:2] == ("punct", ","):
                at += 1
        if at < len(stream) and stream[at][:2] == ("punct", "{"):
            at += 1
            group = Group(name, args, {}, [], [])
            while True:
                if at >= len(stream):
                    raise source.error(position, f"the file ends inside group {name} ({', '.join(args)})")
                if stream[at][:2] == ("punct", "}"):
                    at += 1
                    break
                statement(group)
            body.groups.append(group)
            return
        body.complex.append((name, args))
        if at < len(stream) and stream[at][:2] == ("punct", ";"):
            at += 1

    root = Group("", [], {}, [], [])
    while at < len(stream):
        statement(root)
    if root.simple or root.complex:
        raise source.error(0, "attributes outside any group")
    return root.groups


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is not a finite number")
    return value


def numbers(text, where):
    return [to_number(part, where) for part in text.replace(",", " ").split()]


def required(group, key, where):
    if key not in group.simple:
        raise LibertyError(f"{where} has no {key}")
    return group.simple[key]


def read_table(group, where):
    where = f"{where} {group.kind}"
    found = {}
    for name, args in group.complex:
        if name in found:
            raise LibertyError(f"{where} has {name} twice")
        found[name] = args
    for name in ("index_1", "values"):
        if name not in found:
            raise LibertyError(f"{where} has no {name}")
    index_1 = numbers(" ".join(found["index_1"]), where)
    if "index_2" not in found:
        if len(found["values"]) != 1:
            raise LibertyError(f"{where} has no index_2")
        values = numbers(found["values"][0], where)
        if len(values) != len(index_1):
            raise LibertyError(f"{where}: {len(values)} values for {len(index_1)} points of index_1")
        return Curve(index_1, values)
    index_2 = numbers(" ".join(found["index_2"]), where)
    values = [numbers(row, where) for row in found["values"]]
    table = Table(index_1, index_2, values)
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: the values are {len(values)} rows of {[len(row) for row in values]}, "
                           f"not {len(index_1)} of {len(index_2)}")
    return table


def optional_table(group, kind, where):
    found = group.all(kind)
    if len(found) > 1:
        raise LibertyError(f"{where} has {len(found)} {kind} tables")
    return read_table(found[0], where) if found else None


def extras(group, taken):
    return {key: value for key, value in group.simple.items() if key not in taken}


def read_timing(group, where):
    related = required(group, "related_pin", where)
    where = f"{where} timing from {related}"
    kind = group.simple.get("timing_type", "combinational")
    if kind not in KINDS:
        raise LibertyError(f"{where}: timing_type {kind} is not supported")
    sense = required(group, "timing_sense", where) if kind == "combinational" else group.simple.get("timing_sense", "non_unate")
    if sense not in SENSES:
        raise LibertyError(f"{where}: unknown timing sense {sense!r}")
    tables = [optional_table(group, name, where) for name in TIMING_TABLES]
    if any(isinstance(table, Curve) for table in tables):
        raise LibertyError(f"{where}: a delay table has one axis")
    return TimingArc(related, sense, group.simple.get("when"), *tables, kind)


def read_constraint(group, where):
    related = required(group, "related_pin", where)
    kind = required(group, "timing_type", f"{where} timing from {related}")
    where = f"{where} {kind} from {related}"
    if kind not in CONSTRAINT_KINDS:
        raise LibertyError(f"{where}: only setup, hold and min_pulse_width are read on an input")
    tables = [optional_table(group, name, where) for name in CONSTRAINT_TABLES]
    if any(isinstance(table, Curve) != (kind == "min_pulse_width") for table in tables if table is not None):
        raise LibertyError(f"{where}: a pulse width has one axis, a setup or hold two")
    return Constraint(related, kind, *tables)


def read_statetable(group, where):
    where = f"{where} statetable"
    if len(group.args) != 2:
        raise LibertyError(f"{where} has arguments {group.args}, not its inputs and its node")
    rows = tuple(" ".join(row.split()) for row in required(group, "table", where).split(","))
    return StateTable(tuple(group.args[0].split()), group.args[1], rows)


def read_register(group, where):
    where = f"{where} ff"
    if len(group.args) != 2:
        raise LibertyError(f"{where} has arguments {group.args}, not a node and its complement")
    unknown = sorted(set(group.simple) - {"clocked_on", "next_state"})
    if unknown:
        raise LibertyError(f"{where}: {', '.join(unknown)} is not read; only a plain edge-triggered ff is")
    return Register(*group.args, required(group, "clocked_on", where), required(group, "next_state", where))


def pulse_width(path, cell, pin):
    """The high-pulse min_pulse_width of one pin of a cell in a large Liberty file, such as the kit's."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text(errors="replace")
    found = find_cell(text, cell)
    if not found:
        raise LibertyError(f"{path} has no cell {cell}")
    start, brace = found
    end = closing_brace(text, brace)
    if end is None:
        raise Source(text, str(path)).error(start, f"cell {cell} is never closed")
    (group,) = parse(Source(text[start:end], str(path), text, start))
    pins = [child for child in group.all("pin") if child.args == [pin]]
    if not pins:
        raise LibertyError(f"{path} cell {cell} has no pin {pin}")
    where = f"{path} cell {cell} pin {pin}"
    widths = [timing for timing in pins[0].all("timing") if timing.simple.get("timing_type") == "min_pulse_width"
              and timing.simple.get("related_pin") == pin]
    if len(widths) != 1:
        raise LibertyError(f"{where} has {len(widths)} min_pulse_width groups, not one")
    curve = optional_table(widths[0], "rise_constraint", f"{where} min_pulse_width")
    if not isinstance(curve, Curve):
        raise LibertyError(f"{where} min_pulse_width has no rise_constraint of one axis")
    return curve


def read_power(group, where):
    related = required(group, "related_pin", where)
    where = f"{where} internal_power from {related}"
    return PowerArc(related, group.simple.get("when"), *(optional_table(group, name, where) for name in POWER_TABLES))


def read_cell_group(group):
    if len(group.args) != 1:
        raise LibertyError(f"a cell group has arguments {group.args}")
    name = group.args[0]
    where = f"cell {name}"
    held = sorted({child.kind for child in group.groups} & SEQUENTIAL_GROUPS)
    if held:
        raise LibertyError(f"{where} holds {', '.join(held)}; only combinational cells, statetables and one ff are read")
    tables = group.all("statetable")
    if len(tables) > 1:
        raise LibertyError(f"{where} holds {len(tables)} statetables")
    statetable = read_statetable(tables[0], where) if tables else None
    flops = group.all("ff")
    if len(flops) > 1:
        raise LibertyError(f"{where} holds {len(flops)} ff groups")
    register = read_register(flops[0], where) if flops else None
    leakage = [Leakage(state.simple.get("when", ""), to_number(required(state, "value", f"{where} leakage_power"), where))
               for state in group.all("leakage_power")]
    inputs, outputs = [], []
    for pin in group.all("pin"):
        if len(pin.args) != 1:
            raise LibertyError(f"{where}: a pin group has arguments {pin.args}")
        here = f"{where} pin {pin.args[0]}"
        direction = required(pin, "direction", here)
        if direction == "input":
            total = pin.simple.get("capacitance")
            rise = pin.simple.get("rise_capacitance", total)
            fall = pin.simple.get("fall_capacitance", total)
            if rise is None or fall is None:
                raise LibertyError(f"{here} has no capacitance")
            attributes = extras(pin, INPUT_KEYS)
            for key in PIN_DEFINES:
                if key in attributes:
                    attributes[key] = to_number(attributes[key], f"{here} {key}")
            inputs.append(InputPin(pin.args[0], to_number(rise, here), to_number(fall, here), attributes,
                                   [read_constraint(timing, here) for timing in pin.all("timing")],
                                   to_number(pin.simple.get("max_transition", str(INPUT_MAX_TRANSITION)), here)))
        elif direction == "output":
            outputs.append(OutputPin(
                pin.args[0], pin.simple.get("function"),
                to_number(required(pin, "max_capacitance", here), here),
                [read_timing(arc, here) for arc in pin.all("timing")],
                [read_power(arc, here) for arc in pin.all("internal_power")],
                extras(pin, OUTPUT_KEYS),
                pin.simple.get("state_function")))
        elif direction == "internal":
            if statetable is None or pin.simple.get("internal_node") != statetable.node:
                raise LibertyError(f"{here}: an internal pin is read only as the node of the cell's statetable")
        else:
            raise LibertyError(f"{here}: direction {direction} is not supported")
    return Cell(name, to_number(required(group, "area", where), where), inputs, outputs, leakage, extras(group, CELL_KEYS),
                statetable, register)


def read_header(library, where):
    if library.kind != "library" or len(library.args) != 1:
        raise LibertyError(f"{where} does not begin with one library group")
    header = {"name": library.args[0], **library.simple}
    header["voltage_map"] = {args[0]: to_number(args[1], f"{where} voltage_map")
                             for name, args in library.complex if name == "voltage_map" and len(args) == 2}
    header["operating_conditions"] = {group.args[0]: dict(group.simple) for group in library.all("operating_conditions")}
    chosen = header["operating_conditions"].get(library.simple.get("default_operating_conditions"))
    if chosen:
        name = library.simple["default_operating_conditions"]
        header["corner"] = Corner(name, name.split("_")[0], to_number(chosen.get("voltage", "nan"), f"{where} voltage"),
                                  to_number(chosen.get("temperature", "nan"), f"{where} temperature"))
    return header


def text_and_name(path_or_text):
    if isinstance(path_or_text, Path) or ("{" not in path_or_text and "\n" not in path_or_text):
        path = Path(path_or_text)
        if not path.is_file():
            raise LibertyError(f"no Liberty file {path}")
        return path.read_text(errors="replace"), str(path)
    return path_or_text, "Liberty text"


def read_library(path_or_text):
    """(header, cells) of a whole Liberty file or text. The header holds the library's attributes and a Corner under 'corner'."""
    text, name = text_and_name(path_or_text)
    groups = parse(Source(text, name))
    if len(groups) != 1:
        raise LibertyError(f"{name} holds {len(groups)} top-level groups, not one library")
    library = groups[0]
    header = read_header(library, name)
    return header, [read_cell_group(group) for group in library.all("cell")]


BRACES = re.compile(r'[{}]|"[^"\n]*"|/\*.*?\*/', re.S)


def closing_brace(text, start):
    """The position just past the brace that closes the one at start, or None."""
    depth = 0
    for match in BRACES.finditer(text, start):
        if match.group() == "{":
            depth += 1
        elif match.group() == "}":
            depth -= 1
            if depth == 0:
                return match.end()
    return None


def find_cell(text, name):
    """The start of the cell's group and of its brace, or None. Plain string search keeps a 13 MB file quick."""
    head = re.compile(r'\bcell\s*\(\s*"?$')
    tail = re.compile(r'"?\s*\)\s*\{')
    position = text.find(name)
    while position >= 0:
        before = head.search(text, max(0, position - 40), position)
        after = tail.match(text, position + len(name))
        if before and after:
            return before.start(), after.end() - 1
        position = text.find(name, position + 1)
    return None


def read_cell(path, name):
    """One cell of a large Liberty file. Its group is found by name, and only that group is parsed."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    text = path.read_text(errors="replace")
    if not re.match(r'\s*(?:/\*.*?\*/\s*)*library\s*\(', text, re.S):
        raise LibertyError(f"{path} does not begin with a library group")

    # Strings are left in, since Liberty strings hold no braces and skipping them would cost a second.
    bare = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    if bare.count("{") != bare.count("}") or not bare.rstrip().endswith("}"):
        raise LibertyError(f"{path} is truncated or garbled: its braces do not close the library")

    found = find_cell(text, name)
    if not found:
        raise LibertyError(f"{path} has no cell {name}")
    start, brace = found
    whole = Source(text, str(path))
    end = closing_brace(text, brace)
    if end is None:
        raise whole.error(start, f"cell {name} is never closed")
    groups = parse(Source(text[start:end], str(path), text, start))
    return read_cell_group(groups[0])
