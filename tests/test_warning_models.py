import math
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import pytest

from gewatch import characterise as c
from gewatch import gds, kit, liberty
from gewatch.catalog import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "warning_models"
TYPICAL = liberty.Corner("tt_025C_1v80", "tt", 1.8, 25.0)

# Times are in picoseconds outside the decks and the benches. An arrival is the data pin's 50 %
# crossing less the cell's CLK pin's 50 % crossing.
VDD = TYPICAL.vdd
PERIOD_PS = 4000.0
SOURCE_EDGE_PS = 50.0
SETTLE_PS = 300.0
GRID_PS = 50.0
BEYOND_STEPS = 3
BISECTION_STEPS = 6
RESOLUTION_PS = 1.0
PLACEMENT_PS = 10.0
JUDGED_AWAY_PS = 20.0
# ngspice prints six digits, so a level this close to 90 % of the supply may read either way
PRINTED_V = 1e-4
MODEL_EDGE_NS = 2.0
LOAD = "0.5f"


class MeasurementError(RuntimeError):
    pass


class ModelDisagreement(AssertionError):
    pass


@dataclass(frozen=True)
class Pair:
    cell: str
    data: str
    driver: str
    lane: str
    delayed: str | None


FLOP = Pair("ge_wdff_1", "D", "sky130_fd_sc_hd__buf_1", "flop_lane", "xdut.dd")
DETECTOR = Pair("ge_wdet_1", "DD", "sky130_fd_sc_hd__buf_4", "detector_lane", None)
EDGES = ("rise", "fall")
PHASES = {1: "walk down", 2: "walk up", 3: "first border", 4: "last border"}


@dataclass(frozen=True)
class Run:
    edge: str
    phase: int
    requested: float
    arrival: float
    warned: bool


def flag_ps():
    return c.flag_time(TYPICAL, spec(FLOP.cell).pulses[0]) * 1e12


# WARNING JUDGE
def judge_lines():
    """Control lines run in a transient's own plot. They leave good at 1 when WARN stays above 90 % of
    the supply from t_flag before CLK's 50 % fall until the fall, and the three levels that it took."""
    return [
        "let clock_fall = -1",
        "meas tran clock_fall when v(clk)=$&half fall=1",
        "if clock_fall < 0",
        '  echo "error: CLK does not fall at the cell\'s pin"',
        "  quit 1",
        "end",
        "let start = clock_fall - flag",
        "let held = -1",
        "let at_start = -1",
        "let at_fall = -1",
        # A minimum sees only the time points inside its span, so both ends are read as well
        "meas tran held min v(warn) from=$&start to=$&clock_fall",
        "meas tran at_start find v(warn) at=$&start",
        "meas tran at_fall find v(warn) at=$&clock_fall",
        "let good = 0",
        "if held >= set_level",
        "  if at_start >= set_level",
        "    if at_fall >= set_level",
        "      let good = 1",
        "    end",
        "  end",
        "end",
    ]


def control_settings(flag):
    return [
        "set num_threads=1",
        f"let rail = {VDD}",
        "let half = rail / 2",
        f"let set_level = {c.HIGH_SHARE} * rail",
        f"let flag = {flag * 1e-12:.6e}",
    ]


def judged(taken, levels, where):
    """ngspice's verdict, checked against the three levels that it printed. A level out of the supply's
    reach is a measure that failed."""
    for level in levels:
        if not -0.25 * VDD <= level <= 1.25 * VDD:
            raise MeasurementError(f"{where}: WARN level {level} V is a failed measure")
    margin = min(levels) - c.HIGH_SHARE * VDD
    if abs(margin) > PRINTED_V and (margin > 0) != taken:
        raise MeasurementError(f"{where}: ngspice took {int(taken)} where its levels give {int(margin > 0)}")
    return taken


# TRANSISTOR DECK
def pair_deck(pair, netlists, flag):
    generator, cell = netlists["ge_wwgen_1"], netlists[pair.cell]
    nodes = {"CLK": "clk", pair.data: "data", "WIN": "win", "WARN": "warn", "Q": "q", "VPWR": "vdd", "VPB": "vdd",
             "VGND": "0", "VNB": "0"}
    rail, edge, high = VDD, SOURCE_EDGE_PS * 1e-12, PERIOD_PS / 2 * 1e-12
    lines = [
        f"* {pair.cell} behind ge_wwgen_1 among kit cells, warned arrivals of {pair.data}",
        f'.lib "{kit.spice_models()}" {TYPICAL.process}',
        f'.include "{kit.standard_cells()}"',
        f'.include "{Path(generator).resolve()}"',
        f'.include "{Path(cell).resolve()}"',
        f".temp {TYPICAL.temp}",
        ".options reltol=1e-4",
        f".param clock_at=1n data_at=5e-10 from=0 to={rail}",
        f"vsupply vdd 0 {rail}",
        f"vclock clock_source 0 pwl(0 0 {{clock_at}} 0 {{clock_at+{edge}}} {rail} {{clock_at+{high}}} {rail} "
        f"{{clock_at+{high + edge}}} 0)",
        f"vdata data_source 0 pwl(0 {{from}} {{data_at}} {{from}} {{data_at+{edge}}} {{to}})",
        "xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_1",
        f"xdata data_source 0 0 vdd vdd data {pair.driver}",
        f"xgenerator {' '.join(nodes[port] for port in c.ports(generator, 'ge_wwgen_1'))} ge_wwgen_1",
        f"xdut {' '.join(nodes[port] for port in c.ports(cell, pair.cell))} {pair.cell}",
        f"cwarn warn 0 {LOAD}",
    ]
    if pair.cell == FLOP.cell:
        lines.append(f"cq q 0 {LOAD}")
    delayed = f"v({pair.delayed})" if pair.delayed else "v(data)"
    lines += [
        ".control",
        *control_settings(flag),
        f"let edge = {edge:.6e}",
        f"let high = {high:.6e}",
        f"let settle = {SETTLE_PS * 1e-12:.6e}",
        f"let grid = {GRID_PS * 1e-12:.6e}",
        f"let beyond = {BEYOND_STEPS}",
        f"let steps = {BISECTION_STEPS}",
        "foreach rising 1 0",
        "  setplot const",
        "  if $rising = 1",
        "    let from = 0",
        "    let to = rail",
        "    set name = rise",
        "  else",
        "    let from = rail",
        "    let to = 0",
        "    set name = fall",
        "  end",
        "  alterparam from = $&from",
        "  alterparam to = $&to",
        "",
        # The data edge settles a quarter period before the clock edge. The run gives both drivers'
        # delays, the window at WIN and the flop's delay from D to DD.
        "  * REFERENCE RUN",
        "  let clock_at = settle + high / 2",
        "  let data_at = settle",
        "  let stop = clock_at + high + 3e-10",
        "  alterparam clock_at = $&clock_at",
        "  alterparam data_at = $&data_at",
        "  reset",
        "  tran 1p $&stop 0 2p",
        "  let clock_pin = -1",
        "  let clock_fall = -1",
        "  let data_pin = -1",
        "  let open_at = -1",
        "  let shut_at = -1",
        "  let delayed_at = -1",
        "  meas tran clock_pin when v(clk)=$&half rise=1",
        "  meas tran clock_fall when v(clk)=$&half fall=1",
        "  meas tran data_pin when v(data)=$&half cross=1",
        "  meas tran open_at when v(win)=$&half rise=1",
        "  meas tran shut_at when v(win)=$&half fall=1",
        f"  meas tran delayed_at when {delayed}=$&half cross=1",
    ]
    for name, what in (("clock_pin", "CLK does not rise at the cell's pin"), ("clock_fall", "CLK does not fall"),
                       ("data_pin", "the data pin does not switch"), ("open_at", "the window does not open"),
                       ("shut_at", "the window does not close"), ("delayed_at", "the delayed data does not switch")):
        lines += [f"  if {name} < 0", f'    echo "error: {what} in the reference run"', "    quit 1", "  end"]
    lines += [
        "  let clock_delay = clock_pin - (clock_at + edge / 2)",
        "  let fall_delay = clock_fall - (clock_at + high + edge / 2)",
        "  let data_delay = data_pin - (data_at + edge / 2)",
        "  let open = open_at - clock_pin",
        "  let shut = shut_at - clock_pin",
        "  let buffer = delayed_at - data_pin",
    ]
    carried = ("clock_delay", "fall_delay", "data_delay", "open", "shut", "buffer")
    lines += [f"  set {name} = $&{name}" for name in carried]
    lines += ["  setplot const", *[f"  let {name} = ${name}" for name in carried],
              *[f"  let {name}_ps = {name} * 1e12" for name in carried],
              '  echo "REFERENCE $name ' + " ".join(f"$&{name}_ps" for name in carried) + '"',
              "  destroy all"]

    # The search starts from the grid arrival whose delayed data crosses 50 % in the middle of the
    # window, walks the grid down and then up until it has passed BEYOND_STEPS unwarned arrivals,
    # and bisects the outer border on each side. Its phases run in reverse order in the loop, so
    # that each iteration takes at most one of them.
    lines += [
        "",
        "  * SEARCH",
        "  let anchor = grid * floor(((open + shut) / 2 - buffer) / grid + 0.5)",
        "  let arrival = anchor",
        "  let first = anchor",
        "  let last = anchor",
        "  let phase = 1",
        "  let runs = 0",
        "  let misses = 0",
        "  let count = 0",
        "  let pass = 0",
        "  let fail = 0",
        "  while phase < 5",
        "    setplot const",
        "    let clock_at = settle",
        "    if arrival < 0",
        "      let clock_at = settle - arrival",
        "    end",
        "    let data_at = clock_at + clock_delay + arrival - data_delay",
        "    let stop = clock_at + high + edge / 2 + fall_delay + 2e-11",
        "    alterparam clock_at = $&clock_at",
        "    alterparam data_at = $&data_at",
        "    reset",
        "    tran 1p $&stop 0 2p",
        "    let clock_pin = -1",
        "    let data_pin = -1",
        "    meas tran clock_pin when v(clk)=$&half rise=1",
        "    meas tran data_pin when v(data)=$&half cross=1",
        "    if clock_pin < 0",
        '      echo "error: CLK does not rise at the cell\'s pin"',
        "      quit 1",
        "    end",
        "    if data_pin < 0",
        '      echo "error: the data pin does not switch"',
        "      quit 1",
        "    end",
        *[f"    {line}" for line in judge_lines()],
        "    let measured_ps = (data_pin - clock_pin) * 1e12",
        "    set good = $&good",
        "    set measured_ps = $&measured_ps",
        "    set held = $&held",
        "    set at_start = $&at_start",
        "    set at_fall = $&at_fall",
        "    setplot const",
        "    destroy all",
        "    let good = $good",
        "    let requested_ps = arrival * 1e12",
        '    echo "RUN $name $&phase $&requested_ps $measured_ps $good $held $at_start $at_fall"',
        "    let runs = runs + 1",
        "",
        "    * LAST BORDER",
        "    if phase = 4",
        "      if good = 1",
        "        let pass = arrival",
        "      else",
        "        let fail = arrival",
        "      end",
        "      let count = count + 1",
        "      let arrival = (pass + fail) / 2",
        "      if count = steps",
        "        let phase = 5",
        "      end",
        "    end",
        "",
        "    * FIRST BORDER",
        "    if phase = 3",
        "      if good = 1",
        "        let pass = arrival",
        "      else",
        "        let fail = arrival",
        "      end",
        "      let count = count + 1",
        "      let arrival = (pass + fail) / 2",
        "      if count = steps",
        "        let phase = 4",
        "        let count = 0",
        "        let pass = last",
        "        let fail = last + grid",
        "        let arrival = (pass + fail) / 2",
        "      end",
        "    end",
        "",
        "    * WALK UP",
        "    if phase = 2",
        "      if good = 1",
        "        let last = arrival",
        "        let misses = 0",
        "      else",
        "        let misses = misses + 1",
        "      end",
        "      let arrival = arrival + grid",
        "      if misses = beyond",
        "        let phase = 3",
        "        let pass = first",
        "        let fail = first - grid",
        "        let arrival = (pass + fail) / 2",
        "      end",
        "      if arrival > high",
        '        echo "error: the search still warns half a period after the edge"',
        "        quit 1",
        "      end",
        "    end",
        "",
        "    * WALK DOWN",
        "    if phase = 1",
        "      if good = 1",
        "        let first = arrival",
        "        let misses = 0",
        "      else",
        "        if runs = 1",
        '          echo "error: no warning with the delayed data in the middle of the window"',
        "          quit 1",
        "        end",
        "        let misses = misses + 1",
        "      end",
        "      let arrival = arrival - grid",
        "      if misses = beyond",
        "        let phase = 2",
        "        let misses = 0",
        "        let arrival = anchor + grid",
        "      end",
        "      if arrival < -high",
        '        echo "error: the search still warns half a period before the edge"',
        "        quit 1",
        "      end",
        "    end",
        "  end",
        "end",
        "echo DONE",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# TRANSISTOR LOG
RUN_LINE = re.compile(rf"^RUN (rise|fall) ([1-4]) ({c.NUMBER}) ({c.NUMBER}) ([01])" + rf" ({c.NUMBER})" * 3 + "$")
REFERENCE_LINE = re.compile(rf"^REFERENCE (rise|fall)((?: {c.NUMBER}){{6}})$")
REFERENCE_NAMES = ("clock_delay", "fall_delay", "data_delay", "open", "shut", "buffer")


def number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text} is no number")
    return value


def parse_log(log, where):
    """The reference figures and the runs of each data edge, checked for a whole search."""
    lines = [line.strip() for line in log.splitlines()]
    if "DONE" not in lines:
        raise MeasurementError(f"{where}: the run stopped before its end")
    references, runs = {}, []
    for line in lines:
        if line.startswith("REFERENCE"):
            match = REFERENCE_LINE.match(line)
            if not match:
                raise MeasurementError(f"{where}: garbled line '{line}'")
            values = [number(text, where) for text in match.group(2).split()]
            references[match.group(1)] = dict(zip(REFERENCE_NAMES, values))
        elif line.startswith("RUN"):
            match = RUN_LINE.match(line)
            if not match:
                raise MeasurementError(f"{where}: garbled line '{line}'")
            edge, phase, requested, arrival, good, *levels = match.groups()
            warned = judged(good == "1", [number(level, where) for level in levels], f"{where} '{line}'")
            runs.append(Run(edge, int(phase), number(requested, where), number(arrival, where), warned))
    for edge in EDGES:
        if edge not in references:
            raise MeasurementError(f"{where}: no reference run for the {edge} edge")
        for phase in (3, 4):
            found = sum(1 for run in runs if run.edge == edge and run.phase == phase)
            if found != BISECTION_STEPS:
                raise MeasurementError(f"{where}: {found} runs of the {edge} edge's {PHASES[phase]}, "
                                       f"not {BISECTION_STEPS}")
    return references, runs


def borders(runs, edge, where):
    """The first and the last warned arrival of one data edge, each the middle of its final bracket."""
    ordered = sorted((run for run in runs if run.edge == edge), key=lambda run: run.arrival)
    warned = [k for k, run in enumerate(ordered) if run.warned]
    if not warned:
        raise MeasurementError(f"{where}: no {edge} arrival warns")
    low, high = warned[0], warned[-1]
    if low == 0 or high == len(ordered) - 1:
        raise MeasurementError(f"{where}: the {edge} search ends inside the warning region")
    found = []
    for warned_at, unwarned_at in ((ordered[low].arrival, ordered[low - 1].arrival),
                                   (ordered[high].arrival, ordered[high + 1].arrival)):
        if abs(warned_at - unwarned_at) > RESOLUTION_PS:
            raise MeasurementError(f"{where}: the {edge} border between {unwarned_at:.1f} and {warned_at:.1f} ps "
                                   f"is not bisected to {RESOLUTION_PS} ps")
        found.append((warned_at + unwarned_at) / 2)

    # The grid reaches BEYOND_STEPS steps past the outermost warned grid arrival on each side
    grid = [run for run in ordered if run.phase in (1, 2)]
    warned_grid = [run.requested for run in grid if run.warned]
    reach = BEYOND_STEPS * GRID_PS - RESOLUTION_PS
    if min(run.requested for run in grid) > min(warned_grid) - reach or \
            max(run.requested for run in grid) < max(warned_grid) + reach:
        raise MeasurementError(f"{where}: the {edge} grid does not reach {BEYOND_STEPS * GRID_PS:.0f} ps past "
                               f"the warning region")
    return tuple(found)


def disagreements(runs, found, verdicts):
    """Arrivals further than JUDGED_AWAY_PS from every border of their edge whose model verdict differs."""
    wrong = []
    for run, model in zip(runs, verdicts):
        if all(abs(run.arrival - border) > JUDGED_AWAY_PS for border in found[run.edge]) and model != run.warned:
            wrong.append((run, model))
    return sorted(wrong, key=lambda item: (item[0].edge, item[0].arrival))


# MODEL BENCH
def model_bench(pair, runs, flag):
    lines = ["`timescale 1ns / 1fs", "module bench;", "    reg clk = 1'b0;", "",
             "    initial begin",
             f"        #({MODEL_EDGE_NS}) clk = 1'b1;",
             f"        #({PERIOD_PS / 2e3}) clk = 1'b0;",
             "        #(1.0) $display(\"DONE\");",
             "        $finish;",
             "    end", ""]
    for lane, run in enumerate(runs):
        lines.append(f"    {pair.lane} #(.LANE({lane}), .EDGE_AT({MODEL_EDGE_NS}), .ARRIVAL({run.arrival / 1e3:.6f}), "
                     f".RISING({int(run.edge == 'rise')}), .FLAG({flag / 1e3:.7f})) lane_{lane} (.CLK(clk));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def parse_model(output, count, where):
    if "DONE" not in output.split("\n"):
        raise MeasurementError(f"{where}: the simulation stopped before its end")
    verdicts = {}
    for line in output.splitlines():
        if line.startswith("LANE"):
            match = re.fullmatch(r"LANE (\d+) WARNED ([01])", line)
            if not match:
                raise MeasurementError(f"{where}: garbled line '{line}'")
            verdicts[int(match.group(1))] = match.group(2) == "1"
    missing = [lane for lane in range(count) if lane not in verdicts]
    if missing or len(verdicts) != count:
        raise MeasurementError(f"{where}: lanes {missing} gave no verdict")
    return [verdicts[lane] for lane in range(count)]


def model_verdicts(pair, runs, models, folder, flag):
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "bench.v"
    bench.write_text(model_bench(pair, runs, flag))
    command = [tool("iverilog"), "-g2012", "-gspecify", "-s", "bench", "-o", str(folder / "sim"), str(bench),
               str(CASES / "lanes.v"), *map(str, models)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    simulated = subprocess.run([tool("vvp"), "-n", str(folder / "sim")], capture_output=True, text=True, timeout=300)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    return parse_model(simulated.stdout, len(runs), f"{pair.cell} model")


def shipped_models(pair):
    return [ROOT / "verilog" / "ge_wwgen_1.v", ROOT / "verilog" / f"{pair.cell}.v"]


# HAND-MADE WAVEFORMS
# Each case is a WARN waveform that passes 90 % of the supply at a given time and levels out at a
# given share of it, with the verdict that the judge must give. A time of None is 1 ns, and any
# other is in picoseconds against CLK's fall less t_flag, with CLK falling at FALL_PS.
FALL_PS = 2200.0
JUDGE_CASES = {
    "just_over_90_percent": (None, 0.901, True),
    "just_under_90_percent": (None, 0.899, False),
    "set_just_before_the_flag_time": (-1.0, 1.0, True),
    "set_just_after_the_flag_time": (1.0, 1.0, False),
}


def judge_deck(flag):
    lines = ["* warning judge on hand-made waveforms",
             f".param cross=1e-9 level={VDD}",
             f"vclock clk 0 pwl(0 0 2e-10 0 2.2e-10 {VDD} {FALL_PS - 10}p {VDD} {FALL_PS + 10}p 0)",
             # A WARN that ends at the supply passes 90 % of it at cross
             "vwarn warn 0 pwl(0 0 {cross-9e-12} 0 {cross+1e-12} {level})",
             "rclock clk 0 1meg", "rwarn warn 0 1meg",
             ".control", *control_settings(flag)]
    for name, (offset, share, _) in JUDGE_CASES.items():
        cross = 1000.0 if offset is None else FALL_PS - flag + offset
        lines += [f"alterparam cross={cross * 1e-12:.6e}", f"alterparam level={share * VDD:.6f}", "reset",
                  f"tran 1p {FALL_PS + 100}p 0 1p", *judge_lines(),
                  f'echo "JUDGED {name} $&good $&held $&at_start $&at_fall"', "destroy all"]
    lines += ["echo DONE", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.fixture(scope="module")
def judged_by_hand(tmp_path_factory):
    log = c.run(c.Job("warning_judge", TYPICAL.name, "judge", tmp_path_factory.mktemp("judge"), judge_deck(flag_ps())))
    if "DONE" not in log.split():
        raise MeasurementError("judge: the run stopped before its end")
    found = {}
    for match in re.finditer(rf"^JUDGED (\w+) ([01]) ({c.NUMBER}) ({c.NUMBER}) ({c.NUMBER})$", log, re.MULTILINE):
        levels = [float(level) for level in match.groups()[2:]]
        found[match.group(1)] = judged(match.group(2) == "1", levels, match.group(0))
    return found


@pytest.mark.parametrize("case", JUDGE_CASES)
def test_judge_on_hand_made_warning(judged_by_hand, case):
    assert judged_by_hand[case] == JUDGE_CASES[case][2]


@pytest.mark.parametrize("pair", [FLOP, DETECTOR], ids=lambda pair: pair.cell)
def test_model_judge_on_stand_in_cells(pair, tmp_path):
    # The stand-ins raise WARN 1 ns after the data edge, so these arrivals set it 1 ps before and
    # 1 ps after CLK's fall less t_flag
    flag = flag_ps()
    latest = PERIOD_PS / 2 - flag - 1000.0
    runs = [Run("rise", 1, 0.0, latest - 1.0, True), Run("fall", 1, 0.0, latest + 1.0, False),
            Run("rise", 1, 0.0, PERIOD_PS / 2 + 100.0, False)]
    verdicts = model_verdicts(pair, runs, [CASES / "standin_cells.v"], tmp_path, flag)
    assert verdicts == [True, False, False]


# PARSING
def synthetic_log(first=(-344.2, -343.6), last=(178.1, 178.7), edges=EDGES, done=True):
    """A log of a whole search whose outer borders lie inside the given (unwarned, warned) and (warned,
    unwarned) brackets, in the order that the deck runs."""
    lines = ["Circuit: probe"]
    for edge in edges:
        lines.append(f"REFERENCE {edge} 100.0 110.0 80.0 122.0 453.0 222.0")
        arrivals = []
        for phase, step in ((1, -GRID_PS), (2, GRID_PS)):
            at, misses = (0.0 if phase == 1 else GRID_PS), 0
            while misses < BEYOND_STEPS:
                arrivals.append((phase, at))
                misses = 0 if first[1] <= at <= last[0] else misses + 1
                at += step
        arrivals += [(3, first[k % 2]) for k in range(BISECTION_STEPS)]
        arrivals += [(4, last[k % 2]) for k in range(BISECTION_STEPS)]
        for phase, at in arrivals:
            level = VDD if first[1] <= at <= last[0] else 0.01
            lines.append(f"RUN {edge} {phase} {at:.3f} {at:.3f} {int(level == VDD)} {level} {level} {level}")
    if done:
        lines.append("DONE")
    return "\n".join(lines)


def test_complete_log_gives_both_borders():
    references, runs = parse_log(synthetic_log(), "probe")
    assert references["rise"]["open"] == 122.0
    assert borders(runs, "rise", "probe") == pytest.approx((-343.9, 178.4))
    assert borders(runs, "fall", "probe") == pytest.approx((-343.9, 178.4))


def test_log_without_its_end_fails():
    with pytest.raises(MeasurementError, match="stopped before its end"):
        parse_log(synthetic_log(done=False), "probe")


def test_empty_log_fails():
    with pytest.raises(MeasurementError, match="stopped before its end"):
        parse_log("", "probe")


def test_garbled_run_fails():
    log = synthetic_log().replace("RUN rise 1 0.000 0.000", "RUN rise 1 0.000 0.0x0", 1)
    with pytest.raises(MeasurementError, match="garbled"):
        parse_log(log, "probe")


def test_garbled_reference_fails():
    log = synthetic_log().replace("REFERENCE fall 100.0", "REFERENCE fall nan", 1)
    with pytest.raises(MeasurementError, match="garbled|no number"):
        parse_log(log, "probe")


def test_failed_measure_fails():
    log = re.sub(r"^(RUN rise 1 0\.000 0\.000 1 \S+ )\S+", r"\1-1", synthetic_log(), count=1, flags=re.MULTILINE)
    with pytest.raises(MeasurementError, match="failed measure"):
        parse_log(log, "probe")


def test_verdict_that_ngspice_took_otherwise_fails():
    log = re.sub(r"^(RUN rise 1 0\.000 0\.000) 1", r"\1 0", synthetic_log(), count=1, flags=re.MULTILINE)
    with pytest.raises(MeasurementError, match="ngspice took 0"):
        parse_log(log, "probe")


@pytest.mark.parametrize("taken", [True, False])
def test_level_printed_at_90_percent_keeps_the_verdict_of_ngspice(taken):
    assert judged(taken, [VDD, c.HIGH_SHARE * VDD, VDD], "probe") == taken


def test_edge_without_its_search_fails():
    with pytest.raises(MeasurementError, match="no reference run for the fall edge"):
        parse_log(synthetic_log(edges=("rise",)), "probe")


def test_missing_bisection_step_fails():
    lines = synthetic_log().splitlines()
    lines.remove(next(line for line in lines if line.startswith("RUN fall 4")))
    with pytest.raises(MeasurementError, match="5 runs of the fall edge's last border"):
        parse_log("\n".join(lines), "probe")


def test_border_left_wider_than_the_resolution_fails():
    _, runs = parse_log(synthetic_log(first=(-346.0, -343.6)), "probe")
    with pytest.raises(MeasurementError, match="not bisected"):
        borders(runs, "rise", "probe")


def test_search_that_never_leaves_the_region_fails():
    _, runs = parse_log(synthetic_log(), "probe")
    inside = [run for run in runs if run.edge == "rise" and run.warned]
    with pytest.raises(MeasurementError, match="ends inside the warning region"):
        borders(inside, "rise", "probe")


def test_arrivals_near_a_border_are_not_judged():
    found = {"rise": (-344.0, 178.0), "fall": (-183.0, 241.0)}
    runs = [Run("rise", 1, 0.0, -360.0, False), Run("rise", 1, 0.0, -365.0, False), Run("rise", 1, 0.0, 0.0, True),
            Run("fall", 1, 0.0, 230.0, True), Run("fall", 1, 0.0, 300.0, False)]
    wrong = disagreements(runs, found, [True, True, False, False, True])
    assert [(run.edge, run.arrival, model) for run, model in wrong] == [("fall", 300.0, True), ("rise", -365.0, True),
                                                                         ("rise", 0.0, False)]


def test_model_output_missing_a_lane_fails():
    with pytest.raises(MeasurementError, match=r"lanes \[1\]"):
        parse_model("LANE 0 WARNED 1\nLANE 2 WARNED 0\nDONE\n", 3, "probe")


def test_garbled_model_output_fails():
    with pytest.raises(MeasurementError, match="garbled"):
        parse_model("LANE 0 WARNED 1\nLANE 1 WARNED z\nDONE\n", 2, "probe")


def test_unfinished_model_output_fails():
    with pytest.raises(MeasurementError, match="stopped before its end"):
        parse_model("LANE 0 WARNED 1\n", 1, "probe")


# TRANSISTORS AGAINST MODELS
@pytest.fixture(scope="module")
def netlists():
    names = ("ge_wwgen_1", FLOP.cell, DETECTOR.cell)
    for name in names:
        gds.write(name, ROOT / "build" / "gds")
    done = subprocess.run(["signoff", "extract", "signoff/gewatch.toml", *names], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in names}


@pytest.fixture(scope="module")
def transistors(netlists, tmp_path_factory):
    """Runs and borders of both pairs, from two ngspice processes that run side by side."""
    flag = flag_ps()
    folder = tmp_path_factory.mktemp("warning_models")
    pairs = (FLOP, DETECTOR)
    jobs = [c.Job(pair.cell, TYPICAL.name, "warned_arrivals", folder / pair.cell, pair_deck(pair, netlists, flag))
            for pair in pairs]
    started = time.monotonic()
    logs = c.run_all(jobs, workers=2, report=lambda line, flush: print(line))
    found = {}
    for pair, log in zip(pairs, logs):
        references, runs = parse_log(log, pair.cell)
        found[pair.cell] = (references, runs, {edge: borders(runs, edge, pair.cell) for edge in EDGES})
    count = sum(len(runs) + len(references) for references, runs, _ in found.values())
    print(f"the transistor searches took {time.monotonic() - started:.0f} s and {count} transients")
    return found


@pytest.mark.parametrize("pair", [FLOP, DETECTOR], ids=lambda pair: pair.cell)
def test_transistor_borders_are_bisected(transistors, pair):
    references, runs, found = transistors[pair.cell]
    for edge in EDGES:
        reference = references[edge]
        first, last = found[edge]
        count = sum(1 for run in runs if run.edge == edge) + 1
        delay = f", t_buf {reference['buffer']:.1f} ps" if pair.delayed else ""
        print(f"{pair.cell} {'rising' if edge == 'rise' else 'falling'} {pair.data}: first warned {first:.1f} ps, "
              f"last warned {last:.1f} ps from the rising CLK ({count} transients); WIN {reference['open']:.1f} "
              f"to {reference['shut']:.1f} ps{delay}")
        assert first < last
        # The deck places each data edge from the drivers' delays in the reference run. A delayed data
        # edge near the clock edge couples into CLK and moves the pin's crossing by up to 5 ps, so the
        # borders and the models take the arrival measured in each run.
        for run in runs:
            if run.edge == edge:
                assert run.arrival == pytest.approx(run.requested, abs=PLACEMENT_PS)


@pytest.mark.parametrize("pair", [FLOP, DETECTOR], ids=lambda pair: pair.cell)
def test_models_warn_where_the_transistors_do(transistors, pair, tmp_path):
    _, runs, found = transistors[pair.cell]
    verdicts = model_verdicts(pair, runs, shipped_models(pair), tmp_path, flag_ps())
    wrong = disagreements(runs, found, verdicts)
    judged_runs = sum(1 for run in runs
                      if all(abs(run.arrival - border) > JUDGED_AWAY_PS for border in found[run.edge]))
    words = {True: "a warning", False: "none"}
    listed = [f"{'rising' if run.edge == 'rise' else 'falling'} {pair.data} at {run.arrival:.1f} ps: "
              f"{words[run.warned]} on the transistors, {words[model]} in the model" for run, model in wrong]
    print(f"{pair.cell}: {len(wrong)} of {judged_runs} judged arrivals disagree")
    if wrong:
        raise ModelDisagreement(f"{pair.cell} with ge_wwgen_1: {len(wrong)} of {judged_runs} arrivals disagree\n"
                                + "\n".join(listed))
