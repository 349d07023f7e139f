from dataclasses import dataclass, field

import klayout.db as db

from .layers import layer
from .rules import refused_anywhere, um

DBU = 0.001
ROW_HEIGHT = 2720
SITE_WIDTH = 460
RAIL_WIDTH = 480
NWELL_BOTTOM = 1305
NWELL_TOP = 2910
NWELL_OVERHANG = 190
HVTP_BOTTOM = 1250
NSDM_TOP = 1015
PSDM_BOTTOM = 1355

MODELS = {"n": "nfet_01v8", "p": "pfet_01v8_hvt", "p_svt": "pfet_01v8"}


class GeometryError(ValueError):
    pass


def nm(name):
    """A rule of the table in database units."""
    return int(round(um(name) / DBU))


@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    gate: str
    x: int


@dataclass
class Canvas:
    layout: db.Layout
    cell: db.Cell
    devices: list = field(default_factory=list)
    npc: db.Region = field(default_factory=db.Region)
    pins: dict = field(default_factory=dict)

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise GeometryError(f"empty {name} box ({x0}, {y0}, {x1}, {y1}) in {self.cell.name}")
        index = self.layout.layer(*layer(name))
        return self.cell.shapes(index).insert(db.Box(x0, y0, x1, y1))

    def text(self, name, string, x, y):
        index = self.layout.layer(*layer(name))
        self.cell.shapes(index).insert(db.Text(string, db.Trans(x, y)))


def new_canvas(name):
    layout = db.Layout()
    layout.dbu = DBU
    return Canvas(layout, layout.create_cell(name))


# PARTS

def mirror(axis):
    """The transformation that mirrors x about a vertical line at axis."""
    return db.Trans(db.Trans.M90, axis, 0)


def place(canvas, part, trans=None):
    """Copy a part drawn on a canvas of its own into canvas through trans, flat.

    Its devices and nitride cuts go along, so that the cell closes over them as if they had
    been drawn in place. Pins are left to the cell.
    """
    trans = db.Trans() if trans is None else trans
    if trans.rot not in (db.Trans.R0.rot, db.Trans.M90.rot) or trans.disp.y != 0:
        raise GeometryError(f"a part is only shifted or mirrored left to right, not {trans}")
    if part.pins:
        raise GeometryError(f"part {part.cell.name} draws pins of its own")
    for index in part.layout.layer_indexes():
        target = canvas.layout.layer(part.layout.get_info(index))
        canvas.cell.shapes(target).insert(part.cell.shapes(index), trans)
    canvas.npc.insert(part.npc.transformed(trans))
    for device in part.devices:
        x = (trans * db.Point(device.x, 0)).x
        canvas.devices.append(Device(device.model, device.w, device.l, device.gate, x))


def moved(box, trans=None):
    """A box given as (x0, y0, x1, y1), through trans."""
    if trans is None:
        return box
    result = trans * db.Box(*box)
    return result.left, result.bottom, result.right, result.top


# CONTACT ARRAYS

def cut_count(span, size, spacing, enclosure):
    """How many cuts of a given size fit in a span with the given enclosure at both ends."""
    if span <= 0 or size <= 0 or spacing <= 0 or enclosure < 0:
        raise GeometryError(f"bad cut span {span}, size {size}, spacing {spacing}, enclosure {enclosure}")
    room = span - 2 * enclosure
    if room < size:
        return 0
    return (room - size) // (size + spacing) + 1


def cut_positions(low, high, size, spacing, enclosure, count=None):
    """Lower edges of cuts centred in [low, high]."""
    most = cut_count(high - low, size, spacing, enclosure)
    if count is None:
        count = most
    if count < 1 or count > most:
        raise GeometryError(f"{count} cuts do not fit between {low} and {high} (room for {most})")
    extent = count * size + (count - 1) * spacing
    start = (low + high - extent) // 2
    return [start + i * (size + spacing) for i in range(count)]


def contact_array(canvas, cut, x0, y0, x1, y1, size, spacing, enclosure_x, enclosure_y, count=None):
    """Cuts in one column or row, centred in a box and kept the enclosures from its edges."""
    if x1 - x0 >= y1 - y0:
        xs = cut_positions(x0, x1, size, spacing, enclosure_x, count)
        ys = cut_positions(y0, y1, size, spacing, enclosure_y, 1)
    else:
        xs = cut_positions(x0, x1, size, spacing, enclosure_x, 1)
        ys = cut_positions(y0, y1, size, spacing, enclosure_y, count)
    for x in xs:
        for y in ys:
            canvas.box(cut, x, y, x + size, y + size)
    return [(x, y) for x in xs for y in ys]


# TRANSISTORS

def contacted_pitch():
    return nm("licon.size") + 2 * nm("licon.gate_spacing") + nm("poly.width")


def diffusion_end():
    """Distance from a gate's edge to the end of the diffusion beyond a contact."""
    return max(nm("licon.gate_spacing") + nm("licon.size") + nm("licon.diff_enclosure"),
               nm("diff.gate_extension"))


def fet_row(canvas, kind, gates, y0, w, x0=None, x1=None, l=None, poly_low=None, poly_high=None):
    """Fingers sharing one diffusion strip.

    gates is a list of (x centre, gate net) in database units. Poly runs from poly_low to
    poly_high, by default just the gate extension beyond the diffusion.
    """
    if kind not in MODELS:
        raise GeometryError(f"unknown device kind {kind!r}")
    if w <= 0:
        raise GeometryError(f"device width {w} is not positive")
    l = nm("poly.width") if l is None else l
    if l < nm("poly.width"):
        raise GeometryError(f"gate length {l} is under the poly width rule")
    if w < nm("diff.width"):
        raise GeometryError(f"device width {w} is under the diffusion width rule")
    if not gates:
        raise GeometryError("a transistor row needs at least one gate")
    model = MODELS[kind]
    if refused_anywhere(model, w * DBU, l * DBU):
        raise GeometryError(f"{model} W={w * DBU} L={l * DBU} is refused by the models")
    centres = sorted(x for x, _ in gates)
    for left, right in zip(centres, centres[1:]):
        if right - left < l + nm("poly.spacing"):
            raise GeometryError(f"gates at {left} and {right} break the poly spacing")
    end = diffusion_end()
    x0 = centres[0] - l // 2 - end if x0 is None else x0
    x1 = centres[-1] + l // 2 + end if x1 is None else x1
    canvas.box("diff", x0, y0, x1, y0 + w)
    extension = nm("poly.gate_extension")
    low = y0 - extension if poly_low is None else poly_low
    high = y0 + w + extension if poly_high is None else poly_high
    for x, net in gates:
        canvas.box("poly", x - l // 2, low, x + l // 2, high)
        canvas.devices.append(Device(model, round(w * DBU, 3), round(l * DBU, 3), net, x))
    return x0, x1


def diff_contacts(canvas, x, y0, y1, count=None):
    """A column of diffusion contacts centred on x between y0 and y1, with its li1 cover."""
    size = nm("licon.size")
    cuts = contact_array(canvas, "licon1", x - size // 2, y0, x + size // 2 + size % 2, y1,
                         size, nm("licon.spacing"), 0, nm("licon.diff_enclosure_one"), count)
    top = cuts[-1][1] + size
    bottom = cuts[0][1]
    return bottom, top


def li_cover(canvas, x0, y0, x1, y1):
    canvas.box("li1", x0, y0, x1, y1)


def poly_contact(canvas, x, y, pad_width=None, reach=None, across=False):
    """Poly pad with one contact centred at (x, y); its nitride cut is added when the cell closes.

    With reach, the pad stretches sideways as far as that x, so that a contact set beside its
    gate still joins the gate's line. Across puts the larger enclosure at the sides, which
    makes the pad lower, for pads stacked one above the other between the rows.
    """
    size = nm("licon.size")
    half = size // 2
    side = nm("licon.poly_enclosure")
    end = nm("licon.poly_enclosure_one")
    if across:
        side, end = end, side
    pad = size + 2 * side if pad_width is None else pad_width
    left, right = x - pad // 2, x + pad // 2
    if reach is not None:
        left, right = min(left, reach), max(right, reach)
    canvas.box("licon1", x - half, y - half, x + half + size % 2, y + half + size % 2)
    canvas.box("poly", left, y - half - end, right, y + half + end)
    grow = nm("npc.licon_enclosure")
    canvas.npc.insert(db.Box(x - half - grow, y - half - grow, x + half + grow, y + half + grow))
    return (x - half, y - half, x + half, y + half)


# STACKS AND TIES

def li_met1_stack(canvas, x, y, met1=True):
    """mcon on li1 at (x, y), with a met1 landing that keeps the one-direction enclosure."""
    size = nm("mcon.size")
    half = size // 2
    canvas.box("mcon", x - half, y - half, x + half, y + half)
    canvas.box("li1", x - half, y - half, x + half, y + half)
    if met1:
        side = nm("met1.mcon_enclosure")
        end = nm("met1.mcon_enclosure_one")
        canvas.box("met1", x - half - side, y - half - end, x + half + side, y + half + end)


def met1_jumper(canvas, points, landings):
    """met1 along a path of centre points, dropping to li1 at each point in landings.

    The path runs only across and up; each corner is filled, and each landing takes the
    larger mcon enclosure along the path, so that the landing stays narrow across it.
    """
    if len(points) < 2:
        raise GeometryError(f"a met1 jumper needs two points, not {points}")
    for first, second in zip(points, points[1:]):
        if first[0] != second[0] and first[1] != second[1]:
            raise GeometryError(f"met1 jumper goes diagonally from {first} to {second}")
    for point in landings:
        if point not in points:
            raise GeometryError(f"landing {point} is not on the met1 jumper")
    size = nm("mcon.size")
    half = size // 2 + nm("met1.mcon_enclosure")
    end = size // 2 + nm("met1.mcon_enclosure_one")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        canvas.box("met1", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    for x, y in landings:
        index = points.index((x, y))
        neighbour = points[index + 1] if index + 1 < len(points) else points[index - 1]
        along_x = neighbour[1] == y
        li_met1_stack(canvas, x, y, met1=False)
        canvas.box("met1", x - (end if along_x else half), y - (half if along_x else end),
                   x + (end if along_x else half), y + (half if along_x else end))


def via_stack(canvas, x, y):
    """via between met1 and met2 at (x, y), each metal kept its one-direction enclosure."""
    size = nm("via.size")
    half = size // 2
    canvas.box("via", x - half, y - half, x - half + size, y - half + size)
    for metal in ("met1", "met2"):
        side = nm(f"{metal}.via_enclosure")
        end = nm(f"{metal}.via_enclosure_one")
        canvas.box(metal, x - half - side, y - half - end, x - half + size + side, y - half + size + end)


def well_tie(canvas, kind, x0, y0, x1, y1):
    """A substrate or n-well tap with its contacts, implant and li1 cover."""
    if kind not in ("n", "p"):
        raise GeometryError(f"unknown tie kind {kind!r}")
    canvas.box("tap", x0, y0, x1, y1)
    size = nm("licon.size")
    enclosure = nm("licon.diff_enclosure_one")
    cuts = contact_array(canvas, "licon1", x0, y0, x1, y1, size, nm("licon.spacing"),
                         enclosure, enclosure)
    implant = nm("sdm.diff_enclosure")
    canvas.box("nsdm" if kind == "n" else "psdm", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
    low = min(y for _, y in cuts)
    high = max(y for _, y in cuts) + size
    left = min(x for x, _ in cuts)
    right = max(x for x, _ in cuts) + size
    canvas.box("li1", left, low - nm("li.licon_enclosure_one"), right, high + nm("li.licon_enclosure_one"))
    return cuts


# PINS AND TEMPLATE

def pin(canvas, name, box, metal="li1"):
    x0, y0, x1, y1 = box
    canvas.box(f"{metal}.pin", x0, y0, x1, y1)
    canvas.text(f"{metal}.label", name, (x0 + x1) // 2, (y0 + y1) // 2)
    canvas.pins[name] = (metal, box)


def via_room(canvas, box):
    """Centre of an mcon inside box whose met1 landing, either way round, keeps the met1
    spacing from all of the cell's met1, or None where there is no such place."""
    size = nm("mcon.size")
    half = size // 2
    x0, y0, x1, y1 = box
    if x1 - x0 < size or y1 - y0 < size:
        raise GeometryError(f"pin box {box} is smaller than a contact")
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("met1")))).merged()
    side = half + nm("met1.mcon_enclosure")
    end = half + nm("met1.mcon_enclosure_one")
    clearance = nm("met1.spacing")
    for x in range(x0 + half, x1 - half + 1, 5):
        for y in range(y0 + half, y1 - half + 1, 5):
            for across, along in ((side, end), (end, side)):
                landing = db.Box(x - across, y - along, x + across, y + along)
                if (db.Region(landing.enlarged(clearance - 1, clearance - 1)) & metal).is_empty():
                    return x, y
    return None


def sites(width):
    if width <= 0 or width % SITE_WIDTH:
        raise GeometryError(f"cell width {width} is not a whole number of sites")
    return width // SITE_WIDTH


def row_template(canvas, width, nsdm_top=NSDM_TOP, psdm_bottom=PSDM_BOTTOM):
    """Rails, wells, implants, threshold layer and markers of a single-height cell."""
    sites(width)
    height = ROW_HEIGHT
    half = RAIL_WIDTH // 2
    canvas.box("met1", 0, -half, width, half)
    canvas.box("met1", 0, height - half, width, height + half)
    li_half = nm("li.width") // 2
    canvas.box("li1", 0, -li_half, width, li_half)
    canvas.box("li1", 0, height - li_half, width, height + li_half)
    for x in range(SITE_WIDTH // 2, width, SITE_WIDTH):
        li_met1_stack(canvas, x, 0, met1=False)
        li_met1_stack(canvas, x, height, met1=False)
    pin(canvas, "VGND", (0, -half, width, half), "met1")
    pin(canvas, "VPWR", (0, height - half, width, height + half), "met1")

    canvas.box("nwell", -NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, NWELL_TOP)
    canvas.box("nsdm", 0, -NWELL_OVERHANG, width, nsdm_top)
    canvas.box("psdm", 0, psdm_bottom, width, NWELL_TOP)
    canvas.box("hvtp", 0, HVTP_BOTTOM, width, height)
    canvas.box("areaid.standardc", 0, 0, width, height)
    canvas.box("prBoundary.boundary", 0, 0, width, height)

    tag = SITE_WIDTH // 2 - nm("licon.size") // 2
    canvas.box("nwell.pin", tag, height - li_half, tag + nm("licon.size"), height + li_half)
    canvas.text("nwell.label", "VPB", SITE_WIDTH // 2, height)
    canvas.box("pwell.pin", tag, -li_half, tag + nm("licon.size"), li_half)
    canvas.text("pwell.label", "VNB", SITE_WIDTH // 2, 0)


# GATE EXTENSION

def gate_extension_faults(canvas):
    """Gates whose diffusion does not run the poly.7 extension past them at their full width.

    Magic's deck checks this rule on nfet_01v8 but not on pfet_01v8_hvt, so every gate is
    checked here. The extension must be plain diffusion, not another gate.
    """
    extension = nm("diff.gate_extension")
    poly = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("poly")))).merged()
    diffusion = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("diff")))).merged()
    source_drain = diffusion - poly
    faults = []
    for gate in (poly & diffusion).each():
        box = gate.bbox()
        if not gate.is_box():
            faults.append(f"gate at {box} is not a rectangle")
            continue
        above = db.Region(db.Box(box.left, box.top, box.right, box.top + 1)) & poly
        below = db.Region(db.Box(box.left, box.bottom - 1, box.right, box.bottom)) & poly
        if above.is_empty() or below.is_empty():
            faults.append(f"gate at {box} does not run across its diffusion vertically")
            continue
        for band in (db.Box(box.left - extension, box.bottom, box.left, box.top),
                     db.Box(box.right, box.bottom, box.right + extension, box.top)):
            if not (db.Region(band) - source_drain).is_empty():
                faults.append(f"diffusion beside the gate at {box} is shorter than {extension} or narrower than the gate")
    return faults


# CLOSING

def close(canvas):
    """Check every gate's diffusion extension, then draw the nitride cuts, joining any two that
    sit closer than the npc spacing rule.

    A cut that ends nearer a cell side than that spacing runs on to the side, as the kit's
    cells draw theirs, so that it merges with a neighbour's cut instead of facing it. A joined
    cut keeps the npc spacing from every diffusion contact: the part near one is cut away, and
    what is left narrower than the npc width goes too.
    """
    faults = gate_extension_faults(canvas)
    if faults:
        raise GeometryError(f"{canvas.cell.name}: " + "; ".join(faults))
    if canvas.npc.is_empty():
        return
    spacing = nm("npc.spacing")
    boxes = [polygon.bbox() for polygon in canvas.npc.merged().each()]
    outline = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("prBoundary.boundary")))).bbox()
    if not outline.empty():
        for i, box in enumerate(boxes):
            left = outline.left if box.left - outline.left < spacing else box.left
            right = outline.right if outline.right - box.right < spacing else box.right
            boxes[i] = db.Box(left, box.bottom, right, box.top)
    joined = True
    while joined:
        joined = False
        for i, first in enumerate(boxes):
            for second in boxes[i + 1:]:
                if first.enlarged(spacing - 1, spacing - 1).overlaps(second):
                    boxes.remove(first)
                    boxes.remove(second)
                    boxes.append(first + second)
                    joined = True
                    break
            if joined:
                break
    cuts = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("licon1"))))
    diffusion = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer("diff"))))
    on_diffusion = cuts & diffusion
    npc = db.Region()
    for box in boxes:
        npc.insert(box)
    npc = (npc - on_diffusion.sized(nm("licon.npc_spacing"))).merged()
    npc = npc.sized(-(spacing // 2)).sized(spacing // 2)
    if not (canvas.npc - npc).is_empty():
        raise GeometryError(f"nitride cut in {canvas.cell.name} comes near a diffusion contact at "
                            f"{(canvas.npc - npc).bbox()}")
    narrow = npc.width_check(spacing, False, db.Metrics.Euclidian)
    close_by = npc.space_check(spacing, False, db.Metrics.Euclidian)
    if not (narrow.is_empty() and close_by.is_empty()):
        where = narrow.bbox() + close_by.bbox()
        raise GeometryError(f"nitride cut in {canvas.cell.name} breaks the npc width or spacing at {where}")
    index = canvas.layout.layer(*layer("npc"))
    canvas.cell.shapes(index).insert(npc)
