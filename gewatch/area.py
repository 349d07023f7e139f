import argparse
import re
import sys
import tomllib
from pathlib import Path

# The specification's area rows name the cell's placed area. signoff measures the
# bounding box of every drawn layer instead, so this check reads the LEF SIZE.

_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)
_MACRO = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)


class AreaError(ValueError):
    pass


def lef_size(path):
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"no LEF file {path}")
    text = path.read_text()
    macros = _MACRO.findall(text)
    sizes = _SIZE.findall(text)
    if len(macros) != 1 or len(sizes) != 1:
        raise AreaError(f"{path} must hold one MACRO with one SIZE, found {len(macros)} and {len(sizes)}")
    try:
        width, height = float(sizes[0][0]), float(sizes[0][1])
    except ValueError:
        raise AreaError(f"{path} has an unreadable SIZE {sizes[0]}") from None
    if width <= 0 or height <= 0:
        raise AreaError(f"{path} has a SIZE that is not positive")
    return macros[0], width, height


def area_bounds(limits):
    path = Path(limits)
    if not path.is_file():
        raise AreaError(f"no limits file {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AreaError(f"{path} is not valid TOML: {error}") from None
    bounds = {}
    for row in table.get("spec", []):
        figure = row.get("figure", "")
        if not figure.endswith(".area_um2") or row.get("stretch"):
            continue
        if "max" not in row:
            raise AreaError(f"area row {row.get('name')} has no max")
        bounds[figure[:-len(".area_um2")]] = float(row["max"])
    if not bounds:
        raise AreaError(f"{path} has no binding area row")
    return bounds


def judge(cells, lef_folder, limits):
    """One (cell, area, bound) for each cell; raises on the first that cannot be judged."""
    bounds = area_bounds(limits)
    results = []
    for cell in cells:
        if cell not in bounds:
            raise AreaError(f"the specification has no binding area row for {cell}")
        name, width, height = lef_size(Path(lef_folder) / f"{cell}.lef")
        if name != cell:
            raise AreaError(f"lef/{cell}.lef describes {name}")
        results.append((cell, round(width * height, 6), bounds[cell]))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.area")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--limits", default="signoff/gewatch.limits.toml")
    args = parser.parse_args(argv)
    try:
        results = judge(args.cells, args.lef, args.limits)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 2
    missed = 0
    for cell, area, bound in results:
        verdict = "pass" if area <= bound else "FAIL"
        missed += verdict == "FAIL"
        print(f"{verdict} {cell}: {area:.4f} um2 (at most {bound})")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
