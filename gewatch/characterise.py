import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import kit, liberty
from .catalog import REGISTER_SETTLE, Lead, spec

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
TABLE_POINTS = (0, 2, 3, 4, 6)
SETTLE_PER_FARAD = 6e4
# At ngspice's default gmin of 1e-12 S the shunts across off devices carry more than the
# devices' own leakage at tt, so the leakage operating points run with a far smaller one.
LEAKAGE_GMIN = 1e-15
RUN_LIMIT_SECONDS = 1800

# Sequential cells. A constrained or pulsed output counts as set at 90 % of the rail, as unmoved
# below 10 %, and as on time when it crosses 50 % and 90 % no more than 10 % later than at a
# point well inside the window.
CONSTRAINT_POINTS = (0, 2, 4)
BISECTION_STEPS = 10
LOW_SHARE, HALF_SHARE, HIGH_SHARE = 0.1, 0.5, 0.9
LATE = 1.1
LEAD_START = 5e-11
LEAD_RAMP = 1e-11
LEAD_GAP = 1e-10
# A lead edge that sets the output is followed by more than the detector's edge pulse, which
# lasts 0.7 ns at ss, so that the judged edge starts from a settled state
LEAD_SETTLE = 1.5e-9
MARGIN = 1e-11
WINDOW_SPAN = 3e-9
# A microsecond stands for never, as an edge that no transient reaches
FAR = 1e-6
MARKERS = ("POINT", "WINDOW", "NOMINAL", "TRY", "END", "STEP", "PIN")
NOMINAL_TRIES = 6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    cell: str
    corner: str
    name: str
    folder: Path
    deck: str


# CORNERS AND NETLISTS

def corners(limits="signoff/gewatch.limits.toml"):
    path = Path(limits)
    if not path.is_file():
        raise CharacteriseError(f"no limits file {path}")
    table = tomllib.loads(path.read_text())
    found = [liberty.Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in table.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{path} names no corner")
    return found


def ports(netlist, cell):
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharacteriseError(f"{netlist} has no subcircuit {cell}")
    return match.group(1).split()


def index_values(corner, kit_cell, load_points=TABLE_POINTS, slew_points=TABLE_POINTS):
    """The kit's own index values for this corner, thinned to a 5 x 5 grid.

    A load point between two kit points, such as 3.5, takes their geometric mean.
    """
    table = liberty.read_cell(liberty.kit_liberty(corner.name), kit_cell).outputs[0].timing[0].cell_rise
    if len(table.index_1) != 7 or len(table.index_2) != 7:
        raise CharacteriseError(f"{kit_cell} at {corner.name} has a {len(table.index_1)} x {len(table.index_2)} table, not 7 x 7")
    loads = []
    for point in load_points:
        low, high = math.floor(point), math.ceil(point)
        loads.append(round(math.sqrt(table.index_2[low] * table.index_2[high]), 9))
    return [table.index_1[i] for i in slew_points], loads


# DECKS

def header(corner, netlist, title):
    return "\n".join([
        f"* {title}",
        f'.lib "{kit.spice_models()}" {corner.process}',
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp}",
        f".options reltol=1e-4",
    ])


def instance(cell, order, nodes):
    return f"Xdut {' '.join(nodes[port] for port in order)} {cell}"


def supply_nodes(order, inputs, outputs):
    nodes = {}
    for port in order:
        if port in ("VPWR", "VPB"):
            nodes[port] = "vdd"
        elif port in ("VGND", "VNB"):
            nodes[port] = "0"
        elif port in inputs or port in outputs:
            nodes[port] = port.lower()
        else:
            raise CharacteriseError(f"port {port} is neither a supply nor a described pin")
    return nodes


def ramp_time(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def window(slew, load):
    """Time for one input edge and the output to settle behind it, in seconds, from ns and farads."""
    return 2 * ramp_time(slew) * 1e-9 + 1e-9 + SETTLE_PER_FARAD * load


def arc_deck(cell_spec, arc, corner, netlist, slews, loads):
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    vdd = corner.vdd
    lines = [header(corner, netlist, f"{cell_spec.name} {arc.pin} to {arc.output} at {corner.name}"),
             f"Vdd vdd 0 {vdd}",
             f"Vin {arc.pin.lower()} 0 pwl(0 0)"]
    for pin in cell_spec.inputs:
        if pin == arc.pin:
            continue
        if pin not in arc.side:
            raise CharacteriseError(f"{cell_spec.name} arc {arc.pin}: side input {pin} has no level")
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {vdd * arc.side[pin]}")
    lines.append(instance(cell_spec.name, order, nodes))
    for output in cell_spec.outputs:
        lines.append(f"Cload{output.lower()} {output.lower()} 0 {loads[0] * 1e-12:.6e}")

    out = f"v({arc.output.lower()})"
    source = f"v({arc.pin.lower()})"
    first, second = ("rise", "fall") if arc.sense == "positive_unate" else ("fall", "rise")
    # A window opens and closes after the same rising edge
    edges = ("rise", "rise") if arc.kind == "rising_edge" else ("rise", "fall")
    if arc.kind == "rising_edge":
        first, second = "rise", "fall"
    lines += [".control", "set num_threads=1"]
    for (i, slew), (j, load) in product(enumerate(slews), enumerate(loads)):
        ramp = ramp_time(slew) * 1e-9
        half = window(slew, load * 1e-12)
        start = 1e-10
        stop = start + 2 * half
        step = min(ramp / 50, 2e-12)
        lines += [
            f"alter @vin[pwl] = [ {pwl_text([(0.0, 0), (start, 0), (start + ramp, 1), (start + half, 1), (start + half + ramp, 0)], vdd)} ]",
            *(f"alter cload{output.lower()} = {load * 1e-12:.6e}" for output in cell_spec.outputs),
            f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
            f"meas tran delay_first trig {source} val={vdd / 2} {edges[0]}=1 targ {out} val={vdd / 2} {first}=1",
            f"meas tran delay_second trig {source} val={vdd / 2} {edges[1]}=1 targ {out} val={vdd / 2} {second}=1",
            f"meas tran slew_rise trig {out} val={vdd * SLEW_LOW} rise=1 targ {out} val={vdd * SLEW_HIGH} rise=1",
            f"meas tran slew_fall trig {out} val={vdd * SLEW_HIGH} fall=1 targ {out} val={vdd * SLEW_LOW} fall=1",
            f"meas tran current_static find i(vdd) at={start * 0.9:.6e}",
            f"meas tran charge_first integ i(vdd) from={start:.6e} to={start + half:.6e}",
            f"meas tran charge_second integ i(vdd) from={start + half:.6e} to={stop:.6e}",
            f"echo POINT {i} {j}",
            "print delay_first delay_second slew_rise slew_fall current_static charge_first charge_second",
            "destroy all",
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def source(pin):
    """The name of the source that drives an input, apart from the supply's Vdd."""
    return f"vinput_{pin.lower()}"


def quiet_bench(cell_spec, corner, netlist, title, load=None, gmin=None):
    """The cell with every input on its own DC source, up to the start of the control block."""
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    lines = [header(corner, netlist, f"{cell_spec.name} {title} at {corner.name}"), f"Vdd vdd 0 {corner.vdd}"]
    if gmin is not None:
        lines.append(f".options gmin={gmin:.1e}")
    lines += [f"{source(pin)} {pin.lower()} 0 0" for pin in cell_spec.inputs]
    lines.append(instance(cell_spec.name, order, nodes))
    if load is not None:
        lines += [f"Cload{output.lower()} {output.lower()} 0 {load * 1e-12:.6e}" for output in cell_spec.outputs]
    return lines + [".control", "set num_threads=1"]


def capacitance_deck(cell_spec, corner, netlist, slew, load):
    vdd = corner.vdd
    ramp = ramp_time(slew) * 1e-9
    half = window(slew, load * 1e-12)
    start = 1e-10
    stop = start + 2 * half
    lines = quiet_bench(cell_spec, corner, netlist, "pin capacitance", load)
    sides = {arc.pin: arc.side for arc in cell_spec.arcs}
    sides.update(cell_spec.capacitance_sides)
    for pin in cell_spec.inputs:
        if pin not in sides:
            raise CharacteriseError(f"{cell_spec.name}: input {pin} has no arc to sensitise it")
        for other in cell_spec.inputs:
            level = 0.0 if other == pin else vdd * sides[pin][other]
            lines.append(f"alter {source(other)} dc={level}")
        lines += [
            f"alter @{source(pin)}[pwl] = [ 0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} "
            f"{start + half:.6e} {vdd} {start + half + ramp:.6e} 0 ]",
            f"tran {min(ramp / 50, 2e-12):.3e} {stop:.6e} 0 {min(ramp / 50, 2e-12):.3e}",
            f"meas tran charge_rise integ i({source(pin)}) from={start:.6e} to={start + half:.6e}",
            f"meas tran charge_fall integ i({source(pin)}) from={start + half:.6e} to={stop:.6e}",
            f"echo PIN {pin}",
            "print charge_rise charge_fall",
            "destroy all",
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def states(inputs):
    return [dict(zip(inputs, levels)) for levels in product((0, 1), repeat=len(inputs))]


def when(state):
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


def leakage_deck(cell_spec, corner, netlist, gmin=LEAKAGE_GMIN):
    vdd = corner.vdd
    lines = quiet_bench(cell_spec, corner, netlist, "leakage", gmin=gmin)

    # With its clock high a dynamic node holds either state, and the set one only by charge on a
    # node that the operating point leaves floating halfway, where the output stage then draws
    # microamperes. The operating point therefore starts from every output low, the kept state.
    # A register keeps either value in every input state, and the condition names the one found.
    # Its inner loops start from the same kept state, since a guess on the outputs alone can leave
    # a closed latch balanced halfway, drawing microamperes.
    stored = cell_spec.statetable or cell_spec.register
    if stored:
        at = lines.index(".control")
        guesses = [f"v({output.lower()})=0" for output in cell_spec.outputs]
        guesses += [f"v(xdut.{node})={vdd * level}" for node, level in cell_spec.kept_nodes.items()]
        lines.insert(at, ".nodeset " + " ".join(guesses))
    for number, state in enumerate(states(cell_spec.inputs)):
        for pin, level in state.items():
            lines.append(f"alter {source(pin)} dc={vdd * level}")
        kept = [f"let kept_{output.lower()} = v({output.lower()})" for output in cell_spec.outputs] \
            if stored else []
        shown = " ".join(f"kept_{output.lower()}" for output in cell_spec.outputs) if kept else ""
        lines += ["op", f"let current_supply = i(vdd)", *kept, f"echo STATE {number}",
                  f"print current_supply {shown}".rstrip(), "destroy all"]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# SEQUENTIAL DECKS
# Each transient starts with every input low or at its lead's level, sets the state with a few
# sharp edges and then makes the judged edge. It prints its measures first and its marker line
# after them, so that a measure that failed is never read from the next transient. Times are in
# seconds, slews in ns, loads in pF.

def pwl_text(points, vdd):
    """PWL pairs from (time, level) points. A time may be a parameter expression in braces."""
    return " ".join(f"{time if isinstance(time, str) else format(time, '.6e')} {level * vdd:.6g}"
                    for time, level in points)


def alter_lines(points, vdd):
    """Commands that give each input's source new points, whose times may be control variables such as
    $&edge. Unlike alterparam they need no reset, which parses the whole deck and the kit's models again."""
    return [f"alter @{source(name)}[pwl] = [ {pwl_text(found, vdd)} ]" for name, found in points.items()]


def lead_points(cell_spec, lead, load):
    """Each input's (time, level) points for a lead, and the time at which the judged edge may begin."""
    points = {pin: [(0.0, lead.start.get(pin, 0))] for pin in cell_spec.inputs}
    time = LEAD_START
    for pin, level in lead.steps:
        if pin not in points:
            raise CharacteriseError(f"{cell_spec.name}: a lead steps {pin}, which is no input")
        points[pin] += [(time, points[pin][-1][1]), (time + LEAD_RAMP, level)]
        settle = LEAD_SETTLE if lead.settle is None else lead.settle
        time += settle + SETTLE_PER_FARAD * load if pin in lead.sets or (pin, level) in lead.sets else LEAD_GAP
    return points, time


def step_size(*ramps, largest=2e-12):
    """The largest time step, from the judged edges' ramps. Lead edges are breakpoints and need no more."""
    return min(min(ramps) / 10, largest)


def judged_edge(arc):
    """The level that the arc's pin moves to."""
    if arc.kind == "rising_edge":
        return 1
    if arc.kind == "falling_edge":
        return 0
    if arc.kind == "clear":
        return 0 if arc.sense == "positive_unate" else 1
    raise CharacteriseError(f"{arc.pin} to {arc.output}: {arc.kind} is no sequential arc")


def register_nodeset(cell_spec, stored, held, vdd):
    """A nodeset that starts a register's slave at the value stored and its master at held, each 0 or 1."""
    if not set(cell_spec.master_nodes) < set(cell_spec.kept_nodes):
        raise CharacteriseError(f"{cell_spec.name}: no master and slave nodes to start the register from")
    if {stored, held} - {0, 1}:
        raise CharacteriseError(f"{cell_spec.name}: a register holds 0 or 1, not {stored!r} and {held!r}")
    guesses = [f"v(xdut.{node})={vdd * (kept ^ (held if node in cell_spec.master_nodes else stored)):.6g}"
               for node, kept in cell_spec.kept_nodes.items()]
    return ".nodeset " + " ".join(guesses)


def lead_nodeset(cell_spec, leads, vdd):
    """The nodeset of leads that start from a stored value, which must all start alike, or None."""
    if all(lead.stored is None for lead in leads):
        return None
    if len({(lead.stored, tuple(sorted(lead.start.items()))) for lead in leads}) > 1:
        raise CharacteriseError(f"{cell_spec.name}: the leads of one deck start from different states")
    lead, register = leads[0], cell_spec.register
    if register is None or lead.start.get(register.clocked_on) != 0 or register.next_state not in lead.start:
        raise CharacteriseError(f"{cell_spec.name}: a stored value needs a register whose clock starts low")

    # The master is open while the clock is low, so it starts at the data pin's level
    return register_nodeset(cell_spec, lead.stored, lead.start[register.next_state], vdd)


def sequential_transient(cell_spec, arc, lead, slew, load):
    """Each input's points, the judged edge's start and the transient's end, for one point of a sequential arc."""
    points, judged = lead_points(cell_spec, lead, load * 1e-12)
    level = judged_edge(arc)
    if points[arc.pin][-1][1] == level:
        raise CharacteriseError(f"{cell_spec.name}: {arc.pin} is already at {level} when its {arc.kind} edge is due")
    ramp = ramp_time(slew) * 1e-9
    points[arc.pin] += [(judged, 1 - level), (judged + ramp, level)]

    # The output has as long after the judged edge as a combinational arc's output has after its
    # first edge, and the delay line's lag when the edge passes through it. A later end would only
    # idle, and the measure at the end shows that the output has settled.
    lag = cell_spec.delay_line if arc.pin in cell_spec.delayed else 0.0
    return points, judged, judged + window(slew, load * 1e-12) - ramp + lag


def sequential_arc_deck(cell_spec, arc, corner, netlist, slews, loads):
    """Delay and slew of one output edge after each lead, at every point, for the slowest lead to be kept."""
    if arc.gives not in ("rise", "fall") or not arc.leads:
        raise CharacteriseError(f"{cell_spec.name} {arc.pin} to {arc.output}: a sequential arc gives one edge after its leads")
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    vdd = corner.vdd
    edge_in = "rise" if judged_edge(arc) else "fall"
    low, high = (SLEW_LOW, SLEW_HIGH) if arc.gives == "rise" else (SLEW_HIGH, SLEW_LOW)
    pin, out = f"v({arc.pin.lower()})", f"v({arc.output.lower()})"
    first, _, _ = sequential_transient(cell_spec, arc, arc.leads[0], slews[0], loads[0])
    lines = [header(corner, netlist, f"{cell_spec.name} {arc.pin} to {arc.output} ({arc.kind}) at {corner.name}"),
             f"Vdd vdd 0 {vdd}"]
    lines += [f"{source(name)} {name.lower()} 0 pwl({pwl_text(first[name], vdd)})" for name in cell_spec.inputs]
    lines.append(instance(cell_spec.name, order, nodes))
    lines += [f"Cload{output.lower()} {output.lower()} 0 {loads[0] * 1e-12:.6e}" for output in cell_spec.outputs]
    started = lead_nodeset(cell_spec, arc.leads, vdd)
    if started:
        lines.append(started)
    lines += [".control", "set num_threads=1"]
    for (i, slew), (j, load), (k, lead) in product(enumerate(slews), enumerate(loads), enumerate(arc.leads)):
        points, judged, stop = sequential_transient(cell_spec, arc, lead, slew, load)
        step = step_size(ramp_time(slew) * 1e-9, largest=cell_spec.largest_step)
        lines += [f"alter @{source(name)}[pwl] = [ {pwl_text(points[name], vdd)} ]" for name in cell_spec.inputs]
        lines += [f"alter cload{output.lower()} = {load * 1e-12:.6e}" for output in cell_spec.outputs]
        lines += [
            f"tran {step:.3e} {stop + 2e-12:.6e} 0 {step:.3e}",
            f"meas tran delay trig {pin} val={vdd / 2} td={judged:.6e} {edge_in}=1 "
            f"targ {out} val={vdd / 2} td={judged:.6e} {arc.gives}=1",
            f"meas tran slew trig {out} val={vdd * low} td={judged:.6e} {arc.gives}=1 "
            f"targ {out} val={vdd * high} td={judged:.6e} {arc.gives}=1",
            f"meas tran before find {out} at={judged:.6e}",
            f"meas tran after find {out} at={stop:.6e}",
            "print delay slew before after",
            f"echo POINT {i} {j} {k}",
            "destroy all",
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# Each search first runs a nominal transient, which is also the end of its bracket that is right
# by construction, then the other end, then the bisection steps. ngspice takes the branches; the
# parser replays them from the printed measures and fails on any step that it would have taken
# otherwise.

def check_sources(cell_spec, check, target, load, related=("$&related_from", "$&related_to"),
                  pin=("$&pin_from", "$&pin_to")):
    """Each input's points for a setup or hold, with the ends of the judged edges, by default as control
    variables."""
    points, _ = lead_points(cell_spec, check.lead, load * 1e-12)
    if not check.kind.endswith("_falling"):
        raise CharacteriseError(f"{cell_spec.name} {check.pin}: only checks against a falling {check.related} are made")
    if points[check.related][-1][1] != 1:
        raise CharacteriseError(f"{cell_spec.name}: {check.related} is not high when its falling edge is due")
    points[check.related] += [(related[0], 1), (related[1], 0)]
    points[check.pin] = [(0.0, 1 - target), (pin[0], 1 - target), (pin[1], target)]
    return points


def run_lines(name, output, vdd, judged_start, moved):
    """One transient with the pin's edge at position x against the related edge, and its three measures;
    moved gives the sources their points."""
    out = f"v({output.lower()})"
    return [
        "let edge = base + x",
        "let early = edge + late50",
        "let final = edge + late90",
        "let stop = final + 2e-12",
        "let related_from = base - related_half",
        "let related_to = base + related_half",
        "let pin_from = edge - pin_half",
        "let pin_to = edge + pin_half",
        *moved,
        "tran $&step $&stop 0 $&step",
        f"meas tran reached max {out} from={judged_start:.6e} to=$&early",
        f"meas tran settled find {out} at=$&final",
        f"meas tran peak max {out} from={judged_start:.6e} to=$&final",
        "print x reached settled peak",
        f"echo {name}",
    ]


def bisection_lines(step, works):
    """A control loop of BISECTION_STEPS runs that halves the bracket from good to bad; step is one run."""
    return ["let k = 0",
            f"while k < {BISECTION_STEPS}",
            "let x = (good + bad) / 2",
            *step,
            f"if {works}",
            "let good = x",
            "else",
            "let bad = x",
            "end",
            "destroy all",
            "let k = k + 1",
            "end"]


def check_deck(cell_spec, check, edge, corner, netlist, slews, load):
    """A setup or hold table of one edge of the pin, by bisection at each point of the 3 x 3 grid."""
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    vdd = corner.vdd
    target = 1 if edge == "rise" else 0
    lead, judged_start = lead_points(cell_spec, check.lead, load * 1e-12)
    points = check_sources(cell_spec, check, target, load)
    moved = alter_lines({name: points[name] for name in (check.related, check.pin)}, vdd)
    setup = check.kind.startswith("setup")
    works = f"reached >= {vdd * HALF_SHARE} & settled >= {vdd * HIGH_SHARE}" if setup else f"peak < {vdd * LOW_SHARE}"
    out, pin = f"v({check.output.lower()})", f"v({check.pin.lower()})"
    lines = [header(corner, netlist, f"{cell_spec.name} {check.kind} of {check.pin} {edge} at {corner.name}"),
             f"Vdd vdd 0 {vdd}"]
    lines += [f"{source(name)} {name.lower()} 0 pwl({pwl_text(lead[name], vdd)})" for name in cell_spec.inputs]
    lines.append(instance(cell_spec.name, order, nodes))
    lines += [f"Cload{output.lower()} {output.lower()} 0 {load * 1e-12:.6e}" for output in cell_spec.outputs]
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in ("late50", "late90", "base", "x", "good", "bad", "k", "step",
                                              "related_from", "related_to", "pin_from", "pin_to")]
    for (i, related_slew), (j, pin_slew) in product(enumerate(slews), enumerate(slews)):
        related_ramp = ramp_time(related_slew) * 1e-9
        pin_ramp = ramp_time(pin_slew) * 1e-9
        nominal_edge = judged_start + pin_ramp / 2
        step = step_size(related_ramp, pin_ramp, largest=cell_spec.largest_step)
        # The nominal run keeps the related edge far away
        found = check_sources(cell_spec, check, target, load, (FAR - related_ramp / 2, FAR + related_ramp / 2),
                              (nominal_edge - pin_ramp / 2, nominal_edge + pin_ramp / 2))
        lines += [
            f"let related_half = {related_ramp / 2:.6e}",
            f"let pin_half = {pin_ramp / 2:.6e}",
            *alter_lines({name: found[name] for name in (check.related, check.pin)}, vdd),
            f"tran {step:.3e} {nominal_edge + window(pin_slew, load * 1e-12) + cell_spec.delay_line:.6e} 0 {step:.3e}",
            f"meas tran delay_half trig {pin} val={vdd / 2} td={judged_start:.6e} {edge}=1 "
            f"targ {out} val={vdd / 2} td={judged_start:.6e} rise=1",
            f"meas tran delay_high trig {pin} val={vdd / 2} td={judged_start:.6e} {edge}=1 "
            f"targ {out} val={vdd * HIGH_SHARE} td={judged_start:.6e} rise=1",
            f"meas tran before find {out} at={judged_start:.6e}",
            "print delay_half delay_high before",
            f"echo NOMINAL {i} {j}",
            f"let late50 = {LATE} * delay_half",
            f"let late90 = {LATE} * delay_high",
            "destroy all",
            f"let step = {step:.3e}",
            # The early end keeps the related edge past the judged time; the late end has the
            # pin's edge begin once the related one has ended
            f"let early_end = -(late90 + {related_ramp / 2 + MARGIN:.6e})",
            f"let late_end = {(related_ramp + pin_ramp) / 2 + MARGIN:.6e}",
            f"let base = {judged_start + pin_ramp / 2:.6e} - early_end",
            f"let good = {'early_end' if setup else 'late_end'}",
            f"let bad = {'late_end' if setup else 'early_end'}",
            "let x = late_end",
            *run_lines(f"END {i} {j}", check.output, vdd, judged_start, moved),
            "destroy all",
            *bisection_lines(run_lines(f"STEP {i} {j} $&k", check.output, vdd, judged_start, moved), works),
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_run(name, output, vdd, start, judge, moved):
    """One transient of the pulse-width deck; judge is "setup" or "width", and moved gives the sources the
    clock's width and the data edge, earlier by shift."""
    out = f"v({output.lower()})"
    if judge == "setup":
        return [
            "let edge = at_shut + x",
            f"let width = {FAR:.6e}",
            "let pin = edge",
            *moved,
            f"let begin = {start:.6e} - shift",
            "let early = edge + late50 - shift",
            "let final = edge + late90 - shift",
            "let stop = final + 2e-12",
            "tran $&step $&stop 0 $&step",
            f"meas tran reached max {out} from=$&begin to=$&early",
            f"meas tran settled find {out} at=$&final",
            "print x reached settled",
            f"echo {name}",
        ]
    # A look back past the start sees the output low before the data edge, as a longer one would
    return [
        "let width = x",
        "let pin = border",
        *moved,
        "let fall = clock + x - shift",
        "let since = fall - flag",
        "if since < 0",
        "let since = 0",
        "end",
        "let stop = fall + 2e-12",
        "tran $&step $&stop 0 $&step",
        f"meas tran lowest min {out} from=$&since to=$&fall",
        "print x lowest",
        f"echo {name}",
    ]


def generator_instances(cell_spec, netlist, generator_name, generator_netlist, clock, data, window, purpose):
    """The cell's instance and that of the generator whose window it watches. The generator must make
    window from clock, and the cell may have no input besides clock, data and window."""
    generator = spec(generator_name)
    strangers = set(cell_spec.inputs) - {clock, data, window}
    if strangers or generator.inputs != (clock,) or list(generator.outputs) != [window]:
        raise CharacteriseError(f"{cell_spec.name}: {purpose} needs {generator_name} to drive {window} from "
                                f"{clock} and no other input")
    order = ports(netlist, cell_spec.name)
    generator_order = ports(generator_netlist, generator.name)
    return [instance(cell_spec.name, order, supply_nodes(order, cell_spec.inputs, cell_spec.outputs)),
            instance(generator.name, generator_order,
                     supply_nodes(generator_order, generator.inputs, generator.outputs)).replace("Xdut", "Xgenerator", 1)]


def pulse_deck(cell_spec, pulse, corner, netlist, generator_netlist, slews, data_slew, load, flag):
    """The shortest high phase of the clock at each of its slews, by two bisections for each data edge:
    first the data's setup against the generator's window, then the clock's width with data at that setup."""
    instances = generator_instances(cell_spec, netlist, pulse.generator, generator_netlist, pulse.pin, pulse.data,
                                    pulse.window, "the pulse width")
    vdd = corner.vdd
    out, window_pin, data = (f"v({name.lower()})" for name in (pulse.output, pulse.window, pulse.data))
    data_ramp = ramp_time(data_slew) * 1e-9
    lines = [header(corner, netlist, f"{cell_spec.name} {pulse.pin} high pulse width at {corner.name}"),
             f'.include "{Path(generator_netlist).resolve()}"',
             f"Vdd vdd 0 {vdd}",
             f"{source(pulse.pin)} {pulse.pin.lower()} 0 pwl(0 0)",
             f"{source(pulse.data)} {pulse.data.lower()} 0 pwl(0 0)",
             *instances]
    lines += [f"Cload{output.lower()} {output.lower()} 0 {load * 1e-12:.6e}" for output in cell_spec.outputs]
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in ("at_open", "at_shut", "at_closed", "late50", "late90", "x", "good",
                                              "bad", "k", "step", "clock", "border", "width", "pin", "fall_from",
                                              "fall_to", "pin_from", "pin_to", "shift", "clock_from", "clock_to",
                                              "begin", "look")]
    lines.append(f"let flag = {flag:.6e}")
    works = {"setup": f"reached >= {vdd * HALF_SHARE} & settled >= {vdd * HIGH_SHARE}",
             "width": f"lowest >= {vdd * HIGH_SHARE}"}
    start = pulse_start(pulse)

    def sources(clock_ramp, target, shifted=True):
        """The clock's pulse of the control variable width and the data's edge at pin, all earlier by shift.

        Nothing moves before the first of the two edges, so a shifted run begins that edge at
        LEAD_START rather than idling through the span that data edges before the clock need.
        """
        lines = [f"let shift = clock - {clock_ramp / 2 + LEAD_START:.6e}",
                 f"if pin - {data_ramp / 2 + LEAD_START:.6e} < shift",
                 f"let shift = pin - {data_ramp / 2 + LEAD_START:.6e}",
                 "end",
                 "if shift < 0",
                 "let shift = 0",
                 "end"] if shifted else ["let shift = 0"]
        return [*lines,
                f"let clock_from = clock - {clock_ramp / 2:.6e} - shift",
                f"let clock_to = clock + {clock_ramp / 2:.6e} - shift",
                f"let fall_from = clock + width - {clock_ramp / 2:.6e} - shift",
                f"let fall_to = clock + width + {clock_ramp / 2:.6e} - shift",
                f"let pin_from = pin - {data_ramp / 2:.6e} - shift",
                f"let pin_to = pin + {data_ramp / 2:.6e} - shift",
                *alter_lines({pulse.pin: [(0.0, 0), ("$&clock_from", 0), ("$&clock_to", 1), ("$&fall_from", 1),
                                          ("$&fall_to", 0)],
                              pulse.data: [(0.0, 1 - target), ("$&pin_from", 1 - target), ("$&pin_to", target)]}, vdd)]

    for i, slew in enumerate(slews):
        clock_ramp = ramp_time(slew) * 1e-9
        step = step_size(clock_ramp, data_ramp, largest=cell_spec.largest_step)
        lines += [
            f"let step = {step:.3e}",
            f"let clock = {start + clock_ramp / 2:.6e}",
            f"let width = {FAR:.6e}",
            f"let pin = {FAR:.6e}",
            *sources(clock_ramp, 0, shifted=False),
            f"tran {step:.3e} {start + clock_ramp + WINDOW_SPAN:.6e} 0 {step:.3e}",
            f"meas tran opened when {window_pin}={vdd * HIGH_SHARE} rise=1",
            f"meas tran shut when {window_pin}={vdd / 2} fall=1",
            f"meas tran closed when {window_pin}={vdd * LOW_SHARE} fall=1",
            f"meas tran quiet max {out} from=0 to={start + clock_ramp + WINDOW_SPAN:.6e}",
            "print opened shut closed quiet",
            f"echo WINDOW {i}",
            "let at_open = opened",
            "let at_shut = shut",
            "let at_closed = closed",
            "destroy all",
        ]
        for e, edge in enumerate(("rise", "fall")):
            target = 1 if edge == "rise" else 0
            moved = sources(clock_ramp, target)
            lines += [
                f"let width = {FAR:.6e}",
                "let lead = 0",
                "let found = 0",
                # A cell whose data reach the detector through a delay warns only for a data edge
                # that much earlier, so earlier edges are tried, half a window apart, until one
                # warns fully before the window shuts
                f"while found < 1 & lead <= {NOMINAL_TRIES}",
                f"let edge = at_open + {data_ramp / 2 + MARGIN:.6e} - lead * (at_shut - at_open) / 2",
                f"if edge < {LEAD_START + data_ramp:.6e}",
                "break",
                "end",
                "let pin = edge",
                *moved,
                f"let stop = edge + {window(data_slew, load * 1e-12) + cell_spec.delay_line:.6e} "
                "+ lead * (at_shut - at_open) / 2 - shift",
                "let look = at_shut - shift",
                "tran $&step $&stop 0 $&step",
                f"meas tran early find {out} at=$&look",
                f"if early >= {vdd * HIGH_SHARE}",
                "let found = 1",
                "else",
                "print early",
                f"echo TRY {i} {e} $&lead",
                "destroy all",
                "let lead = lead + 1",
                "end",
                "end",
                f"let before = edge - {data_ramp / 2:.6e} - shift",
                f"meas tran delay_half trig {data} val={vdd / 2} td=$&before {edge}=1 "
                f"targ {out} val={vdd / 2} td=$&before rise=1",
                f"meas tran delay_high trig {data} val={vdd / 2} td=$&before {edge}=1 "
                f"targ {out} val={vdd * HIGH_SHARE} td=$&before rise=1",
                f"meas tran level find {out} at=$&before",
                "print delay_half delay_high level lead",
                f"echo NOMINAL {i} {e}",
                f"let late50 = {LATE} * delay_half",
                f"let late90 = {LATE} * delay_high",
                "destroy all",
                "let good = edge - at_shut",
                f"let bad = at_closed - at_shut + {data_ramp / 2 + MARGIN:.6e}",
                "let x = bad",
                *pulse_run(f"END {i} {e} setup", pulse.output, vdd, start, "setup", moved),
                "destroy all",
                *bisection_lines(pulse_run(f"STEP {i} {e} setup $&k", pulse.output, vdd, start, "setup", moved),
                                 works["setup"]),
                "let border = at_shut + good",
                f"let good = border + late90 + flag + {clock_ramp + MARGIN:.6e} - clock",
                "let bad = border - clock",
                "let x = good",
                *pulse_run(f"END {i} {e} width", pulse.output, vdd, start, "width", moved),
                "destroy all",
                *bisection_lines(pulse_run(f"STEP {i} {e} width $&k", pulse.output, vdd, start, "width", moved),
                                 works["width"]),
            ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# BORDERS OF THE WINDOW
# The data edge reaches the detector through an edge pulse, and a register's data through t_buf
# as well, so an edge that comes before the window opens can still set the output once it does,
# and one shortly before the window shuts cannot. Both borders move with the data's slew, so the
# data pin is driven by the kit cell that the catalog names for it. The early bracket reaches past
# the longest lead at ss, 0.85 ns for a rising D.
OPENING_SPAN = 2e-9
DRIVER_ALLOWANCE = 5e-10


def border_run(name, moved, output, start):
    """One transient of the border deck with the data pin's midpoint x before start, the window's
    edge; the driver's input is placed the driver's delay earlier, and moved gives it its points."""
    out = f"v({output.lower()})"
    return [
        f"let pin = {start} - x - drive",
        "let pin_from = pin - source_ramp / 2",
        "let pin_to = pin + source_ramp / 2",
        f"if pin_from < {LEAD_START:.6e}",
        "echo error: the data edge would come before the run begins",
        "quit 1",
        "end",
        *moved,
        "tran $&step $&stop 0 $&step",
        f"meas tran level find {out} at=$&look",
        f"meas tran before find {out} at=$&quiet_at",
        "print x level before",
        f"echo {name}",
    ]


def opening_deck(cell_spec, opening, corner, netlist, generator_netlist, clock_slew, data_slew, load):
    """The earliest edge of the data pin, each way, before the generator's window opens that still sets
    the output, and the latest before it shuts, by bisection with the clock held high. The output is
    judged once the window has shut."""
    instances = generator_instances(cell_spec, netlist, opening.generator, generator_netlist, opening.clock,
                                    opening.data, opening.window, "the window's borders")
    vdd = corner.vdd
    data = opening.data.lower()
    out, window_pin, pin = (f"v({name.lower()})" for name in (opening.output, opening.window, opening.data))
    clock_ramp, source_ramp = (ramp_time(slew) * 1e-9 for slew in (clock_slew, data_slew))
    step = step_size(clock_ramp, source_ramp, largest=cell_spec.largest_step)
    clock = LEAD_START + OPENING_SPAN + DRIVER_ALLOWANCE + source_ramp + clock_ramp / 2
    settle = window(data_slew, load * 1e-12)
    lines = [header(corner, netlist, f"{cell_spec.name} window borders of {opening.data} at {corner.name}"),
             f'.include "{Path(generator_netlist).resolve()}"',
             f'.include "{kit.standard_cells()}"',
             f"Vdd vdd 0 {vdd}",
             f"{source(opening.clock)} {opening.clock.lower()} 0 pwl(0 0 {clock - clock_ramp / 2:.6e} 0 "
             f"{clock + clock_ramp / 2:.6e} {vdd})",
             f"{source(opening.data)} {data}_source 0 pwl(0 0)",
             f"Xdriver {data}_source 0 0 vdd vdd {data} {opening.driver}",
             *instances]
    lines += [f"Cload{output.lower()} {output.lower()} 0 {load * 1e-12:.6e}" for output in cell_spec.outputs]
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in ("at_open", "at_shut", "look", "stop", "x", "good", "bad", "k",
                                              "pin", "pin_from", "pin_to", "drive", "driven")]
    lines += [f"let step = {step:.3e}", f"let quiet_at = {clock - clock_ramp / 2:.6e}",
              f"let source_ramp = {source_ramp:.6e}"]
    works = f"level >= {vdd * HIGH_SHARE} & before < {vdd * LOW_SHARE}"

    # WINDOW
    lines += [
        f"tran {step:.3e} {clock + clock_ramp / 2 + WINDOW_SPAN:.6e} 0 {step:.3e}",
        f"meas tran opened when {window_pin}={vdd / 2} rise=1",
        f"meas tran shut when {window_pin}={vdd / 2} fall=1",
        f"meas tran quiet max {out} from=0 to={clock + clock_ramp / 2 + WINDOW_SPAN:.6e}",
        "print opened shut quiet",
        "echo WINDOW 0",
        "let at_open = opened",
        "let at_shut = shut",
        f"let look = at_shut + {settle:.6e}",
        "let stop = look + 2e-12",
        "destroy all",
    ]
    for e, edge in enumerate(("rise", "fall")):
        target = 1 if edge == "rise" else 0
        moved = alter_lines({opening.data: [(0.0, 1 - target), ("$&pin_from", 1 - target), ("$&pin_to", target)]}, vdd)
        lines += [
            # The driver's delay, from its input's midpoint to the pin's, places every later edge
            f"let pin_from = {LEAD_START:.6e}",
            f"let pin_to = {LEAD_START + source_ramp:.6e}",
            *moved,
            f"tran $&step {LEAD_START + source_ramp + 1e-9:.6e} 0 $&step",
            f"meas tran driven when {pin}={vdd / 2} cross=1",
            "print driven",
            f"echo PIN {e}",
            f"let drive = driven - {LEAD_START + source_ramp / 2:.6e}",
            "destroy all",

            "let x = 0",
            *border_run(f"NOMINAL {e} early", moved, opening.output, "at_open"),
            "destroy all",
            "let good = 0",
            f"let bad = {OPENING_SPAN:.6e}",
            "let x = bad",
            *border_run(f"END {e} early", moved, opening.output, "at_open"),
            "destroy all",
            *bisection_lines(border_run(f"STEP {e} early $&k", moved, opening.output, "at_open"), works),

            "let good = at_shut - at_open",
            "let bad = 0",
            "let x = bad",
            *border_run(f"END {e} late", moved, opening.output, "at_shut"),
            "destroy all",
            *bisection_lines(border_run(f"STEP {e} late $&k", moved, opening.output, "at_shut"), works),
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# REGISTER DECKS
# A register's output follows the clock edge, not the data edge, so its setup, hold and clock
# phases are timed from the clock. Each deck judges the node JUDGED, which is the output where
# the judged edge raises it and the output's complement where it lowers it, so that every judge
# looks for a rise.

# The brackets reach past the widest setup and phase on the schematic at ss, 0.68 ns with the
# data's slowest slew and 0.29 ns beyond the clock's ramp. A bisection that never meets fails.
CAPTURE_SPAN = 6e-10
PHASE_SPAN = 8e-10


def judged_lines(output, vdd):
    """Sources that show the output rising (judged_rise) and its complement rising (judged_fall)."""
    out = f"v({output.lower()})"
    return [f"Bjudged_rise judged_rise 0 v={out}", f"Bjudged_fall judged_fall 0 v={vdd}-{out}"]


def judged(rises):
    return f"v(judged_{'rise' if rises else 'fall'})"


def capture_lead(capture, target):
    """The lead before a setup or hold: for a setup the output holds the old value, 1 - target, and the pin
    moves to target around the clock edge; for a hold the output holds target, the pin stands at 1 - target
    through the clock edge and moves back to target after it.

    Only the lead's rising clock moves the output. The master takes the pin's level in the span
    before the judged edge, which is far longer than the register's setup.
    """
    start = {capture.clock: 0, **capture.quiet}
    settles = ((capture.clock, 1),)
    if capture.kind == "setup_rising":
        return Lead({**start, capture.pin: 1 - target}, ((capture.clock, 1), (capture.clock, 0)), settles,
                    REGISTER_SETTLE)
    if capture.kind == "hold_rising":
        return Lead({**start, capture.pin: target}, ((capture.clock, 1), (capture.pin, 1 - target), (capture.clock, 0)),
                    settles, REGISTER_SETTLE)
    raise CharacteriseError(f"{capture.pin} against {capture.clock}: {capture.kind} is no register check")


def capture_ends(related_ramp, pin_ramp):
    """The pin's edge long before the clock edge and long after it, as offsets from the clock edge."""
    span = CAPTURE_SPAN + (related_ramp + pin_ramp) / 2 + MARGIN
    return -span, span


def capture_deck(cell_spec, capture, edge, corner, netlist, slews, load):
    """A setup or hold table of one edge of the pin against the rising clock, by bisection at each point of
    the 3 x 3 grid. The clock edge stays at base and the pin's edge moves to base + x."""
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    vdd = corner.vdd
    target = 1 if edge == "rise" else 0
    setup = capture.kind == "setup_rising"
    lead = capture_lead(capture, target)
    points, judged_start = lead_points(cell_spec, lead, load * 1e-12)
    if points[capture.clock][-1][1] != 0:
        raise CharacteriseError(f"{cell_spec.name}: {capture.clock} is not low when its rising edge is due")
    # A setup stores the pin's new value, a hold its old one
    node = judged(target == 1 if setup else target == 0)
    clock = f"v({capture.clock.lower()})"
    lines = [header(corner, netlist, f"{cell_spec.name} {capture.kind} of {capture.pin} {edge} at {corner.name}"),
             f"Vdd vdd 0 {vdd}"]
    lines += [f"{source(name)} {name.lower()} 0 pwl({pwl_text(points[name], vdd)})" for name in cell_spec.inputs]
    lines.append(instance(cell_spec.name, order, nodes))
    lines += [f"Cload{output.lower()} {output.lower()} 0 {load * 1e-12:.6e}" for output in cell_spec.outputs]
    lines += judged_lines(capture.output, vdd)
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in ("late50", "late90", "base", "x", "good", "bad", "k", "step",
                                              "pin_from", "pin_to")]
    moved = {capture.pin: points[capture.pin] + [("$&pin_from", 1 - target), ("$&pin_to", target)]}
    for (i, related_slew), (j, pin_slew) in product(enumerate(slews), enumerate(slews)):
        related_ramp, pin_ramp = ramp_time(related_slew) * 1e-9, ramp_time(pin_slew) * 1e-9
        early_end, late_end = capture_ends(related_ramp, pin_ramp)
        good, bad = (early_end, late_end) if setup else (late_end, early_end)
        base = judged_start + pin_ramp / 2 - early_end
        step = step_size(related_ramp, pin_ramp, largest=cell_spec.largest_step)
        clocked = {capture.clock: points[capture.clock] + [(base - related_ramp / 2, 0), (base + related_ramp / 2, 1)]}
        run = [
            "let edge = base + x",
            f"let pin_from = edge - {pin_ramp / 2:.6e}",
            f"let pin_to = edge + {pin_ramp / 2:.6e}",
            "let early = base + late50",
            "let final = base + late90",
            "let stop = final + 2e-12",
            *alter_lines(moved, vdd),
            "tran $&step $&stop 0 $&step",
            f"meas tran reached max {node} from={judged_start:.6e} to=$&early",
            f"meas tran settled find {node} at=$&final",
            "print x reached settled",
        ]
        lines += [
            f"let base = {base:.6e}",
            f"let x = {good:.6e}",
            *alter_lines(clocked, vdd),
            *run[:3], *run[6:7],
            f"tran {step:.3e} {base + window(related_slew, load * 1e-12):.6e} 0 {step:.3e}",
            f"meas tran delay_half trig {clock} val={vdd / 2} td={judged_start:.6e} rise=1 "
            f"targ {node} val={vdd / 2} td={judged_start:.6e} rise=1",
            f"meas tran delay_high trig {clock} val={vdd / 2} td={judged_start:.6e} rise=1 "
            f"targ {node} val={vdd * HIGH_SHARE} td={judged_start:.6e} rise=1",
            f"meas tran before find {node} at={judged_start:.6e}",
            "print delay_half delay_high before",
            f"echo NOMINAL {i} {j}",
            f"let late50 = {LATE} * delay_half",
            f"let late90 = {LATE} * delay_high",
            "destroy all",
            f"let step = {step:.3e}",
            f"let good = {good:.6e}",
            f"let bad = {bad:.6e}",
            "let x = bad",
            *run, f"echo END {i} {j}",
            "destroy all",
            *bisection_lines([*run, f"echo STEP {i} {j} $&k"],
                             f"reached >= {vdd * HALF_SHARE} & settled >= {vdd * HIGH_SHARE}"),
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def phase_timing(phase):
    """The lead's times and levels for one phase: the clock's two lead edges at first and second (the
    second may be no edge), the pin's edge, and the start of the judged phase."""
    first = LEAD_START + LEAD_RAMP / 2
    if phase.level == 1:
        # The register holds the old value and its master takes the new one while the clock is low
        second = first + REGISTER_SETTLE
        data = second + LEAD_GAP
        return {"levels": (0, 1, 0, 1, 0), "first": first, "second": second, "data": data,
                "judged": data + REGISTER_SETTLE}
    if phase.level == 0:
        # The pin moves while the clock is high, so that only the low phase can let it in
        data = first + REGISTER_SETTLE
        return {"levels": (0, 1, 1, 0, 1), "first": first, "second": data, "data": data,
                "judged": data + LEAD_GAP}
    raise CharacteriseError(f"{phase.clock}: phase level {phase.level} is neither 0 nor 1")


def phase_deck(cell_spec, phases, corner, netlist, slews, load):
    """The shortest high and low phases of the clock at each of its slews, by bisection of the phase for each
    value that the register takes."""
    clocks = {(phase.clock, phase.pin, phase.output) for phase in phases}
    if len(clocks) != 1 or sorted(phase.level for phase in phases) != [0, 1]:
        raise CharacteriseError(f"{cell_spec.name}: the phases are one high and one low phase of one clock and pin")
    clock, pin, output = clocks.pop()
    quiet = phases[0].quiet
    if set(cell_spec.inputs) != {clock, pin, *quiet}:
        raise CharacteriseError(f"{cell_spec.name}: the phases set {sorted({clock, pin, *quiet})}, not every input")
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    vdd = corner.vdd

    def clock_points(timing, start, clock_ramp, end_from, end_to):
        levels, lead = timing["levels"], LEAD_RAMP / 2
        return [(0.0, levels[0]), (timing["first"] - lead, levels[0]), (timing["first"] + lead, levels[1]),
                (timing["second"] - lead, levels[1]), (timing["second"] + lead, levels[2]),
                (start - clock_ramp / 2, levels[2]), (start + clock_ramp / 2, levels[3]),
                (end_from, levels[3]), (end_to, levels[4])]

    def pin_points(timing, target):
        return [(0.0, 1 - target), (timing["data"] - LEAD_RAMP / 2, 1 - target), (timing["data"] + LEAD_RAMP / 2, target)]

    lines = [header(corner, netlist, f"{cell_spec.name} {clock} phases at {corner.name}"),
             f"Vdd vdd 0 {vdd}"]
    first = phase_timing(phases[0])
    lines.append(f"{source(clock)} {clock.lower()} 0 pwl({pwl_text(clock_points(first, 1e-9, 1e-11, 2e-9, 3e-9), vdd)})")
    lines.append(f"{source(pin)} {pin.lower()} 0 pwl({pwl_text(pin_points(first, 1), vdd)})")
    lines += [f"{source(name)} {name.lower()} 0 {vdd * level}" for name, level in quiet.items()]
    lines.append(instance(cell_spec.name, order, nodes))
    lines += [f"Cload{name.lower()} {name.lower()} 0 {load * 1e-12:.6e}" for name in cell_spec.outputs]
    lines += judged_lines(output, vdd)
    lines += [".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in ("late50", "late90", "x", "good", "bad", "k", "step", "start",
                                              "end_from", "end_to")]
    for (i, slew), phase, target in product(enumerate(slews), sorted(phases, key=lambda phase: -phase.level), (1, 0)):
        clock_ramp = ramp_time(slew) * 1e-9
        timing = phase_timing(phase)
        start = timing["judged"] + clock_ramp / 2
        node = judged(target == 1)
        step = step_size(clock_ramp, largest=cell_spec.largest_step)
        good, bad = clock_ramp + PHASE_SPAN, clock_ramp
        name = f"{i} {'high' if phase.level else 'low'} {'rise' if target else 'fall'}"
        # The capturing edge is the phase's first edge when high and its second when low
        capture = "start" if phase.level else "start + x"
        until = "start + x + late90" if phase.level else "capture + 2 * late90"
        measure = [
            f"let capture = {capture}",
            "let early = capture + late50",
            "let look = capture + late90",
            f"let until = {until}",
        ]
        ended = alter_lines({clock: clock_points(timing, start, clock_ramp, "$&end_from", "$&end_to")}, vdd)
        run = [
            *measure,
            "let stop = until + 2e-12",
            f"let end_from = start + x - {clock_ramp / 2:.6e}",
            f"let end_to = start + x + {clock_ramp / 2:.6e}",
            *ended,
            "tran $&step $&stop 0 $&step",
            f"meas tran reached max {node} from={timing['judged']:.6e} to=$&early",
            f"meas tran lowest min {node} from=$&look to=$&until",
            "print x reached lowest",
        ]
        lines += [
            *alter_lines({clock: clock_points(timing, start, clock_ramp, start + good - clock_ramp / 2,
                                              start + good + clock_ramp / 2),
                          pin: pin_points(timing, target)}, vdd),
            f"let start = {start:.6e}",
            f"let x = {good:.6e}",
            f"let capture = {capture}",
            f"let trigger = capture - {clock_ramp:.6e}",
            f"tran {step:.3e} {start + good + window(slew, load * 1e-12):.6e} 0 {step:.3e}",
            f"meas tran delay_half trig v({clock.lower()}) val={vdd / 2} td=$&trigger rise=1 "
            f"targ {node} val={vdd / 2} td={timing['judged']:.6e} rise=1",
            f"meas tran delay_high trig v({clock.lower()}) val={vdd / 2} td=$&trigger rise=1 "
            f"targ {node} val={vdd * HIGH_SHARE} td={timing['judged']:.6e} rise=1",
            f"meas tran before find {node} at={timing['judged']:.6e}",
            f"let late50 = {LATE} * delay_half",
            f"let late90 = {LATE} * delay_high",
            *measure,
            f"meas tran lowest min {node} from=$&look to=$&until",
            "print delay_half delay_high before lowest",
            f"echo NOMINAL {name}",
            "destroy all",
            f"let step = {step:.3e}",
            f"let good = {good:.6e}",
            f"let bad = {bad:.6e}",
            *bisection_lines([*run, f"echo STEP {name} $&k"], f"reached >= {vdd * HALF_SHARE} & lowest >= {vdd * HIGH_SHARE}"),
        ]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNNING

def run_measured(job):
    """The log of one ngspice process and the CPU seconds that it used."""
    job.folder.mkdir(parents=True, exist_ok=True)
    deck = job.folder / "deck.sp"
    deck.write_text(job.deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")
    environment = dict(os.environ)
    environment.pop("SPICE_SCRIPTS", None)
    output, errors = job.folder / "ngspice.out", job.folder / "ngspice.err"

    # The process is reaped by wait4 rather than by subprocess, so that its own CPU time is known
    # while other processes of the pool run beside it
    with output.open("w") as out, errors.open("w") as err:
        process = subprocess.Popen([ngspice, "-b", "deck.sp"], cwd=job.folder, stdout=out, stderr=err,
                                   env=environment)
        deadline = time.monotonic() + RUN_LIMIT_SECONDS
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: ngspice did not finish")
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace") + errors.read_text(errors="replace")
    if process.returncode != 0:
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: ngspice exited {process.returncode}, "
                                f"see {output}")
    return log, usage.ru_utime + usage.ru_stime


def run(job):
    return run_measured(job)[0]


def transients(log):
    """The transients that a run reports, one for each marker line."""
    return len(re.findall(rf"^(?:{'|'.join(MARKERS)})\s", log, flags=re.MULTILINE))


def run_all(jobs, workers=None, report=print):
    """Logs of every job in order, one line reported as each process ends; fails after all have ended."""
    workers = workers or os.cpu_count() or 1
    logs, failures = [None] * len(jobs), []

    def timed(job):
        started = time.monotonic()
        try:
            log, cpu = run_measured(job)
            return log, None, time.monotonic() - started, cpu
        except CharacteriseError as error:
            return None, error, time.monotonic() - started, 0.0

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            job = jobs[index]
            log, error, seconds, cpu = future.result()
            state = f"failed: {error}" if error else f"done, {transients(log)} transients, {cpu:.1f} s CPU"
            report(f"characterise: {done}/{len(jobs)} {job.cell} {job.corner} {job.name} {seconds:.1f} s {state}",
                   flush=True)
            if error:
                failures.append(error)
            logs[index] = log
    if failures:
        raise CharacteriseError(f"{len(failures)} of {len(jobs)} ngspice processes failed, the first: {failures[0]}")
    return logs


def check_finished(log, job):
    if "DONE" not in log.split():
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: the run stopped before its end")


def blocks(log, marker, job):
    """Split a log into the blocks that follow each marker line, checking that it finished."""
    check_finished(log, job)
    parts = re.split(rf"^{marker}\s+(.*)$", log, flags=re.MULTILINE)
    if len(parts) < 3:
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: no {marker} in the output")
    return [(parts[k].split(), parts[k + 1]) for k in range(1, len(parts), 2)]


def values(text, names, where):
    found = {}
    for name in names:
        # A vector printed beside those of another plot carries its plot's name, as in tran1.delay
        match = re.search(rf"^\s*(?:[a-z]+\d*\.)?{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not match:
            raise CharacteriseError(f"{where}: {name} was not measured")
        number = float(match.group(1))
        if not math.isfinite(number):
            raise CharacteriseError(f"{where}: {name} is {number}")
        found[name] = number
    return found


MEASURES = ("delay_first", "delay_second", "slew_rise", "slew_fall",
            "current_static", "charge_first", "charge_second")


def parse_arc(log, job, arc, corner, slews, loads):
    shape = (len(slews), len(loads))
    tables = {name: [[None] * shape[1] for _ in range(shape[0])] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    vdd = corner.vdd
    for key, text in blocks(log, "POINT", job):
        i, j = (int(k) for k in key)
        where = f"{job.cell} {job.name} at {job.corner}, point {i} {j}"
        found = values(text, MEASURES, where)
        half = window(slews[i], loads[j] * 1e-12)
        load_energy = loads[j] * 1e-12 * vdd ** 2
        leak = found["current_static"] * half
        first = -(found["charge_first"] - leak) * vdd
        second = -(found["charge_second"] - leak) * vdd
        if arc.kind == "rising_edge":
            # Both output edges follow the rising input, so its half of the cycle carries the
            # load's CV2 and is booked on the rising output, the other half on the falling one
            rise, fall = found["delay_first"], found["delay_second"]
            rise_energy, fall_energy = first - load_energy, second
        elif arc.sense == "positive_unate":
            rise, fall = found["delay_first"], found["delay_second"]
            rise_energy, fall_energy = first - load_energy, second
        else:
            fall, rise = found["delay_first"], found["delay_second"]
            fall_energy, rise_energy = first, second - load_energy
        for name, number in (("rise_transition", found["slew_rise"]), ("fall_transition", found["slew_fall"])):
            if number <= 0:
                raise CharacteriseError(f"{where}: {name} is {number}")
        # A slow input can cross its midpoint after the output does, so a delay may be negative
        for name, number in (("cell_rise", rise), ("cell_fall", fall),
                             ("rise_transition", found["slew_rise"]), ("fall_transition", found["slew_fall"])):
            tables[name][i][j] = number * 1e9
        tables["rise_power"][i][j] = rise_energy * 1e12
        tables["fall_power"][i][j] = fall_energy * 1e12
    for name, rows in tables.items():
        for i, row in enumerate(rows):
            for j, number in enumerate(row):
                if number is None:
                    raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: no result at point {i} {j}")
    made = {name: liberty.Table(list(slews), list(loads), rows) for name, rows in tables.items()}
    timing = liberty.TimingArc(arc.pin, arc.sense, arc.when, made["cell_rise"], made["rise_transition"],
                               made["cell_fall"], made["fall_transition"], arc.kind)
    power = liberty.PowerArc(arc.pin, arc.when, made["rise_power"], made["fall_power"])
    return timing, power


def parse_capacitance(log, job, cell_spec, corner):
    found = {}
    for key, text in blocks(log, "PIN", job):
        pin = key[0]
        measured = values(text, ("charge_rise", "charge_fall"), f"{job.cell} pin {pin} at {job.corner}")
        found[pin] = (abs(measured["charge_rise"]) / corner.vdd * 1e12, abs(measured["charge_fall"]) / corner.vdd * 1e12)
    for pin in cell_spec.inputs:
        if pin not in found:
            raise CharacteriseError(f"{job.cell} at {job.corner}: pin {pin} has no capacitance")
    return found


def parse_leakage(log, job, cell_spec, corner):
    found = {}
    every = states(cell_spec.inputs)
    # A cell with a statetable is measured in the state that it keeps statically, with every
    # state output low and a register's output at either rail, and each condition names it
    stored = cell_spec.statetable or cell_spec.register
    kept = {output: f"kept_{output.lower()}" for output in cell_spec.outputs} if stored else {}
    suffixes = {}
    for key, text in blocks(log, "STATE", job):
        number = int(key[0])
        where = f"{job.cell} state {when(every[number])} at {job.corner}"
        current = values(text, ("current_supply", *kept.values()), where)
        suffixes[number] = ""
        for output, name in kept.items():
            level = current[name]
            if cell_spec.outputs[output] is None and level > LOW_SHARE * corner.vdd:
                raise CharacteriseError(f"{where}: {output} settles at {level:.3g} V, not in its kept low state")
            if LOW_SHARE * corner.vdd < level < HIGH_SHARE * corner.vdd:
                raise CharacteriseError(f"{where}: {output} settles halfway, at {level:.3g} V")
            suffixes[number] += f"&{output}" if level >= HIGH_SHARE * corner.vdd else f"&!{output}"
        found[number] = abs(current["current_supply"]) * corner.vdd * 1e9
    if set(found) != set(range(len(every))):
        raise CharacteriseError(f"{job.cell} at {job.corner}: leakage of some states is missing")
    return [liberty.Leakage(when(every[number]) + suffixes[number], found[number]) for number in range(len(every))]


def sections(log, job):
    """(marker, key words, text) for every marked block of a finished log, the text being what came
    before the marker line since the last one."""
    check_finished(log, job)
    parts = re.split(rf"^({'|'.join(MARKERS)})[ \t]+(.*)$", log, flags=re.MULTILINE)
    return [(parts[k], tuple(parts[k + 1].split()), parts[k - 1]) for k in range(1, len(parts), 3)]


def setup_works(found, vdd):
    return found["reached"] >= HALF_SHARE * vdd and found["settled"] >= HIGH_SHARE * vdd


def hold_works(found, vdd):
    return found["peak"] < LOW_SHARE * vdd


def width_works(found, vdd):
    return found["lowest"] >= HIGH_SHARE * vdd


def replay(good, bad, steps, works, where):
    """The end of the bracket that works after the steps, each taken where the bisection puts it.

    steps holds the measures that each step printed, with its position x.
    """
    if len(steps) != BISECTION_STEPS:
        raise CharacteriseError(f"{where}: {len(steps)} bisection steps, not {BISECTION_STEPS}")
    tolerance = 1e-5 * abs(bad - good)
    for number, found in enumerate(steps):
        middle = (good + bad) / 2
        if abs(found["x"] - middle) > tolerance:
            raise CharacteriseError(f"{where}: step {number} ran at {found['x']:.6g} s, not at {middle:.6g} s")
        if works(found):
            good = middle
        else:
            bad = middle
    return good


def gather(log, job, where, wanted):
    """The measures of each marked block by marker and key; wanted gives their names, or None for a
    block that does not belong."""
    found = {}
    for marker, key, text in sections(log, job):
        names = wanted(marker, key)
        if names is None:
            raise CharacteriseError(f"{where}: unexpected block {marker} {' '.join(key)}")
        if (marker, key) in found:
            raise CharacteriseError(f"{where}: {marker} {' '.join(key)} appears twice")
        found[marker, key] = values(text, names, f"{where}, {marker} {' '.join(key)}")
    return found


def block(found, marker, key, where):
    try:
        return found[marker, tuple(str(part) for part in key)]
    except KeyError:
        raise CharacteriseError(f"{where}: no {marker} {' '.join(str(part) for part in key)}") from None


def parse_sequential_arc(log, job, arc, corner, slews, loads):
    """Delay and transition tables of one output edge, each point from its slowest lead."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    found = gather(log, job, where, lambda marker, key: ("delay", "slew", "before", "after")
                   if marker == "POINT" and len(key) == 3 else None)
    delays = [[None] * len(loads) for _ in slews]
    slew_table = [[None] * len(loads) for _ in slews]
    for i, j in product(range(len(slews)), range(len(loads))):
        slowest = None
        for k in range(len(arc.leads)):
            here = f"{where}, point {i} {j} lead {k}"
            point = block(found, "POINT", (i, j, k), where)
            start, end = (point["before"], point["after"]) if arc.gives == "rise" else (point["after"], point["before"])
            if start > LOW_SHARE * vdd or end < HIGH_SHARE * vdd:
                raise CharacteriseError(f"{here}: {arc.output} goes from {point['before']:.3g} V to "
                                        f"{point['after']:.3g} V, not fully {arc.gives}")
            if point["slew"] <= 0:
                raise CharacteriseError(f"{here}: the {arc.gives} transition is {point['slew']}")
            if slowest is None or point["delay"] > slowest["delay"]:
                slowest = point
        delays[i][j] = slowest["delay"] * 1e9
        slew_table[i][j] = slowest["slew"] * 1e9
    if len(found) != len(slews) * len(loads) * len(arc.leads):
        raise CharacteriseError(f"{where}: {len(found)} points for a grid of "
                                f"{len(slews) * len(loads) * len(arc.leads)}")
    delay = liberty.Table(list(slews), list(loads), delays)
    transition = liberty.Table(list(slews), list(loads), slew_table)
    tables = (delay, transition, None, None) if arc.gives == "rise" else (None, None, delay, transition)
    return liberty.TimingArc(arc.pin, arc.sense, arc.when, *tables, arc.kind)


CHECK_MEASURES = ("x", "reached", "settled", "peak")


def nominal(found, key, where, vdd):
    """The late limits of 50 % and 90 % from a nominal block, which must start low."""
    point = block(found, "NOMINAL", key, where)
    level = point.get("before", point.get("level"))
    if level > LOW_SHARE * vdd:
        raise CharacteriseError(f"{where}: the output is at {level:.3g} V before the nominal edge, not low")
    if point["delay_half"] <= 0 or point["delay_high"] < point["delay_half"]:
        raise CharacteriseError(f"{where}: nominal delays {point['delay_half']:.4g} s and {point['delay_high']:.4g} s")
    return LATE * point["delay_half"], LATE * point["delay_high"]


def parse_check(log, job, check, edge, corner, slews, load):
    """One constraint table in ns: index_1 the related pin's slew, index_2 the constrained pin's."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    setup = check.kind.startswith("setup")
    works = (lambda found: setup_works(found, vdd)) if setup else (lambda found: hold_works(found, vdd))
    wanted = {("NOMINAL", 2): ("delay_half", "delay_high", "before"), ("END", 2): CHECK_MEASURES,
              ("STEP", 3): CHECK_MEASURES}
    found = gather(log, job, where, lambda marker, key: wanted.get((marker, len(key))))
    rows = [[None] * len(slews) for _ in slews]
    for i, j in product(range(len(slews)), range(len(slews))):
        here = f"{where}, point {i} {j}"
        related_ramp, pin_ramp = (ramp_time(slew) * 1e-9 for slew in (slews[i], slews[j]))
        _, late90 = nominal(found, (i, j), here, vdd)
        early_end = -(late90 + related_ramp / 2 + MARGIN)
        late_end = (related_ramp + pin_ramp) / 2 + MARGIN
        end = block(found, "END", (i, j), here)
        if abs(end["x"] - late_end) > 1e-5 * (late_end - early_end):
            raise CharacteriseError(f"{here}: the late end ran at {end['x']:.6g} s, not at {late_end:.6g} s")
        if works(end) == setup:
            raise CharacteriseError(f"{here}: an edge of {check.pin} after {check.related} has ended "
                                    f"{'still sets' if setup else 'does not leave'} {check.output}")
        steps = [block(found, "STEP", (i, j, k), here) for k in range(BISECTION_STEPS)]
        good, bad = (early_end, late_end) if setup else (late_end, early_end)
        border = replay(good, bad, steps, works, here)
        rows[i][j] = (-border if setup else border) * 1e9
    expected = len(slews) ** 2 * (2 + BISECTION_STEPS)
    if len(found) != expected:
        raise CharacteriseError(f"{where}: {len(found)} blocks, not {expected}")
    return liberty.Table(list(slews), list(slews), rows)


def parse_opening(log, job, opening, corner):
    """The window's borders for each edge of the data pin in ns: how long before the window opens an edge
    may come and still set the output (early), and how long before it shuts an edge must come (late)."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    measures = ("x", "level", "before")
    wanted = {("WINDOW", 1): ("opened", "shut", "quiet"), ("PIN", 1): ("driven",), ("NOMINAL", 2): measures,
              ("END", 2): measures, ("STEP", 3): measures}
    found = gather(log, job, where, lambda marker, key: wanted.get((marker, len(key))))
    frame = block(found, "WINDOW", (0,), where)
    if not 0 < frame["opened"] < frame["shut"]:
        raise CharacteriseError(f"{where}: the window opens at {frame['opened']:.4g} s and shuts at "
                                f"{frame['shut']:.4g} s")
    if frame["quiet"] >= LOW_SHARE * vdd:
        raise CharacteriseError(f"{where}: {opening.output} rises to {frame['quiet']:.3g} V with no edge of "
                                f"{opening.data}")
    width = frame["shut"] - frame["opened"]

    def works(measured):
        return measured["level"] >= HIGH_SHARE * vdd and measured["before"] < LOW_SHARE * vdd

    early, late = {}, {}
    for e, edge in enumerate(("rise", "fall")):
        here = f"{where}, {edge} of {opening.data}"
        if block(found, "PIN", (e,), here)["driven"] <= 0:
            raise CharacteriseError(f"{here}: the driver's output does not switch")
        start = block(found, "NOMINAL", (e, "early"), here)
        if start["x"] != 0 or not works(start):
            raise CharacteriseError(f"{here}: an edge as the window opens does not set {opening.output}")
        for kind, good, bad in (("early", 0.0, OPENING_SPAN), ("late", width, 0.0)):
            end = block(found, "END", (e, kind), here)
            if abs(end["x"] - bad) > 1e-5 * abs(good - bad):
                raise CharacteriseError(f"{here}: the {kind} end ran at {end['x']:.6g} s, not at {bad:.6g} s")
            if works(end):
                raise CharacteriseError(f"{here}: an edge {bad * 1e9:g} ns before the window "
                                        f"{'opens' if kind == 'early' else 'shuts'} still sets {opening.output}")
            steps = [block(found, "STEP", (e, kind, k), here) for k in range(BISECTION_STEPS)]
            border = replay(good, bad, steps, works, f"{here}, {kind} border") * 1e9
            (early if kind == "early" else late)[edge] = border
    expected = 1 + 2 * (2 + 2 + 2 * BISECTION_STEPS)
    if len(found) != expected:
        raise CharacteriseError(f"{where}: {len(found)} blocks, not {expected}")
    return early, late


def pulse_measures(marker, key):
    if marker == "WINDOW" and len(key) == 1:
        return ("opened", "shut", "closed", "quiet")
    if marker == "NOMINAL" and len(key) == 2:
        return ("delay_half", "delay_high", "level", "lead")
    if marker == "TRY" and len(key) == 3:
        return ("early",)
    if marker in ("END", "STEP") and len(key) == (3 if marker == "END" else 4) and key[2] in ("setup", "width"):
        return ("x", "reached", "settled") if key[2] == "setup" else ("x", "lowest")
    return None


def pulse_start(pulse):
    return LEAD_START if pulse.clock_at is None else pulse.clock_at


def parse_pulse(log, job, corner, slews, data_slew, flag, start=LEAD_START):
    """The shortest high phase in ns at each clock slew, the longer of the two data edges'."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    found = gather(log, job, where, pulse_measures)
    data_ramp = ramp_time(data_slew) * 1e-9
    widths, tries = [], 0
    for i, slew in enumerate(slews):
        clock_ramp = ramp_time(slew) * 1e-9
        clock = start + clock_ramp / 2
        window = block(found, "WINDOW", (i,), where)
        if window["quiet"] > LOW_SHARE * vdd:
            raise CharacteriseError(f"{where}, slew {i}: the output rises to {window['quiet']:.3g} V with no data edge")
        if not window["opened"] < window["shut"] < window["closed"]:
            raise CharacteriseError(f"{where}, slew {i}: the window opens at {window['opened']:.4g} s, "
                                    f"shuts at {window['shut']:.4g} s and closes at {window['closed']:.4g} s")
        longest = None
        for e, edge in enumerate(("rise", "fall")):
            here = f"{where}, slew {i}, data {edge}"
            _, late90 = nominal(found, (i, e), here, vdd)
            lead = block(found, "NOMINAL", (i, e), here)["lead"]
            if lead != int(lead) or not 0 <= lead <= NOMINAL_TRIES:
                raise CharacteriseError(f"{here}: the nominal data edge is try {lead:g}, not one of 0 to {NOMINAL_TRIES}")
            for k in range(int(lead)):
                if block(found, "TRY", (i, e, k), here)["early"] >= HIGH_SHARE * vdd:
                    raise CharacteriseError(f"{here}: try {k} warned but was passed over")
            tries += int(lead)
            early = window["opened"] + data_ramp / 2 + MARGIN - lead * (window["shut"] - window["opened"]) / 2
            if early + late90 / LATE > window["shut"]:
                raise CharacteriseError(f"{here}: the window shuts before a warning from its start has settled")
            good, bad = early - window["shut"], window["closed"] - window["shut"] + data_ramp / 2 + MARGIN
            end = block(found, "END", (i, e, "setup"), here)
            if abs(end["x"] - bad) > 1e-5 * (bad - good):
                raise CharacteriseError(f"{here}: the late data edge ran at {end['x']:.6g} s, not at {bad:.6g} s")
            if setup_works(end, vdd):
                raise CharacteriseError(f"{here}: a data edge after the window has closed still sets the output")
            steps = [block(found, "STEP", (i, e, "setup", k), here) for k in range(BISECTION_STEPS)]
            border = window["shut"] + replay(good, bad, steps, lambda found: setup_works(found, vdd), here)

            good, bad = border + late90 + flag + clock_ramp + MARGIN - clock, border - clock
            end = block(found, "END", (i, e, "width"), here)
            if abs(end["x"] - good) > 1e-5 * (good - bad):
                raise CharacteriseError(f"{here}: the long clock ran at {end['x']:.6g} s, not at {good:.6g} s")
            if not width_works(end, vdd):
                raise CharacteriseError(f"{here}: a warning at the setup does not last the flag time even "
                                        f"with a clock {good * 1e9:.3f} ns high")
            steps = [block(found, "STEP", (i, e, "width", k), here) for k in range(BISECTION_STEPS)]
            width = replay(good, bad, steps, lambda found: width_works(found, vdd), here)
            longest = width if longest is None else max(longest, width)
        widths.append(longest * 1e9)
    expected = len(slews) * (1 + 2 * (3 + 2 * BISECTION_STEPS)) + tries
    if len(found) != expected:
        raise CharacteriseError(f"{where}: {len(found)} blocks, not {expected}")
    return liberty.Curve(list(slews), widths)


def parse_capture(log, job, capture, edge, corner, slews, load):
    """One register constraint table in ns: index_1 the clock's slew, index_2 the pin's."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    setup = capture.kind == "setup_rising"
    wanted = {("NOMINAL", 2): ("delay_half", "delay_high", "before"), ("END", 2): ("x", "reached", "settled"),
              ("STEP", 3): ("x", "reached", "settled")}
    found = gather(log, job, where, lambda marker, key: wanted.get((marker, len(key))))
    works = lambda found: setup_works(found, vdd)
    rows = [[None] * len(slews) for _ in slews]
    for i, j in product(range(len(slews)), range(len(slews))):
        here = f"{where}, point {i} {j}"
        nominal(found, (i, j), here, vdd)
        early_end, late_end = capture_ends(*(ramp_time(slew) * 1e-9 for slew in (slews[i], slews[j])))
        good, bad = (early_end, late_end) if setup else (late_end, early_end)
        end = block(found, "END", (i, j), here)
        if abs(end["x"] - bad) > 1e-5 * (late_end - early_end):
            raise CharacteriseError(f"{here}: the far end ran at {end['x']:.6g} s, not at {bad:.6g} s")
        if works(end):
            raise CharacteriseError(f"{here}: {capture.output} takes the {'new' if setup else 'old'} value of "
                                    f"{capture.pin} even with its edge {'after' if setup else 'before'} "
                                    f"{capture.clock} rises")
        steps = [block(found, "STEP", (i, j, k), here) for k in range(BISECTION_STEPS)]
        border = replay(good, bad, steps, works, here)
        if border == good:
            raise CharacteriseError(f"{here}: no bisection step works, so the border lies at the near end's "
                                    f"{good * 1e9:.3f} ns or beyond it")
        rows[i][j] = (-border if setup else border) * 1e9
    expected = len(slews) ** 2 * (2 + BISECTION_STEPS)
    if len(found) != expected:
        raise CharacteriseError(f"{where}: {len(found)} blocks, not {expected}")
    return liberty.Table(list(slews), list(slews), rows)


def phase_measures(marker, key):
    if len(key) == 3 + (marker == "STEP") and key[1] in ("high", "low") and key[2] in ("rise", "fall"):
        if marker == "NOMINAL":
            return ("delay_half", "delay_high", "before", "lowest")
        if marker == "STEP":
            return ("x", "reached", "lowest")
    return None


def phase_works(found, vdd):
    return found["reached"] >= HALF_SHARE * vdd and found["lowest"] >= HIGH_SHARE * vdd


def parse_phases(log, job, corner, slews):
    """The shortest high and low phases in ns at each clock slew, each the longer of the two values'."""
    vdd = corner.vdd
    where = f"{job.cell} {job.name} at {job.corner}"
    found = gather(log, job, where, phase_measures)
    curves = {}
    for phase in ("high", "low"):
        widths = []
        for i, slew in enumerate(slews):
            clock_ramp = ramp_time(slew) * 1e-9
            longest = None
            for value in ("rise", "fall"):
                here = f"{where}, slew {i}, {phase} phase, {value}"
                nominal(found, (i, phase, value), here, vdd)
                if block(found, "NOMINAL", (i, phase, value), here)["lowest"] < HIGH_SHARE * vdd:
                    raise CharacteriseError(f"{here}: the output does not hold its new value even after a "
                                            f"{(clock_ramp + PHASE_SPAN) * 1e9:.3f} ns phase")
                steps = [block(found, "STEP", (i, phase, value, k), here) for k in range(BISECTION_STEPS)]
                width = replay(clock_ramp + PHASE_SPAN, clock_ramp, steps, lambda found: phase_works(found, vdd), here)
                if width == clock_ramp + PHASE_SPAN:
                    raise CharacteriseError(f"{here}: no bisection step works, so the phase lies near the long "
                                            f"end's {width * 1e9:.3f} ns")
                longest = width if longest is None else max(longest, width)
            widths.append(longest * 1e9)
        curves[phase] = liberty.Curve(list(slews), widths)
    expected = len(slews) * 2 * 2 * (1 + BISECTION_STEPS)
    if len(found) != expected:
        raise CharacteriseError(f"{where}: {len(found)} blocks, not {expected}")
    return curves["high"], curves["low"]


# CELLS

def flag_time(corner, pulse):
    """The flag register's minimum high pulse at the sharpest clock of the kit's table, in seconds."""
    curve = liberty.pulse_width(liberty.kit_liberty(corner.name), pulse.flag_cell, pulse.flag_pin)
    if curve.index_1 != sorted(curve.index_1) or curve.values[0] <= 0:
        raise CharacteriseError(f"{pulse.flag_cell} pin {pulse.flag_pin} at {corner.name}: "
                                f"unusable min_pulse_width {curve}")
    return curve.values[0] * 1e-9


def jobs_for(cell_spec, corner, netlists, root):
    """(key, job) for every ngspice process of a cell; each key holds what its log is parsed with."""
    folder = Path(root) / corner.name / cell_spec.name
    netlist = netlists[cell_spec.name]
    slews, loads = index_values(corner, cell_spec.kit_cell, cell_spec.load_points)
    made = []

    def add(key, name, deck):
        made.append((key, Job(cell_spec.name, corner.name, name, folder / name, deck)))

    for arc in cell_spec.arcs:
        arc_slews, arc_loads = index_values(corner, cell_spec.kit_cell, arc.load_points or cell_spec.load_points,
                                            arc.slew_points or TABLE_POINTS)
        name = f"{arc.pin}_{arc.output}"
        if arc.leads:
            # A register's edge arc makes both output edges, each from its own lead
            twins = [other for other in cell_spec.arcs if (other.pin, other.output, other.kind) == (arc.pin, arc.output, arc.kind)]
            name += f"_{arc.kind}" + (f"_{arc.gives}" if len(twins) > 1 else "")
            add(("arc", arc, arc_slews, arc_loads), name,
                sequential_arc_deck(cell_spec, arc, corner, netlist, arc_slews, arc_loads))
        else:
            add(("arc", arc, arc_slews, arc_loads), name, arc_deck(cell_spec, arc, corner, netlist, arc_slews, arc_loads))
    if cell_spec.checks or cell_spec.pulses or cell_spec.captures or cell_spec.phases or cell_spec.openings:
        grid = index_values(corner, cell_spec.kit_cell, cell_spec.load_points, CONSTRAINT_POINTS)[0]
    for capture in cell_spec.captures:
        for edge in ("rise", "fall"):
            add(("capture", (capture, edge), grid, loads[0]), f"{capture.kind}_{capture.pin}_{edge}",
                capture_deck(cell_spec, capture, edge, corner, netlist, grid, loads[0]))
    if cell_spec.phases:
        clock = cell_spec.phases[0].clock
        add(("phase", clock, grid, loads[0]), f"phases_{clock}",
            phase_deck(cell_spec, cell_spec.phases, corner, netlist, grid, loads[0]))
    for check in cell_spec.checks:
        for edge in ("rise", "fall"):
            add(("check", (check, edge), grid, loads[0]), f"{check.kind}_{check.pin}_{edge}",
                check_deck(cell_spec, check, edge, corner, netlist, grid, loads[0]))
    for pulse in cell_spec.pulses:
        if pulse.generator not in netlists:
            raise CharacteriseError(f"{cell_spec.name}: the pulse width of {pulse.pin} needs a netlist of {pulse.generator}")
        flag = flag_time(corner, pulse)
        add(("pulse", pulse, grid, (grid[0], flag, pulse_start(pulse))), f"pulse_{pulse.pin}",
            pulse_deck(cell_spec, pulse, corner, netlist, netlists[pulse.generator], grid, grid[0], loads[0], flag))
    for opening in cell_spec.openings:
        if opening.generator not in netlists:
            raise CharacteriseError(f"{cell_spec.name}: the window's borders of {opening.data} need a netlist of "
                                    f"{opening.generator}")
        add(("opening", opening, grid, loads[0]), f"opening_{opening.data}",
            opening_deck(cell_spec, opening, corner, netlist, netlists[opening.generator], grid[1], grid[1],
                         loads[0]))
    add(("capacitance", None, slews, loads), "capacitance", capacitance_deck(cell_spec, corner, netlist, slews[2], loads[0]))
    add(("leakage", None, slews, loads), "leakage", leakage_deck(cell_spec, corner, netlist))
    return made


def assemble(cell_spec, corner, results, area):
    timing, power, constraints, capacitance, leakage, slowest, loads = {}, {}, {}, None, None, {}, {}
    widths, borders = {}, {}
    for (kind, subject, slews, extra), job, log in results:
        if kind == "arc":
            loads[subject.output] = max(loads.get(subject.output, 0.0), extra[-1])
            if subject.leads:
                timing.setdefault(subject.output, []).append(parse_sequential_arc(log, job, subject, corner, slews, extra))
            else:
                arc_timing, arc_power = parse_arc(log, job, subject, corner, slews, extra)
                timing.setdefault(subject.output, []).append(arc_timing)
                power.setdefault(subject.output, []).append(arc_power)
            if subject.slew_points:
                slowest[subject.pin] = max(slowest.get(subject.pin, 0.0), slews[-1])
        elif kind == "check":
            check, edge = subject
            table = parse_check(log, job, check, edge, corner, slews, extra)
            constraints.setdefault((check.pin, check.related, check.kind), {})[edge] = table
        elif kind == "capture":
            capture, edge = subject
            table = parse_capture(log, job, capture, edge, corner, slews, extra)
            constraints.setdefault((capture.pin, capture.clock, capture.kind), {})[edge] = table
        elif kind == "pulse":
            widths.setdefault(subject.pin, []).append({"rise": parse_pulse(log, job, corner, slews, *extra)})
        elif kind == "phase":
            high, low = parse_phases(log, job, corner, slews)
            widths.setdefault(subject, []).append({"rise": high, "fall": low})
        elif kind == "opening":
            early, late = parse_opening(log, job, subject, corner)
            borders[subject.data] = {**{f"warns_before_window_opens_{edge}": value for edge, value in early.items()},
                                     **{f"warns_before_window_shuts_{edge}": value for edge, value in late.items()}}
        elif kind == "capacitance":
            capacitance = parse_capacitance(log, job, cell_spec, corner)
        else:
            leakage = parse_leakage(log, job, cell_spec, corner)
    # One pulse-width group for each clock carries the longest of each phase
    for pin, found in widths.items():
        constraints[pin, pin, "min_pulse_width"] = {edge: widest([curves[edge] for curves in found if edge in curves])
                                                    for edge in ("rise", "fall") if any(edge in curves for curves in found)}
    inputs = []
    for pin in cell_spec.inputs:
        held = [liberty.Constraint(related, kind, tables.get("rise"), tables.get("fall"))
                for (constrained, related, kind), tables in constraints.items() if constrained == pin]
        inputs.append(liberty.InputPin(pin, capacitance[pin][0], capacitance[pin][1],
                                       {**cell_spec.pin_attributes.get(pin, {}), **borders.get(pin, {})}, held,
                                       min(slowest.get(pin, liberty.INPUT_MAX_TRANSITION), liberty.INPUT_MAX_TRANSITION)))
    node = cell_spec.statetable.node if cell_spec.statetable else None
    for output, limit in cell_spec.max_capacitance.items():
        tables_end = loads.get(output)
        if tables_end is None or not 0 < limit <= tables_end:
            raise CharacteriseError(f"{cell_spec.name}: the largest load of {output}, {limit} pF, lies outside its "
                                    f"tables, which end at {tables_end} pF")
        loads[output] = limit
    outputs = [liberty.OutputPin(output, function, loads[output], joined(timing.get(output, [])), power.get(output, []),
                                 state_function=node if function is None else None)
               for output, function in cell_spec.outputs.items()]
    return liberty.Cell(cell_spec.name, area, inputs, outputs, leakage, dict(cell_spec.attributes),
                        cell_spec.statetable, cell_spec.register)


def widest(curves):
    """The longest of several pulse widths at each slew, which must share their slews."""
    if not curves:
        raise CharacteriseError("no pulse width to take the longest of")
    if any(curve.index_1 != curves[0].index_1 for curve in curves):
        raise CharacteriseError(f"pulse widths at different slews: {[curve.index_1 for curve in curves]}")
    return liberty.Curve(list(curves[0].index_1), [max(values) for values in zip(*(curve.values for curve in curves))])


def joined(arcs):
    """Edge arcs of one pin, kind and condition that give one output edge each, joined into one timing group."""
    found = {}
    for arc in arcs:
        key = (arc.related_pin, arc.kind, arc.when)
        if key not in found:
            found[key] = arc
            continue
        first = found[key]
        for name in liberty.TIMING_TABLES:
            if getattr(arc, name) is not None:
                if getattr(first, name) is not None:
                    raise CharacteriseError(f"two {arc.kind} arcs from {arc.related_pin} both give {name}")
                found[key] = first = liberty.TimingArc(**{**vars(first), name: getattr(arc, name)})
    return list(found.values())


def characterise(cells, chosen, netlists, areas, root="build/char", workers=None):
    """Liberty cells for each corner, from one pool of ngspice processes in their own folders."""
    planned = []
    for corner in chosen:
        for name in cells:
            planned += [(corner, name, key, job) for key, job in jobs_for(spec(name), corner, netlists, root)]
    logs = run_all([job for *_, job in planned], workers)
    made = {}
    for corner in chosen:
        made[corner.name] = []
        for name in cells:
            results = [(key, job, log) for (where, owner, key, job), log in zip(planned, logs)
                       if where is corner and owner == name]
            made[corner.name].append(assemble(spec(name), corner, results, areas[name]))
    return made, len(planned)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", default="signoff/gewatch.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--output", default="build/lib")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--workers", type=int, help="ngspice processes at a time, by default one for each core")
    args = parser.parse_args(argv)
    from .area import AreaError, outline_area
    try:
        areas = {name: outline_area(Path(args.lef) / f"{name}.lef", name) for name in args.cells}
    except AreaError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    helpers = sorted({needed.generator for name in args.cells for needed in (*spec(name).pulses, *spec(name).openings)})
    netlists = {name: Path(args.netlists) / f"{name}.spice" for name in [*args.cells, *helpers]}
    for name, path in netlists.items():
        if not path.is_file():
            print(f"characterise: no extracted netlist {path}; run signoff extract first", file=sys.stderr)
            return 2
    chosen = [corner for corner in corners(args.limits) if not args.corner or corner.name in args.corner]
    if not chosen:
        print("characterise: no corner selected", file=sys.stderr)
        return 2
    try:
        made, count = characterise(args.cells, chosen, netlists, areas, workers=args.workers)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in chosen:
        path = Path(args.output) / f"gewatch__{corner.name}.lib"
        liberty.write_library(corner, made[corner.name], path)
        print(f"{path}: {len(made[corner.name])} cells")
    print(f"characterise: {count} ngspice processes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
