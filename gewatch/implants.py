import argparse
import sys
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import klayout.db as db

from . import kit
from .gds import read
from .layers import layer
from .primitives import DBU, ROW_HEIGHT, nm

# Neither the kit's KLayout deck nor Magic checks how far nsdm and psdm reach past the
# diffusion and taps they dope, since Magic derives the implants from its own layers. This
# check stands in for rules nsd.5a and psd.5a, in each cell and in abutted rows.

RULES = (("nsd.5a", "nsdm", "psdm"), ("psd.5a", "psdm", "nsdm"))
KIT_NEIGHBOURS = (
    "sky130_fd_sc_hd__tapvpwrvgnd_1",
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__dfxtp_1",
)
FLIPS = {"N": db.Trans.R0, "FN": db.Trans.M90}

# Pairs stand four rows apart, each pair with its flipped copy above it, sharing VPWR.
BLOCK_PITCH = 4 * ROW_HEIGHT


class ImplantError(RuntimeError):
    pass


@dataclass(frozen=True)
class Miss:
    rule: str
    cell: str
    x: int
    y: int
    where: str = ""

    def __str__(self):
        place = f" {self.where}" if self.where else ""
        return f"{self.rule}: {self.cell}{place} ({self.x * DBU:.3f}, {self.y * DBU:.3f})"


# LAYOUT INPUT

def read_cell(gds, name=None):
    path = Path(gds)
    layout = read(path, ImplantError)
    if name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise ImplantError(f"{path}: {len(tops)} top cells, expected one")
        return layout, tops[0]
    cell = layout.cell(name)
    if cell is None:
        raise ImplantError(f"{path}: no cell {name}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# CHECK

def misses(layout, cell):
    """Places where an implant reaches less than the rule past a diffusion or tap that it
    dopes, in the cell's own database units. A diffusion's side that butts a tap of the other
    implant, or a tap's that butts such a diffusion, needs no enclosure."""
    enclosure = nm("sdm.diff_enclosure")
    diff = region(layout, cell, "diff")
    tap = region(layout, cell, "tap")
    implants = {name: region(layout, cell, name) for name in ("nsdm", "psdm")}
    found = []
    for rule, own, other in RULES:
        implant = implants[own]
        for shapes, facing in ((diff, tap), (tap, diff)):
            doped = shapes.overlapping(implant)
            butted = facing.overlapping(implants[other]).sized(1)

            # Diffusion outside its implant
            for piece in (doped - implant).each():
                centre = piece.bbox().center()
                found.append(Miss(rule, cell.name, centre.x, centre.y))

            for pair in implant.enclosing_check(doped, enclosure).each():
                if db.Edges([pair.second]).outside_part(butted).is_empty():
                    continue
                centre = pair.bbox().center()
                found.append(Miss(rule, cell.name, centre.x, centre.y))
    return sorted(found, key=lambda miss: (miss.rule, miss.cell, miss.y, miss.x))


# ABUTTED ROWS

def width_of(layout, cell):
    index = layout.find_layer(*layer("areaid.standardc"))
    box = cell.bbox_per_layer(index) if index is not None else db.Box()
    if box.empty() or box.left != 0 or box.bottom != 0 or box.height() != ROW_HEIGHT:
        raise ImplantError(f"{cell.name}: no single-height standard-cell area from the origin")
    return box.width()


def copy_into(target, layout, cell):
    copied = target.create_cell(cell.name)
    copied.copy_tree(cell)
    return copied


def rows(ours, neighbours):
    """A layout of every ordered pair that holds one of ours, in every pair of flips, with the
    same pair mirrored above it on the shared VPWR rail; returns the layout, its top cell and
    each placed instance's name, flip and transformation."""
    target = db.Layout()
    target.dbu = DBU
    top = target.create_cell("rows")
    cells = {}
    for layout, cell in list(ours) + list(neighbours):
        if cell.name in cells:
            raise ImplantError(f"cell {cell.name} is given twice")
        cells[cell.name] = (copy_into(target, layout, cell), width_of(layout, cell))
    own = {cell.name for _, cell in ours}
    placed = []
    block = 0
    for left, right in product(cells, repeat=2):
        if left not in own and right not in own:
            continue
        for left_flip, right_flip in product(FLIPS, repeat=2):
            base = block * BLOCK_PITCH
            x = 0
            for name, flip in ((left, left_flip), (right, right_flip)):
                cell, width = cells[name]
                shift = width if flip == "FN" else 0
                for mirrored in (False, True):
                    trans = db.Trans(x + shift, 0) * FLIPS[flip]
                    if mirrored:
                        trans = db.Trans(0, 2 * ROW_HEIGHT) * db.Trans.M0 * trans
                    trans = db.Trans(0, base) * trans
                    top.insert(db.CellInstArray(cell.cell_index(), trans))
                    flips = ("FS" if flip == "N" else "S") if mirrored else flip
                    placed.append((name, flips, trans, left, right))
                x += width
            block += 1
    return target, top, placed


def row_misses(ours, neighbours):
    """Misses of the abutted rows that neither cell shows alone, each given in the frame of
    the cell that holds it."""
    alone = set()
    for layout, cell in list(ours) + list(neighbours):
        alone.update((miss.rule, miss.cell, miss.x, miss.y) for miss in misses(layout, cell))
    layout, top, placed = rows(ours, neighbours)
    found = {}
    for miss in misses(layout, top):
        point = db.Point(miss.x, miss.y)
        holder = None
        for name, flip, trans, left, right in placed:
            cell = layout.cell(name)
            box = cell.bbox().transformed(trans)
            if box.contains(point):
                holder = (name, flip, trans, left, right)
                break
        if holder is None:
            raise ImplantError(f"{miss} lies in no placed cell")
        name, flip, trans, left, right = holder
        local = trans.inverted() * point
        if (miss.rule, name, local.x, local.y) in alone:
            continue
        where = f"{flip} in the pair {left} | {right}"
        key = (miss.rule, name, local.x, local.y, where)
        found[key] = Miss(miss.rule, name, local.x, local.y, where)
    return sorted(found.values(), key=lambda miss: (miss.rule, miss.cell, miss.y, miss.x, miss.where))


def kit_neighbours(names=KIT_NEIGHBOURS):
    path = kit.kit_file("libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    return [read_cell(path, name) for name in names]


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gewatch.implants")
    parser.add_argument("gds", nargs="+", help="one GDS file a cell, named after its cell")
    parser.add_argument("--rows", action="store_true",
                        help="also abut every pair, with three kit cells, in both flips")
    args = parser.parse_args(argv)
    try:
        ours = [read_cell(path, Path(path).stem) for path in args.gds]
        found = [miss for layout, cell in ours for miss in misses(layout, cell)]
        if args.rows:
            found += row_misses(ours, kit_neighbours())
    except (ImplantError, kit.KitError) as error:
        print(f"implants: {error}", file=sys.stderr)
        return 2
    for miss in found:
        print(miss)
    checked = "cells and abutted rows" if args.rows else "cells"
    print(f"implants: {len(found)} misses of nsd.5a and psd.5a in {len(ours)} {checked}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
