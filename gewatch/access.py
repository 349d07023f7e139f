import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import lef
from .primitives import nm


class AccessError(ValueError):
    pass


def landings():
    """The met1 landing of one mcon, as (width, height), in both orientations."""
    size, side, end = nm("mcon.size"), nm("met1.mcon_enclosure"), nm("met1.mcon_enclosure_one")
    return [(size + 2 * side, size + 2 * end), (size + 2 * end, size + 2 * side)]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found.merged()


def layer_boxes(ports, layer):
    return [box for port in ports if port.layer == layer for box in port.boxes]


def access(macro):
    """Where a router may put an mcon on each signal pin: the centres that keep the cut inside the pin's
    li1 and its met1 landing, in one orientation or the other, the met1 spacing from every met1 of the cell."""
    metal = region(layer_boxes(macro.obstructions, "met1")
                   + [box for pin in macro.pins for box in layer_boxes(pin.ports, "met1")])
    half, spacing = nm("mcon.size") // 2, nm("met1.spacing")
    # Every shape sits on the 5 nm grid, so a margin one nanometre short of each rule keeps an
    # exact fit as a sliver of centres and still drops anything a grid step short.
    slack = 1
    found = {}
    for pin in macro.pins:
        if pin.use != "SIGNAL":
            continue
        local = region(layer_boxes(pin.ports, "li1"))
        if local.is_empty():
            raise AccessError(f"{macro.name}: pin {pin.name} has no li1 shape")
        centres = local.sized(slack - half)
        free = db.Region()
        for width, height in landings():
            free += centres - metal.sized(spacing + width // 2 - slack, spacing + height // 2 - slack)
        found[pin.name] = free.merged()
    if not found:
        raise AccessError(f"{macro.name} has no signal pin")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.access")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cells", default="cells", help="folder of the CDL files")
    args = parser.parse_args(argv)
    blocked = 0
    for gds in args.gds:
        name = Path(gds).stem
        try:
            macro = lef.build_macro(gds, Path(args.cells) / f"{name}.cdl", name)
            found = access(macro)
        except (lef.LefError, AccessError) as error:
            print(f"access: {error}", file=sys.stderr)
            return 2
        for pin, free in sorted(found.items()):
            verdict = "pass" if not free.is_empty() else "FAIL"
            blocked += free.is_empty()
            print(f"{verdict} {name}/{pin}: {free.area() / 1e6:.4f} um2 of mcon centres")
    return 1 if blocked else 0


if __name__ == "__main__":
    sys.exit(main())
