import argparse
import sys
from pathlib import Path

from .cells import GENERATORS, build


def write(name, folder):
    built = build(name)
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = __import__("klayout.db", fromlist=["db"]).SaveLayoutOptions()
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
