import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import lef
from .primitives import nm

# Every shape sits on the 5 nm grid, so a margin one nanometre short of each rule keeps an exact fit
# as a sliver of centres and still drops anything a grid step short.
SLACK = 1


class AccessError(ValueError):
    pass


@dataclass(frozen=True)
class Room:
    mcon: db.Region
    via: db.Region


def landings(cut="mcon", metal="met1"):
    """The landing of one cut on a metal, as (width, height), in both orientations. The wider
    enclosure goes on two opposite sides, so that every corner has one side that keeps it."""
    size = nm(f"{cut}.size")
    side, end = nm(f"{metal}.{cut}_enclosure"), nm(f"{metal}.{cut}_enclosure_one")
    return [(size + 2 * side, size + 2 * end), (size + 2 * end, size + 2 * side)]


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found.merged()


def layer_boxes(ports, layer):
    return [box for port in ports if port.layer == layer for box in port.boxes]


def keep_out(metal, width, height, spacing):
    """The metal grown so that a width x height box centred outside it keeps the spacing."""
    # Region.sized reads two integers as a size and a mode, so the mode goes in whenever the two
    # directions differ.
    return metal.sized(spacing + width // 2 - SLACK, spacing + height // 2 - SLACK, 2)


def inside(outline, width, height):
    return outline.sized(SLACK - width // 2, SLACK - height // 2, 2)


def access(macro):
    """Where a router may reach each signal pin. The mcon centres keep the cut inside the pin's li1
    and its met1 landing, in one orientation or the other, the met1 spacing from every met1 of the
    cell. The via centres keep the via's met1 landing inside the cell and clear of its met1, joined
    to an mcon landing over met1 of the least width, and its met2 landing clear of the cell's met2."""
    met1 = region(layer_boxes(macro.obstructions, "met1")
                  + [box for pin in macro.pins for box in layer_boxes(pin.ports, "met1")])
    met2 = region(layer_boxes(macro.obstructions, "met2")
                  + [box for pin in macro.pins for box in layer_boxes(pin.ports, "met2")])
    outline = db.Region(db.Box(0, 0, macro.width, macro.height))
    spacing, top_spacing = nm("met1.spacing"), nm("met2.spacing")

    # Free met1 for a router's wire and its via
    wire = nm("met1.width")
    paths = (inside(outline, wire, wire) - keep_out(met1, wire, wire, spacing)).merged()
    vias = db.Region()
    for (width, height), (top_width, top_height) in zip(landings("via"), landings("via", "met2")):
        vias += (inside(outline, width, height) - keep_out(met1, width, height, spacing)
                 - keep_out(met2, top_width, top_height, top_spacing))
    vias.merge()

    # Each signal pin
    half = nm("mcon.size") // 2
    found = {}
    for pin in macro.pins:
        if pin.use != "SIGNAL":
            continue
        local = region(layer_boxes(pin.ports, "li1"))
        if local.is_empty():
            raise AccessError(f"{macro.name}: pin {pin.name} has no li1 shape")
        centres = local.sized(SLACK - half)
        mcon = db.Region()
        for width, height in landings():
            mcon += centres - keep_out(met1, width, height, spacing)
        mcon.merge()
        found[pin.name] = Room(mcon, (vias & paths.interacting(mcon)).merged())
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
        for pin, room in sorted(found.items()):
            verdict = "FAIL" if room.mcon.is_empty() or room.via.is_empty() else "pass"
            blocked += verdict == "FAIL"
            print(f"{verdict} {name}/{pin}: {room.mcon.area() / 1e6:.6f} um2 of mcon centres, "
                  f"{room.via.area() / 1e6:.6f} um2 of via centres")
    return 1 if blocked else 0


if __name__ == "__main__":
    sys.exit(main())
