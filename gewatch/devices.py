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

SWEEP_WIDTHS = (0.42, 0.5, 0.55, 0.64, 0.65, 0.75, 0.84, 1.0, 1.26, 2.0)
SWEEP_LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.45, 0.5, 0.6, 0.8, 1.0, 2.0)

BEGIN = "GEWATCH BEGIN"
END = "GEWATCH END"
NO_CHECK = "GEWATCH NOMODCHECK"

_CURRENT = re.compile(r"^vsize(\d+)#branch\s*=\s*(\S+)\s*$")
_CHECKING = re.compile(r"^Checking parameters for BSIM.* model xsize(\d+):")
_FATAL = re.compile(r"^Fatal:\s*(.*?)\.?\s*$")
_INSTANCE = re.compile(r"device instance m\.xsize(\d+)\.")
_SETUP = re.compile(r"Could not find include file|Unable to (?:open|find)|[Cc]an(?:'|no)t (?:open|find)|"
                    r"No such file|[Uu]nknown subckt|[Uu]nknown subcircuit|could not find a valid modelname|"
                    r"Unknown model type|^Error on line|Undefined parameter|Too (?:few|many) parameters")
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


def sweep_sizes(widths=SWEEP_WIDTHS, lengths=SWEEP_LENGTHS, models=MODELS):
    return [Size(model, w, l) for model in models for w in widths for l in lengths]


# DECK

def deck(sizes, corner, models):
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

    branches = " ".join(f"vsize{index}#branch" for index in range(1, len(sizes) + 1))
    lines += [".control",
              "if $?ng_nomodcheck",
              f"echo {NO_CHECK}",
              "end",
              f"echo {BEGIN}",
              "op",
              f"print {branches}",
              f"echo {END}",
              ".endc",
              ".end"]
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
    if not any(line.strip() == BEGIN for line in lines):
        raise DeviceError(f"ngspice log has no line {BEGIN!r}")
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

    # A check block begins with its model line and holds the Fatal lines that belong to it.
    refused, block = {}, None
    for line in lines:
        stripped = line.strip()
        checking = _CHECKING.match(stripped)
        if checking:
            block = int(checking[1])
            continue
        fatal = _FATAL.match(stripped)
        if fatal and block is not None:
            refused.setdefault(block, []).append(fatal[1])
            continue
        instance = _INSTANCE.search(stripped)
        if instance:
            index = int(instance[1])
            refused.setdefault(index, [])
            block = None
    for index in refused:
        if not 1 <= index <= count:
            raise DeviceError(f"ngspice names a device xsize{index} that the deck does not have")
    refused = {index: "fatal BSIM4 parameter error: " + "; ".join(messages) if messages else "fatal model error"
               for index, messages in refused.items()}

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


def _halves(sizes):
    middle = len(sizes) // 2
    return [part for part in (sizes[:middle], sizes[middle:]) if part]


def survey(devices, corner_list, root=None, models=None, ngspice="ngspice", jobs=None, build=BUILD):
    """Outcome of every size at every corner, as {corner: [Outcome]} in the order of the sizes.

    All sizes of a corner share one ngspice run. A run that fails is split: a size that ngspice
    names is run alone, and the rest in two halves, until each size has a verdict of its own.
    """
    sizes = unique_sizes(devices)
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
        folder = Path(build) / corner.process
        folder.mkdir(parents=True, exist_ok=True)
        if corner.process not in {other.process for other in folders}:
            for old in [*folder.glob("*.spice"), *folder.glob("*.log"), *folder.glob("bsim4*.out")]:
                old.unlink()
            (folder / ".spiceinit").write_text(START_UP)
        folders[corner] = folder

    # Every run settles a size or splits its batch, so a corner needs fewer than 3 runs a size.
    limit = sum(3 * len(sizes) + 1 for _ in corner_list)
    verdicts = {corner: {} for corner in corner_list}
    pending = [(corner, tuple(sizes)) for corner in corner_list]
    runs, names = 0, {corner: 0 for corner in corner_list}
    named_in_batch = set()
    with ThreadPoolExecutor(jobs or os.cpu_count() or 1) as pool:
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

            following = []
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
                    named = [batch[index - 1] for index in sorted(run.refused)]
                    rest = [size for size in batch if size not in named]
                    named_in_batch.update((corner, size) for size in named)
                    following += [(corner, (size,)) for size in named]
                    following += [(corner, tuple(part)) for part in _halves(rest)]
            pending = following

    return {corner: [verdicts[corner][size] for size in sizes] for corner in corner_list}


def operating_points(devices, process, temperature=25.0, **options):
    """Outcome of every size at one process corner and temperature, in the order of the sizes."""
    corner = Corner(process, float(temperature))
    return survey(devices, [corner], **options)[corner]


# SWEEP

def sweep(processes=("tt", "ss"), jobs=None, build=BUILD):
    return survey(sweep_sizes(), corners(processes), jobs=jobs, build=build)


def sweep_table(found):
    """One row for each model and width, one column for each length; R marks a refusal."""
    columns = [corner for corner in found]
    lines = []
    for corner in columns:
        refused = {outcome.size for outcome in found[corner] if not outcome.accepted}
        lines.append(f"{corner}: {len(refused)} of {len(found[corner])} sizes refused")
        lines.append(f"{'model':<14} {'w':>5}  " + " ".join(f"{length:>5g}" for length in SWEEP_LENGTHS))
        for model in MODELS:
            for width in SWEEP_WIDTHS:
                marks = ["R" if Size(model, width, length) in refused else "." for length in SWEEP_LENGTHS]
                lines.append(f"{model:<14} {width:>5g}  " + " ".join(f"{mark:>5}" for mark in marks))
        lines.append("")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.devices",
                                     description="Simulate an operating point of every device size that the generator emits.")
    parser.add_argument("--corner", action="append", choices=PROCESSES, help="process corner (default tt and ss)")
    parser.add_argument("--sweep", action="store_true", help="check the sweep grid instead of the emitted sizes")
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
