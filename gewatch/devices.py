import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit

MODELS = ("nfet_01v8", "pfet_01v8_hvt", "pfet_01v8")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PREFIX = "sky130_fd_pr__"
SUPPLY = 1.8
BUILD = Path(__file__).resolve().parent.parent / "build" / "devices"

# The guard only turns a hung ngspice into an error. The operating point itself is bounded by
# the iteration counts in OPTIONS, so no result ever depends on the machine's speed.
GUARD_SECONDS = 900
OPTIONS = ".option seed=1 itl1=100 gminsteps=10 srcsteps=10"

# ngspice must not inherit ng_nomodcheck from the kit's spinit or from signoff's start-up file,
# because that setting skips the BSIM4 parameter check and lets a refused size simulate.
START_UP = "set ngbehavior=hsa\nset num_threads=1\nunset ng_nomodcheck\n"

BEGIN = "GEWATCH BEGIN"
END = "GEWATCH END"
NO_CHECK = "GEWATCH NOMODCHECK"
HSPICE_MODE = "Compatibility modes selected: hs a"
PRINT_GROUP = 50

_CURRENT = re.compile(r"^vsize(\d+)#branch\s*=\s*(\S+)\s*$")
_CHECKING = re.compile(r"^Checking parameters for BSIM.* model xsize(\d+):")
_FATAL = re.compile(r"^Fatal:\s*(.*?)\.?\s*$")
_INSTANCE = re.compile(r"device instance m\.xsize(\d+)\.")
_SETUP = re.compile(r"Could not find include file|Unable to (?:open|find)|[Cc]an(?:'|no)t (?:open|find)|"
                    r"No such file|[Uu]nknown subckt|[Uu]nknown subcircuit|could not find a valid modelname|"
                    r"Unknown model type|^Error on line|Undefined parameter|Too (?:few|many) parameters|"
                    r"section definition .* not found|fatal error in ngspice")
_TROUBLE = re.compile(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                      r"singular matrix|stepping failed|[Nn]o convergence|Warning from checkvalid")


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Size:
    model: str
    w: float
    l: float

    def __str__(self):
        return f"{self.model} w={self.w:g} l={self.l:g}"


@dataclass(frozen=True)
class Corner:
    process: str
    temperature: float = 25.0

    def __str__(self):
        return f"{self.process} {self.temperature:g} C"

    @property
    def tag(self):
        return f"{self.temperature:g}C".replace("-", "m")


@dataclass(frozen=True)
class Outcome:
    size: Size
    corner: Corner
    accepted: bool
    message: str = ""
    current: float = math.nan

    def line(self):
        size = f"{self.size.model:<14} w={self.size.w:<5g} l={self.size.l:<5g}"
        if self.accepted:
            return f"{self.corner.process} {self.corner.temperature:>4g} C  {size}  accepted  {self.current * 1e6:9.2f} uA"
        return f"{self.corner.process} {self.corner.temperature:>4g} C  {size}  REFUSED   {self.message}"


@dataclass
class Run:
    currents: dict
    refused: dict
    trouble: str = ""


# CORNERS

# The spec judges tt at 25 C and ss at 100 C, and its low-supply rows at ss and -40 C. The other
# processes have no spec corner, so they are checked at 25 C.
TEMPERATURES = {"tt": (25.0,), "ss": (100.0, -40.0), "ff": (25.0,), "sf": (25.0,), "fs": (25.0,)}


def corners(processes):
    found = []
    for process in processes:
        if process not in TEMPERATURES:
            raise DeviceError(f"unknown process corner {process!r}, expected one of {', '.join(PROCESSES)}")
        found += [Corner(process, temperature) for temperature in TEMPERATURES[process]]
    return found


# SIZES

def size_of(device):
    if isinstance(device, Size):
        model, w, l = device.model, device.w, device.l
    elif isinstance(device, tuple):
        model, w, l = device
    else:
        model, w, l = device.model, device.w, device.l
    model = model[len(PREFIX):] if model.startswith(PREFIX) else model
    if model not in MODELS:
        raise DeviceError(f"device model {model!r} is not one of {', '.join(MODELS)}")
    w, l = round(float(w), 4), round(float(l), 4)
    if not (w > 0 and l > 0):
        raise DeviceError(f"{model} has no positive size: w={w} l={l}")
    return Size(model, w, l)


def unique_sizes(devices):
    return list(dict.fromkeys(size_of(device) for device in devices))


def emitted_sizes():
    from . import cells
    return unique_sizes(device for cell in cells.build_all() for device in cell.devices)


# DECK

def deck(sizes, corner, models):
    # ngspice checks the model parameters at a circuit's first analysis and not again after a
    # change of temperature, so each run holds one temperature.
    lines = [f"* gewatch device sizes at {corner}",
             f".lib {models} {corner.process}",
             f".temp {corner.temperature:g}",
             OPTIONS]

    # Each size is diode connected on its own source, so the source's current is the device's.
    for index, size in enumerate(sizes, 1):
        lines.append(f"* {size}")
        if size.model.startswith("n"):
            lines.append(f"vsize{index} drain{index} 0 {SUPPLY:g}")
            lines.append(f"xsize{index} drain{index} drain{index} 0 0 {PREFIX}{size.model} w={size.w:g} l={size.l:g}")
        else:
            lines.append(f"vsize{index} source{index} 0 {SUPPLY:g}")
            lines.append(f"xsize{index} 0 0 source{index} source{index} {PREFIX}{size.model} w={size.w:g} l={size.l:g}")

    lines += [".control",
              "if $?ng_nomodcheck",
              f"echo {NO_CHECK}",
              "end",
              f"echo {BEGIN}",
              "op"]

    # ngspice's print takes a limited number of vectors
    for first in range(1, len(sizes) + 1, PRINT_GROUP):
        last = min(first + PRINT_GROUP, len(sizes) + 1)
        lines.append("print " + " ".join(f"vsize{index}#branch" for index in range(first, last)))
    lines += [f"echo {END}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# LOG

def parse(text, count):
    """Currents, named refusals and any unattributed trouble of a deck of count sizes."""
    lines = text.splitlines()
    if NO_CHECK in text:
        raise DeviceError("ngspice ran with ng_nomodcheck set, so the model parameter check was skipped")
    for line in lines:
        if _SETUP.search(line):
            raise DeviceError(f"ngspice could not load the deck: {line.strip()}")
    if HSPICE_MODE not in text:
        raise DeviceError(f"ngspice did not read the start-up file: log has no {HSPICE_MODE!r}")
    if not any(line.strip() == BEGIN for line in lines):
        raise DeviceError(f"ngspice stopped before the run: log has no line {BEGIN!r}")
    if not any(line.strip() == END for line in lines):
        raise DeviceError(f"ngspice log has no line {END!r}, so the run stopped early")

    currents = {}
    for line in lines:
        match = _CURRENT.match(line.strip())
        if not match:
            continue
        index = int(match[1])
        if not 1 <= index <= count or index in currents:
            raise DeviceError(f"ngspice log has an unexpected current line: {line.strip()}")
        try:
            currents[index] = float(match[2])
        except ValueError:
            raise DeviceError(f"ngspice log has a current that is no number: {line.strip()}") from None
    if currents and len(currents) != count:
        raise DeviceError(f"ngspice log gives {len(currents)} currents for {count} sizes")

    # A check block opens with its model line and collects Fatal lines. ngspice then names the
    # device it stops on, and only that name attributes the block's lines to a size.
    refused, block, fatals = {}, None, []
    for line in lines:
        stripped = line.strip()
        checking = _CHECKING.match(stripped)
        fatal = _FATAL.match(stripped)
        instance = _INSTANCE.search(stripped)
        if checking:
            block, fatals = int(checking[1]), []
        elif fatal:
            fatals.append(fatal[1])
        elif instance:
            index = int(instance[1])
            if not 1 <= index <= count:
                raise DeviceError(f"ngspice names a device xsize{index} that the deck does not have")
            messages = fatals if block == index else []
            refused[index] = "fatal BSIM4 parameter error: " + "; ".join(messages) if messages else "fatal model error"
            block, fatals = None, []

    troubles = [line.strip() for line in lines if _TROUBLE.search(line)]
    if not currents and not troubles:
        raise DeviceError("ngspice log has neither currents nor an error")
    strange = [index for index, value in currents.items() if not math.isfinite(value)]
    if strange:
        troubles.append(f"no finite current for {len(strange)} sizes")
    return Run(currents, refused, "; ".join(dict.fromkeys(troubles))[:300])


def complete(run, count):
    return len(run.currents) == count and not run.refused and not run.trouble


# RUNS

def _simulate(folder, name, sizes, corner, models, ngspice):
    path = folder / f"{name}.spice"
    path.write_text(deck(sizes, corner, models))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        done = subprocess.run([ngspice, "-b", path.name], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=GUARD_SECONDS)
    except FileNotFoundError:
        raise DeviceError(f"cannot start ngspice ({ngspice})") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"ngspice on {path} did not finish within {GUARD_SECONDS} s") from None
    text = done.stdout + "\n" + done.stderr
    path.with_suffix(".log").write_text(text)
    if done.returncode < 0:
        raise DeviceError(f"ngspice on {path} was stopped by signal {-done.returncode}")
    try:
        return parse(text, len(sizes))
    except DeviceError as error:
        raise DeviceError(f"{path.with_suffix('.log')}: {error}") from None


def _split(sizes, parts):
    parts = min(parts, len(sizes))
    return [tuple(sizes[part * len(sizes) // parts:(part + 1) * len(sizes) // parts]) for part in range(parts)]


def survey(devices, corner_list, root=None, models=None, ngspice="ngspice", jobs=None, build=BUILD, label=None):
    """Outcome of every size at every corner, as {corner: [Outcome]} in the order of the sizes.

    All sizes of a corner share one ngspice run. A run that fails is split: a size that ngspice
    names is run alone, and the rest in parts, until each size has a verdict of its own.
    """
    sizes = unique_sizes(devices)
    corner_list = list(dict.fromkeys(corner_list))
    if not sizes:
        raise DeviceError("no device sizes to simulate")
    if models is None:
        try:
            models = kit.spice_models(root=root)
        except kit.KitError as error:
            raise DeviceError(f"cannot load the device models: {error}") from None
    models = Path(models)
    if not models.is_file():
        raise DeviceError(f"device model library {models} is missing")
    if shutil.which(ngspice) is None:
        raise DeviceError(f"cannot start ngspice: {ngspice} is not on this machine")

    folders = {}
    for corner in corner_list:
        if corner.process not in PROCESSES:
            raise DeviceError(f"unknown process corner {corner.process!r}, expected one of {', '.join(PROCESSES)}")
        folder = Path(build) / corner.process / (label or "")
        folder.mkdir(parents=True, exist_ok=True)
        if corner.process not in {other.process for other in folders}:
            for old in [*folder.glob("*.spice"), *folder.glob("*.log"), *folder.glob("bsim4*.out")]:
                old.unlink()
            (folder / ".spiceinit").write_text(START_UP)
        folders[corner] = folder

    # Every run settles a size or splits its batch, so no corner needs more runs than this.
    limit = len(corner_list) * (3 * len(sizes) + 1)
    verdicts = {corner: {} for corner in corner_list}
    pending = [(corner, tuple(sizes)) for corner in corner_list]
    runs, names = 0, {corner: 0 for corner in corner_list}
    named_in_batch = set()
    workers = jobs or os.cpu_count() or 1
    with ThreadPoolExecutor(workers) as pool:
        while pending:
            if runs + len(pending) > limit:
                raise DeviceError(f"device check needs more than {limit} ngspice runs")
            futures = []
            for corner, batch in pending:
                names[corner] += 1
                name = f"{corner.tag}_{names[corner]:03d}"
                futures.append(pool.submit(_simulate, folders[corner], name, batch, corner, models, ngspice))
            results = [future.result() for future in futures]
            runs += len(pending)

            failed = []
            for (corner, batch), run in zip(pending, results):
                if complete(run, len(batch)):
                    if len(batch) == 1 and (corner, batch[0]) in named_in_batch:
                        raise DeviceError(f"{batch[0]} at {corner} was refused among others and accepted alone")
                    for index, size in enumerate(batch, 1):
                        verdicts[corner][size] = Outcome(size, corner, True, current=run.currents[index])
                elif len(batch) == 1:
                    message = run.refused.get(1) or run.trouble or "no operating point"
                    verdicts[corner][batch[0]] = Outcome(batch[0], corner, False, message)
                else:
                    failed.append((corner, batch, run))

            # Failed batches share the pool, so each is cut into as many parts as leaves it full.
            parts = max(2, workers // max(1, len(failed)))
            pending = []
            for corner, batch, run in failed:
                named = [batch[index - 1] for index in sorted(run.refused)]
                rest = [size for size in batch if size not in named]
                named_in_batch.update((corner, size) for size in named)
                pending += [(corner, (size,)) for size in named]
                pending += [(corner, part) for part in _split(rest, parts)]

    return {corner: [verdicts[corner][size] for size in sizes] for corner in corner_list}


def operating_points(devices, process, temperature=25.0, **options):
    """Outcome of every size at one process corner and temperature, in the order of the sizes."""
    corner = Corner(process, float(temperature))
    return survey(devices, [corner], **options)[corner]


# SWEEP GRIDS

SWEEP_WIDTHS = (0.42, 0.5, 0.55, 0.64, 0.65, 0.75, 0.84, 1.0, 1.26, 2.0)
SWEEP_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.45, 0.5, 0.6, 0.8, 1.0, 2.0)

# The three models share bins that end at these widths and lengths. A bin parameter varies as
# a/L + b/W + c/(L W), so one that turns negative inside a bin does so at a corner of it too.
# Each corner is taken on both sides, 5 nm apart, as a size on the border may fall in either bin.
BIN_WIDTHS = (0.42, 0.545, 0.55, 0.555, 0.995, 1.0, 1.005, 2.0)
BIN_LENGTHS = (0.15, 0.175, 0.18, 0.185, 0.245, 0.25, 0.255, 0.495, 0.5, 0.505, 0.995, 1.0, 1.005, 2.0)


def steps(first, last, step=0.005):
    return tuple(round(first + step * index, 3) for index in range(round((last - first) / step) + 1))


# Each refused region on the 5 nm grid, with accepted sizes on every side
BORDERS = (
    ("pfet_01v8_hvt", steps(0.42, 0.47), steps(0.40, 0.63)),
    ("pfet_01v8_hvt", steps(0.93, 1.04), steps(0.46, 0.52)),
)


def grid(widths, lengths, models=MODELS):
    return [Size(model, w, l) for model in models for w in widths for l in lengths]


def sweep_sizes():
    sizes = grid(SWEEP_WIDTHS, SWEEP_LENGTHS) + grid(BIN_WIDTHS, BIN_LENGTHS)
    for model, widths, lengths in BORDERS:
        sizes += grid(widths, lengths, (model,))
    return unique_sizes(sizes)


def sweep(processes=("tt", "ss"), jobs=None, build=BUILD):
    return survey(sweep_sizes(), corners(processes), jobs=jobs, build=build)


def sweep_table(found):
    """The brief grid at each corner, a row for each model and width; R marks a refusal."""
    lines = []
    for corner, outcomes in found.items():
        refused = {outcome.size for outcome in outcomes if not outcome.accepted}
        lines.append(f"{corner}: {len(refused)} of {len(outcomes)} sizes refused")
        lines.append(f"{'model':<14} {'w':>5}  " + " ".join(f"{length:>5g}" for length in SWEEP_LENGTHS))
        for model in MODELS:
            for width in SWEEP_WIDTHS:
                marks = ["R" if Size(model, width, length) in refused else "." for length in SWEEP_LENGTHS]
                lines.append(f"{model:<14} {width:>5g}  " + " ".join(f"{mark:>5}" for mark in marks))
        lines.append("")
    return "\n".join(lines)


def refused_rows(found):
    """Runs of refused lengths at one model, width and process, over every temperature swept.

    A run ends at the first swept length that every temperature accepts, so a row never spans an
    accepted size. Returns (model, w, l_min, l_max, process, message) in the order of REFUSED.
    """
    verdicts = {}
    for corner, outcomes in found.items():
        for outcome in outcomes:
            key = (outcome.size.model, outcome.size.w, corner.process)
            refusals = verdicts.setdefault(key, {})
            if not outcome.accepted:
                refusals.setdefault(outcome.size.l, []).append(outcome.message)
            else:
                refusals.setdefault(outcome.size.l, [])

    rows = []
    for (model, width, process), refusals in sorted(verdicts.items()):
        run = []
        for length in sorted(refusals) + [None]:
            if length is not None and refusals[length]:
                run.append(length)
                continue
            if run:
                messages = [message for length in run for message in refusals[length]]
                rows.append((model, width, run[0], run[-1], process, _summary(messages)))
            run = []
    return rows


def _summary(messages):
    names = []
    for message in messages:
        for name in re.findall(r"(\w+) = \S+ is (?:negative|not positive)", message):
            if name not in names:
                names.append(name)
    if not names:
        return messages[0]
    return "fatal BSIM4 parameter error, negative " + " and ".join(sorted(names))


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.devices",
                                     description="Simulate an operating point of every device size that the generator emits.")
    parser.add_argument("--corner", action="append", choices=PROCESSES, help="process corner (default tt and ss)")
    parser.add_argument("--sweep", action="store_true",
                        help="check the sweep grid instead of the emitted sizes (about 15 minutes on 8 cores)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at a time (default: all cores)")
    arguments = parser.parse_args(argv)
    processes = arguments.corner or ["tt", "ss"]

    try:
        sizes = sweep_sizes() if arguments.sweep else emitted_sizes()
        found = survey(sizes, corners(processes), jobs=arguments.jobs)
    except (DeviceError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if arguments.sweep:
        print(sweep_table(found))
        for row in refused_rows(found):
            print("Refused({!r}, {}, {}, {}, {!r}, {!r}),".format(*row))
    refused = 0
    for outcomes in found.values():
        for outcome in outcomes:
            if not arguments.sweep or not outcome.accepted:
                print(outcome.line())
            refused += not outcome.accepted
    print(f"{refused} refused of {sum(len(outcomes) for outcomes in found.values())} size checks")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
