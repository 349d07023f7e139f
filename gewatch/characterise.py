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
from .catalog import spec

SLEW_LOW, SLEW_HIGH = 0.2, 0.8
TABLE_POINTS = (0, 2, 3, 4, 6)
SETTLE_PER_FARAD = 6e4
# At ngspice's default gmin of 1e-12 S the shunts across off devices carry more than the
# devices' own leakage at tt, so the leakage operating points run with a far smaller one.
LEAKAGE_GMIN = 1e-15
RUN_LIMIT_SECONDS = 1800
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


def index_values(corner, kit_cell, load_points=TABLE_POINTS):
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
    return [table.index_1[i] for i in TABLE_POINTS], loads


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
             ".param ramp=1e-10 load=1e-15 start=1e-10 half=2e-9",
             f"Vin {arc.pin.lower()} 0 pwl(0 0 {{start}} 0 {{start+ramp}} {vdd} {{start+half}} {vdd} {{start+half+ramp}} 0)"]
    for pin in cell_spec.inputs:
        if pin == arc.pin:
            continue
        if pin not in arc.side:
            raise CharacteriseError(f"{cell_spec.name} arc {arc.pin}: side input {pin} has no level")
        lines.append(f"V{pin.lower()} {pin.lower()} 0 {vdd * arc.side[pin]}")
    lines.append(instance(cell_spec.name, order, nodes))
    for output in cell_spec.outputs:
        lines.append(f"Cload{output.lower()} {output.lower()} 0 {{load}}")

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
            f"alterparam ramp={ramp:.6e}",
            f"alterparam load={load * 1e-12:.6e}",
            f"alterparam half={half:.6e}",
            "reset",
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


def quiet_bench(cell_spec, corner, netlist, title, load=None, gmin=None):
    """The cell with every input on its own DC source, up to the start of the control block."""
    order = ports(netlist, cell_spec.name)
    nodes = supply_nodes(order, cell_spec.inputs, cell_spec.outputs)
    lines = [header(corner, netlist, f"{cell_spec.name} {title} at {corner.name}"), f"Vdd vdd 0 {corner.vdd}"]
    if gmin is not None:
        lines.append(f".options gmin={gmin:.1e}")
    lines += [f"V{pin.lower()} {pin.lower()} 0 0" for pin in cell_spec.inputs]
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
    arcs = {arc.pin: arc for arc in cell_spec.arcs}
    for pin in cell_spec.inputs:
        if pin not in arcs:
            raise CharacteriseError(f"{cell_spec.name}: input {pin} has no arc to sensitise it")
        for other in cell_spec.inputs:
            level = 0.0 if other == pin else vdd * arcs[pin].side[other]
            lines.append(f"alter v{other.lower()} dc={level}")
        lines += [
            f"alter @v{pin.lower()}[pwl] = [ 0 0 {start:.6e} 0 {start + ramp:.6e} {vdd} "
            f"{start + half:.6e} {vdd} {start + half + ramp:.6e} 0 ]",
            f"tran {min(ramp / 50, 2e-12):.3e} {stop:.6e} 0 {min(ramp / 50, 2e-12):.3e}",
            f"meas tran charge_rise integ i(v{pin.lower()}) from={start:.6e} to={start + half:.6e}",
            f"meas tran charge_fall integ i(v{pin.lower()}) from={start + half:.6e} to={stop:.6e}",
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
    for number, state in enumerate(states(cell_spec.inputs)):
        for pin, level in state.items():
            lines.append(f"alter v{pin.lower()} dc={vdd * level}")
        lines += ["op", f"let current_supply = i(vdd)", f"echo STATE {number}", "print current_supply", "destroy all"]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNNING

def run(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    deck = job.folder / "deck.sp"
    deck.write_text(job.deck)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CharacteriseError("ngspice is not on PATH")
    environment = dict(os.environ)
    environment.pop("SPICE_SCRIPTS", None)
    try:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=job.folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT_SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: ngspice did not finish") from None
    log = result.stdout + result.stderr
    (job.folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: ngspice exited {result.returncode}, "
                                f"see {job.folder / 'ngspice.out'}")
    return log


def run_all(jobs, workers=None, report=print):
    """Logs of every job in order, one line reported as each process ends; fails after all have ended."""
    workers = workers or os.cpu_count() or 1
    logs, failures = [None] * len(jobs), []

    def timed(job):
        started = time.monotonic()
        try:
            return run(job), None, time.monotonic() - started
        except CharacteriseError as error:
            return None, error, time.monotonic() - started

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed, job): index for index, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), 1):
            index = futures[future]
            job = jobs[index]
            log, error, seconds = future.result()
            state = f"failed: {error}" if error else "done"
            report(f"characterise: {done}/{len(jobs)} {job.cell} {job.corner} {job.name} {seconds:.1f} s {state}",
                   flush=True)
            if error:
                failures.append(error)
            logs[index] = log
    if failures:
        raise CharacteriseError(f"{len(failures)} of {len(jobs)} ngspice processes failed, the first: {failures[0]}")
    return logs


def blocks(log, marker, job):
    """Split a log into the blocks that follow each marker line, checking that it finished."""
    if "DONE" not in log.split():
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: the run stopped before its end")
    parts = re.split(rf"^{marker}\s+(.*)$", log, flags=re.MULTILINE)
    if len(parts) < 3:
        raise CharacteriseError(f"{job.cell} {job.name} at {job.corner}: no {marker} in the output")
    return [(parts[k].split(), parts[k + 1]) for k in range(1, len(parts), 2)]


def values(text, names, where):
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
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
    for key, text in blocks(log, "STATE", job):
        number = int(key[0])
        current = values(text, ("current_supply",), f"{job.cell} state {when(every[number])} at {job.corner}")
        found[number] = abs(current["current_supply"]) * corner.vdd * 1e9
    if set(found) != set(range(len(every))):
        raise CharacteriseError(f"{job.cell} at {job.corner}: leakage of some states is missing")
    return [liberty.Leakage(when(every[number]), found[number]) for number in range(len(every))]


# CELLS

def jobs_for(cell_spec, corner, netlist, slews, loads, root):
    folder = Path(root) / corner.name / cell_spec.name
    made = []
    for arc in cell_spec.arcs:
        made.append((("arc", arc), Job(cell_spec.name, corner.name, f"{arc.pin}_{arc.output}", folder / f"{arc.pin}_{arc.output}",
                                       arc_deck(cell_spec, arc, corner, netlist, slews, loads))))
    made.append((("capacitance", None), Job(cell_spec.name, corner.name, "capacitance", folder / "capacitance",
                                            capacitance_deck(cell_spec, corner, netlist, slews[2], loads[0]))))
    made.append((("leakage", None), Job(cell_spec.name, corner.name, "leakage", folder / "leakage",
                                        leakage_deck(cell_spec, corner, netlist))))
    return made


def assemble(cell_spec, corner, results, slews, loads, area):
    timing, power, capacitance, leakage = {}, {}, None, None
    for (kind, arc), job, log in results:
        if kind == "arc":
            arc_timing, arc_power = parse_arc(log, job, arc, corner, slews, loads)
            timing.setdefault(arc.output, []).append(arc_timing)
            power.setdefault(arc.output, []).append(arc_power)
        elif kind == "capacitance":
            capacitance = parse_capacitance(log, job, cell_spec, corner)
        else:
            leakage = parse_leakage(log, job, cell_spec, corner)
    inputs = [liberty.InputPin(pin, capacitance[pin][0], capacitance[pin][1],
                               dict(cell_spec.pin_attributes.get(pin, {})))
              for pin in cell_spec.inputs]
    outputs = [liberty.OutputPin(output, function, loads[-1], timing.get(output, []), power.get(output, []))
               for output, function in cell_spec.outputs.items()]
    return liberty.Cell(cell_spec.name, area, inputs, outputs, leakage, dict(cell_spec.attributes))


def characterise(cells, chosen, netlists, areas, root="build/char", workers=None):
    """Liberty cells for each corner, from one pool of ngspice processes in their own folders."""
    planned = []
    grids = {}
    for corner in chosen:
        for name in cells:
            cell_spec = spec(name)
            slews, loads = index_values(corner, cell_spec.kit_cell, cell_spec.load_points)
            grids[corner.name, name] = (slews, loads)
            planned += [(corner, name, key, job)
                        for key, job in jobs_for(cell_spec, corner, netlists[name], slews, loads, root)]
    logs = run_all([job for *_, job in planned], workers)
    made = {}
    for corner in chosen:
        made[corner.name] = []
        for name in cells:
            results = [(key, job, log) for (where, owner, key, job), log in zip(planned, logs)
                       if where is corner and owner == name]
            made[corner.name].append(assemble(spec(name), corner, results, *grids[corner.name, name], areas[name]))
    return made, len(planned)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--limits", default="signoff/gewatch.limits.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--output", default="build/lib")
    parser.add_argument("--corner", action="append", help="only these corners")
    args = parser.parse_args(argv)
    from .area import AreaError, outline_area
    try:
        areas = {name: outline_area(Path(args.lef) / f"{name}.lef", name) for name in args.cells}
    except AreaError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    netlists = {name: Path(args.netlists) / f"{name}.spice" for name in args.cells}
    for name, path in netlists.items():
        if not path.is_file():
            print(f"characterise: no extracted netlist {path}; run signoff extract first", file=sys.stderr)
            return 2
    chosen = [corner for corner in corners(args.limits) if not args.corner or corner.name in args.corner]
    if not chosen:
        print("characterise: no corner selected", file=sys.stderr)
        return 2
    try:
        made, count = characterise(args.cells, chosen, netlists, areas)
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
