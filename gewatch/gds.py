import argparse
import sys
from pathlib import Path

import klayout.db as db

from .cells import GENERATORS, build
from .primitives import DBU


def read(gds, error):
    """The layout of a GDS file drawn at the library's database unit; a missing file, an
    unreadable one or another unit raises error."""
    path = Path(gds)
    if not path.is_file():
        raise error(f"GDS file {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as problem:
        raise error(f"cannot read GDS file {path}: {problem}") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise error(f"{path}: database unit is {layout.dbu} um, expected {DBU} um")
    return layout


def write(name, folder):
    built = build(name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    built.layout.write(str(path), options)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.gds")
    parser.add_argument("cells", nargs="*", help="cells to write; all drawn cells by default")
    parser.add_argument("-o", "--output", default="build/gds")
    args = parser.parse_args(argv)
    for name in args.cells or sorted(GENERATORS):
        print(write(name, args.output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
