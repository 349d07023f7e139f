import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from gewatch import gds, kit

ROOT = Path(__file__).resolve().parent.parent
CELL = "ge_wwgen_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
BENCH = ROOT / "benches" / "window.sp"
RUN = ROOT / "build" / "window_check" / "tt"

PROCESS, VDD, TEMP = "tt", 1.8, 25
START = 100e-12
CLOCK_RAMP = 50e-12
LOAD = 5e-15
STOP = 2e-9
DONE = "WINDOW CHECK DONE"

# The guard only turns a hung ngspice into an error; the transients themselves end at fixed times.
GUARD_SECONDS = 600

# Each isolated stage is driven by a straight ramp of the slew that the stage before it
# produced, and that ideal source absorbs the charge the stage's output couples back onto
# its input, which costs the sum a few percent. A width off by a factor of 2 either way is +100 % or -50 %,
# far outside 20 %.
STAGE_TOLERANCE = 0.20

# The probed stages are the bench's circuit, load and clock edge, so only the time grid
# differs and the two widths agree within a picosecond or two.
PROBE_TOLERANCE = 0.02

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TROUBLE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|singular matrix|"
                     r"simulation\(s\) aborted|Warning from checkvalid|failed!")
BENCH_FIGURES = ("width_1_4ns_ps", "width_1_40ns_ps", "match_1_pct")


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    source: str
    target: str
    source_edge: str
    target_edge: str

    @property
    def name(self):
        return f"{self.source}_{self.target}"


CHAIN = (
    Stage("clk", "c1", "rise", "fall"),
    Stage("c1", "c2", "fall", "rise"),
    Stage("c2", "c3", "rise", "fall"),
    Stage("c3", "nb", "fall", "rise"),
    Stage("nb", "win", "rise", "fall"),
)
OPENING = (
    Stage("clk", "nb", "rise", "fall"),
    Stage("nb", "win", "fall", "rise"),
)


# NETLIST

def subcircuit(text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)\n(.*?)^\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise WindowError(f"the netlist has no subcircuit {cell}")
    return match.group(1).split(), match.group(2).splitlines()


def cut(text, cell, net):
    """The cell with the gates on one net moved to an extra port DRIVE, the net itself kept."""
    ports, body = subcircuit(text, cell)
    lines, moved = [], 0
    for line in body:
        fields = line.split()
        if fields and fields[0][0].upper() in "XM" and len(fields) > 4 and fields[2].lower() == net:
            fields[2] = "DRIVE"
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if not moved:
        raise WindowError(f"no device of {cell} has its gate on {net}")
    return "\n".join([f".subckt {cell}_cut_{net} {' '.join(ports)} DRIVE", *lines, ".ends"])


def nodes(ports, clock, output):
    found = []
    for port in ports:
        name = port.upper()
        if name in ("VPWR", "VPB"):
            found.append("stage_pwr")
        elif name in ("VGND", "VNB"):
            found.append("0")
        elif name == "CLK":
            found.append(clock)
        elif name == "WIN":
            found.append(output)
        else:
            raise WindowError(f"port {port} of {CELL} is neither a supply, CLK nor WIN")
    return " ".join(found)


# DECKS

def model_lines(models, process=PROCESS):
    """The lines of one section of the kit's combined library, with its include paths made whole.

    ngspice takes seconds to find a section through .lib, and several times longer for the
    second circuit of a run, so each deck carries the section's own lines instead.
    """
    path = Path(models)
    if not path.is_file():
        raise WindowError(f"the model library {path} is missing")
    match = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\b", path.read_text(),
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise WindowError(f"{path} has no section {process}")
    lines = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".include" and len(fields) == 2:
            lines.append(f'.include "{(path.parent / fields[1].strip(chr(34))).resolve()}"')
        elif fields[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise WindowError(f"{path} section {process} has a line this check does not read: {line.strip()}")
    return lines


def header(models, netlist):
    return [*model_lines(models), f".temp {TEMP}", f".param vdd={VDD}",
            f'.include "{Path(netlist).resolve()}"']


def bench_deck(netlist, bench, models):
    """The bench as signoff runs it: its title, then the models, corner and cell, then the rest."""
    lines = Path(bench).read_text().splitlines()
    if not any(line.strip().lower() == ".control" for line in lines):
        raise WindowError(f"the bench {bench} has no .control block")
    return "\n".join([lines[0], *header(models, netlist), *lines[1:], ""])


def levels(edge):
    return (0.0, VDD) if edge == "rise" else (VDD, 0.0)


def probe(instance, output):
    def node(net):
        if net == "clk":
            return "v(stage_clk)"
        if net == "win":
            return f"v({output})"
        return f"v({instance}.{net})"
    return node


def delay(name, source, source_edge, target, target_edge):
    return (f"meas tran {name} trig {source} val={VDD / 2} {source_edge}=1 "
            f"targ {target} val={VDD / 2} {target_edge}=1")


def slew(name, node, edge):
    first, second = (0.1, 0.9) if edge == "rise" else (0.9, 0.1)
    return f"meas tran {name} trig {node} val={VDD * first} {edge}=1 targ {node} val={VDD * second} {edge}=1"


def stage_deck(netlist, models):
    text = Path(netlist).read_text()
    ports, _ = subcircuit(text, CELL)
    isolated = CHAIN[1:]

    lines = [f"* {CELL} stage delays at {PROCESS}", *header(models, netlist)]
    lines += [cut(text, CELL, stage.source) for stage in isolated]
    lines += ["vstage_pwr stage_pwr 0 {vdd}",
              f"vstage_clk stage_clk 0 pwl(0 0 {START:.6e} 0 {START + CLOCK_RAMP:.6e} {VDD})",
              f"xstage_full {nodes(ports, 'stage_clk', 'stage_win')} {CELL}",
              f"cstage_win stage_win 0 {LOAD:.6e}"]
    for stage in isolated:
        first, _ = levels(stage.source_edge)
        lines += [
            f"vstage_{stage.source} stage_drive_{stage.source} 0 pwl(0 {first} 1 {first})",
            f"xstage_{stage.source} {nodes(ports, 'stage_pwr', f'stage_win_{stage.source}')} "
            f"stage_drive_{stage.source} {CELL}_cut_{stage.source}",
            f"cstage_win_{stage.source} stage_win_{stage.source} 0 {LOAD:.6e}",
        ]
    lines += [".control", "set num_threads=1"]

    # PROBED STAGES
    lines.append(f"tran 2p {STOP:.6e}")
    node = probe("xstage_full", "stage_win")
    for prefix, stages in (("chain", CHAIN), ("open", OPENING)):
        for stage in stages:
            lines.append(delay(f"{prefix}_{stage.name}", node(stage.source), stage.source_edge,
                               node(stage.target), stage.target_edge))
    lines.append(slew("slew_c1", node("c1"), "fall"))

    # ISOLATED STAGES
    # Each stage's drive is set from the slew measured just before, so the stages run one
    # transient each, in chain order.
    for stage, following in zip(isolated, isolated[1:] + (None,)):
        first, last = levels(stage.source_edge)
        node = probe(f"xstage_{stage.source}", f"stage_win_{stage.source}")
        lines += [
            f"let ramp_end = {START:.6e} + slew_{stage.source} / 0.8",
            f"alter @vstage_{stage.source}[pwl] = [ 0 {first} {START:.6e} {first} $&ramp_end {last} ]",
            f"tran 2p {STOP:.6e}",
            delay(f"alone_{stage.name}", f"v(stage_drive_{stage.source})", stage.source_edge,
                  node(stage.target), stage.target_edge),
        ]
        if following is not None:
            lines.append(slew(f"slew_{stage.target}", node(stage.target), stage.target_edge))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNNING

def simulate(netlist=NETLIST, bench=BENCH, folder=RUN, models=None, ngspice="ngspice"):
    """The bench and the stages in one ngspice process, each circuit loaded in turn."""
    for path, what in ((netlist, "extracted netlist"), (bench, "bench")):
        if not Path(path).is_file():
            raise WindowError(f"the {what} {path} is missing")
    models = models or kit.spice_models()
    program = shutil.which(ngspice)
    if program is None:
        raise WindowError(f"cannot start ngspice: {ngspice} is not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.sp").write_text(bench_deck(netlist, bench, models))
    (folder / "stages.sp").write_text(stage_deck(netlist, models))
    (folder / "check.sp").write_text("\n".join([
        f"* {CELL} window check", ".control", "set num_threads=1",
        "source bench.sp", "source stages.sp", f"echo {DONE}", ".endc", ".end", ""]))
    environment = dict(os.environ)
    environment.pop("SPICE_SCRIPTS", None)
    try:
        result = subprocess.run([program, "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=GUARD_SECONDS, env=environment)
    except subprocess.TimeoutExpired:
        raise WindowError(f"ngspice did not finish in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0:
        raise WindowError(f"ngspice exited {result.returncode}, see {folder / 'ngspice.out'}")
    return log


def figures(log, names):
    trouble = [line.strip() for line in log.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise WindowError(f"ngspice reported: {trouble[0]}")
    if DONE not in log:
        raise WindowError("the run stopped before its end")
    found = {}
    for name in names:
        lines = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", log, re.MULTILINE)
        if not lines:
            raise WindowError(f"{name} was not printed")
        if len(lines) > 1:
            raise WindowError(f"{name} was printed {len(lines)} times")
        words = lines[0].split()
        if not words or not NUMBER.fullmatch(words[0]):
            raise WindowError(f"{name} is garbled: {lines[0].strip()!r}")
        number = float(words[0])
        if not math.isfinite(number):
            raise WindowError(f"{name} is {number}")
        found[name] = number
    return found


def stage_names():
    return ([f"chain_{stage.name}" for stage in CHAIN] + [f"open_{stage.name}" for stage in OPENING]
            + [f"alone_{stage.name}" for stage in CHAIN[1:]])


def widths(found):
    """Window widths in ps: the bench's, and the ones that the probed and isolated stages add up to."""
    opening = sum(found[f"open_{stage.name}"] for stage in OPENING)
    probed = sum(found[f"chain_{stage.name}"] for stage in CHAIN) - opening
    isolated = (found[f"chain_{CHAIN[0].name}"] + sum(found[f"alone_{stage.name}"] for stage in CHAIN[1:])
                - opening)
    return found["width_1_40ns_ps"], probed * 1e12, isolated * 1e12


def within(expected, measured, tolerance):
    if expected <= 0:
        raise WindowError(f"the expected width {expected} is not positive")
    return abs(measured - expected) <= tolerance * expected


# NGSPICE RUN

@pytest.fixture(scope="module")
def log():
    gds.write(CELL, ROOT / "build" / "gds")
    done = subprocess.run(["signoff", "extract", "signoff/gewatch.toml", CELL], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return simulate()


@pytest.fixture(scope="module")
def found(log):
    return figures(log, BENCH_FIGURES + tuple(stage_names()))


def test_stages_print_their_delays(found):
    for stage in CHAIN:
        alone = f"{found[f'alone_{stage.name}'] * 1e12:7.1f}" if stage is not CHAIN[0] else "      -"
        print(f"{stage.name:6} probed {found[f'chain_{stage.name}'] * 1e12:7.1f} ps, isolated {alone} ps")
    for stage in OPENING:
        print(f"{stage.name:6} opening {found[f'open_{stage.name}'] * 1e12:6.1f} ps")
    assert all(found[name] > 0 for name in stage_names())


def test_bench_widths_agree_at_both_periods(found):
    assert found["width_1_4ns_ps"] > 0 and found["width_1_40ns_ps"] > 0
    # The widths are printed to five digits, so the match is recomputed to 0.01 points.
    assert found["match_1_pct"] == pytest.approx(
        100 * abs(found["width_1_4ns_ps"] - found["width_1_40ns_ps"]) / found["width_1_40ns_ps"], abs=0.01)


def test_isolated_stages_predict_the_bench_width(found):
    bench, _, isolated = widths(found)
    print(f"bench {bench:.1f} ps, isolated stages {isolated:.1f} ps, {100 * (isolated / bench - 1):+.1f} %")
    assert within(bench, isolated, STAGE_TOLERANCE)


def test_probed_stages_add_up_to_the_bench_width(found):
    bench, probed, _ = widths(found)
    print(f"bench {bench:.1f} ps, probed stages {probed:.1f} ps, {100 * (probed / bench - 1):+.1f} %")
    assert within(bench, probed, PROBE_TOLERANCE)


# GARBLED AND MISSING MEASUREMENTS

def test_each_figure_missing_from_the_log_fails(log):
    for name in BENCH_FIGURES + tuple(stage_names()):
        cut_log = re.sub(rf"^\s*{re.escape(name)}\s*=.*$", "", log, flags=re.MULTILINE)
        with pytest.raises(WindowError, match=f"{name} was not printed"):
            figures(cut_log, BENCH_FIGURES + tuple(stage_names()))


@pytest.mark.parametrize("value", ["3.2.5", "", "abc", "nan", "inf", "1.0e"])
def test_garbled_width_fails(log, value):
    garbled = re.sub(r"^width_1_40ns_ps = .*$", f"width_1_40ns_ps = {value}", log, flags=re.MULTILINE)
    with pytest.raises(WindowError, match="width_1_40ns_ps"):
        figures(garbled, BENCH_FIGURES)


def test_figure_printed_twice_fails(log):
    with pytest.raises(WindowError, match="printed 2 times"):
        figures(log + "\nmatch_1_pct = 0.5\n", BENCH_FIGURES)


def test_failed_measure_fails(log):
    with pytest.raises(WindowError, match="out of interval"):
        figures("Error: measure  open_1_40ns  (WHEN) : out of interval\n" + log, BENCH_FIGURES)


def test_run_that_stops_early_fails(log):
    with pytest.raises(WindowError, match="stopped before its end"):
        figures(log.replace(DONE, ""), BENCH_FIGURES)


def test_empty_log_fails():
    with pytest.raises(WindowError):
        figures("", BENCH_FIGURES)


# TOLERANCE BORDERS

@pytest.mark.parametrize("tolerance", [STAGE_TOLERANCE, PROBE_TOLERANCE])
def test_tolerance_border_in_both_directions(tolerance):
    bench = 300.0
    for sign in (1, -1):
        assert within(bench, bench * (1 + sign * tolerance * 0.999), tolerance)
        assert not within(bench, bench * (1 + sign * tolerance * 1.001), tolerance)


def test_factor_of_two_is_caught_both_ways():
    for tolerance in (STAGE_TOLERANCE, PROBE_TOLERANCE):
        assert not within(300.0, 600.0, tolerance)
        assert not within(300.0, 150.0, tolerance)
        assert not within(150.0, 300.0, tolerance)


def test_non_positive_bench_width_fails():
    with pytest.raises(WindowError, match="not positive"):
        within(0.0, 0.0, STAGE_TOLERANCE)


# MISSING INPUTS

@pytest.fixture
def inputs(tmp_path):
    netlist, bench = tmp_path / f"{CELL}.spice", tmp_path / "window.sp"
    netlist.write_text(f".subckt {CELL} CLK VGND VNB VPB VPWR WIN\n.ends\n")
    bench.write_text("* window\n.control\n.endc\n.end\n")
    return netlist, bench


def test_missing_netlist_fails(tmp_path, inputs):
    with pytest.raises(WindowError, match="extracted netlist"):
        simulate(netlist=tmp_path / "nokit.spice", bench=inputs[1], folder=tmp_path)


def test_missing_bench_fails(tmp_path, inputs):
    with pytest.raises(WindowError, match="bench"):
        simulate(netlist=inputs[0], bench=tmp_path / "nokit.sp", folder=tmp_path)


def test_missing_ngspice_fails(tmp_path, inputs):
    with pytest.raises(WindowError, match="cannot start ngspice"):
        simulate(*inputs, folder=tmp_path, models=tmp_path / "sky130.lib.spice", ngspice=str(tmp_path / "ngspice"))


def test_model_library_without_the_section_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib ss\n.include corners/ss.spice\n.endl ss\n")
    with pytest.raises(WindowError, match="no section tt"):
        model_lines(library)
    with pytest.raises(WindowError, match="no section nokit"):
        model_lines(library, "nokit")


def test_model_library_with_an_unread_line_fails(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.lib other.spice tt\n.endl tt\n")
    with pytest.raises(WindowError, match="does not read"):
        model_lines(library)


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(WindowError, match="model library"):
        model_lines(tmp_path / "sky130.lib.spice")


def test_bench_without_control_block_fails(tmp_path):
    bench = tmp_path / "window.sp"
    bench.write_text("* title\nvpwr vpwr 0 dc {vdd}\n.end\n")
    with pytest.raises(WindowError, match="no .control"):
        bench_deck(NETLIST, bench, tmp_path / "sky130.lib.spice")


def test_netlist_without_the_cell_fails():
    with pytest.raises(WindowError, match=f"no subcircuit {CELL}"):
        subcircuit(".subckt nokit_inv A Y VPWR VGND\n.ends\n", CELL)


@pytest.mark.parametrize("net", ["stack", "nokit"])
def test_net_that_gates_nothing_fails(log, net):
    with pytest.raises(WindowError, match=f"gate on {net}"):
        cut(NETLIST.read_text(), CELL, net)
