from pathlib import Path

import klayout.db as db
import pytest

from gewatch import layers
from gewatch import primitives as p
from gewatch.cells import build, detector, flop

ROOT = Path(__file__).resolve().parent.parent


def shapes(canvas, name):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layers.layer(name))))


# CONTACT COUNTS

def test_diffusion_contacts_at_smallest_and_just_too_small_widths():
    size, spacing, enclosure = p.nm("licon.size"), p.nm("licon.spacing"), p.nm("licon.diff_enclosure_one")
    one = size + 2 * enclosure
    two = 2 * size + spacing + 2 * enclosure
    assert p.cut_count(one, size, spacing, enclosure) == 1
    assert p.cut_count(one - 1, size, spacing, enclosure) == 0
    assert p.cut_count(two, size, spacing, enclosure) == 2
    assert p.cut_count(two - 1, size, spacing, enclosure) == 1


@pytest.mark.parametrize("width, count", [(420, 1), (650, 2), (1000, 3)])
def test_diffusion_contact_column(width, count):
    canvas = p.new_canvas("probe")
    p.diff_contacts(canvas, 500, 235, 235 + width)
    cuts = list(shapes(canvas, "licon1").each())
    assert len(cuts) == count
    for cut in cuts:
        box = cut.bbox()
        assert box.width() == box.height() == p.nm("licon.size")
        assert box.bottom - 235 >= p.nm("licon.diff_enclosure_one")
        assert 235 + width - box.top >= p.nm("licon.diff_enclosure_one")


def test_too_many_contacts_refused():
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match="do not fit"):
        p.diff_contacts(canvas, 500, 235, 655, count=2)


# TRANSISTORS

def test_fingers_share_one_diffusion():
    canvas = p.new_canvas("probe")
    pitch = p.contacted_pitch()
    p.fet_row(canvas, "n", [(500, "A"), (500 + pitch, "B"), (500 + 2 * pitch, "C")], 235, 420)
    assert pitch == 420
    assert len(canvas.devices) == 3
    assert [device.gate for device in canvas.devices] == ["A", "B", "C"]
    assert {(device.model, device.w, device.l) for device in canvas.devices} == {("nfet_01v8", 0.42, 0.15)}
    assert shapes(canvas, "diff").merged().count() == 1
    assert shapes(canvas, "poly").merged().count() == 3
    gates = shapes(canvas, "poly") & shapes(canvas, "diff")
    assert gates.count() == 3
    assert all(gate.bbox().width() == 150 and gate.bbox().height() == 420 for gate in gates.each())


def test_gates_closer_than_poly_spacing_refused():
    canvas = p.new_canvas("probe")
    close = p.nm("poly.width") + p.nm("poly.spacing") - 1
    with pytest.raises(p.GeometryError, match="poly spacing"):
        p.fet_row(canvas, "p", [(500, "A"), (500 + close, "B")], 2065, 420)


def test_refused_size_never_drawn():
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match="refused"):
        p.fet_row(canvas, "p", [(500, "A")], 2065, 420, l=500)


@pytest.mark.parametrize("arguments, message", [
    (("n", [(500, "A")], 235, -420), "not positive"),
    (("n", [(500, "A")], 235, 100), "diffusion width"),
    (("x", [(500, "A")], 235, 420), "unknown device kind"),
    (("n", [], 235, 420), "at least one gate"),
])
def test_garbled_transistor_arguments(arguments, message):
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match=message):
        p.fet_row(canvas, *arguments)


def test_unknown_layer_name():
    canvas = p.new_canvas("probe")
    with pytest.raises(layers.LayerError, match="unknown layer"):
        canvas.box("polysilicon", 0, 0, 100, 100)


def test_empty_box_refused():
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match="empty"):
        canvas.box("li1", 100, 0, 100, 100)


def test_width_off_the_site_grid_refused():
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match="sites"):
        p.row_template(canvas, 6 * p.SITE_WIDTH + 10)


# STACKS, TIES AND NITRIDE CUT

def test_li_met1_stack_enclosures():
    canvas = p.new_canvas("probe")
    p.li_met1_stack(canvas, 1000, 1000)
    metal = shapes(canvas, "met1").bbox()
    cut = shapes(canvas, "mcon").bbox()
    assert cut.left - metal.left == p.nm("met1.mcon_enclosure")
    assert cut.bottom - metal.bottom == p.nm("met1.mcon_enclosure_one")


def test_well_tie_implant_and_contacts():
    canvas = p.new_canvas("probe")
    cuts = p.well_tie(canvas, "n", 0, 0, 340, 340)
    assert len(cuts) == 1
    implant = shapes(canvas, "nsdm").bbox()
    assert implant.left == -p.nm("sdm.diff_enclosure")
    with pytest.raises(p.GeometryError, match="tie kind"):
        p.well_tie(canvas, "q", 0, 0, 340, 340)


def test_nearby_nitride_cuts_are_joined():
    canvas = p.new_canvas("probe")
    p.poly_contact(canvas, 500, 1200)
    p.poly_contact(canvas, 920, 1740)
    p.poly_contact(canvas, 2500, 1200)
    p.close(canvas)
    assert shapes(canvas, "npc").merged().count() == 2


@pytest.mark.parametrize("reach", [200, 800])
def test_poly_pad_reaches_a_gate_line_on_either_side(reach):
    canvas = p.new_canvas("probe")
    p.poly_contact(canvas, 500, 1200, reach=reach)
    pad = shapes(canvas, "poly").bbox()
    assert (pad.left, pad.right) == (min(reach, 500 - 135), max(reach, 500 + 135))
    cut = shapes(canvas, "licon1").bbox()
    assert (cut.left + cut.right) // 2 == 500


@pytest.mark.parametrize("offset, reaches", [(0, True), (1, False)])
def test_nitride_cut_runs_on_to_a_near_side(offset, reaches):
    canvas = p.new_canvas("probe")
    p.row_template(canvas, 4 * p.SITE_WIDTH)
    grow = p.nm("licon.size") // 2 + p.nm("npc.licon_enclosure")
    x = 4 * p.SITE_WIDTH - p.nm("npc.spacing") + 1 - grow - offset
    p.poly_contact(canvas, x, 1200)
    p.close(canvas)
    right = shapes(canvas, "npc").bbox().right
    assert (right == 4 * p.SITE_WIDTH) == reaches


@pytest.mark.parametrize("x, refused", [(725, False), (720, True)])
def test_nitride_cut_near_diffusion_contact_refused(x, refused):
    # the pad's own cut ends 90 nm, then 85 nm, from the diffusion contact
    canvas = p.new_canvas("probe")
    canvas.box("diff", 0, 235, 490, 655)
    p.diff_contacts(canvas, 365, 235, 655)
    p.poly_contact(canvas, x, 445)
    if refused:
        with pytest.raises(p.GeometryError, match="nitride"):
            p.close(canvas)
    else:
        p.close(canvas)
        assert shapes(canvas, "npc").count() == 1


def test_joined_nitride_cut_keeps_clear_of_a_diffusion_contact():
    canvas = p.new_canvas("probe")
    canvas.box("diff", 860, 1000, 1110, 1300)
    p.diff_contacts(canvas, 985, 1000, 1300)
    p.poly_contact(canvas, 500, 1200)
    p.poly_contact(canvas, 900, 1650)
    own = canvas.npc.merged()
    p.close(canvas)
    npc = shapes(canvas, "npc").merged()
    assert npc.count() == 1
    assert (own - npc).is_empty()
    keep_out = shapes(canvas, "licon1").interacting(shapes(canvas, "diff")).sized(p.nm("licon.npc_spacing") - 1)
    assert (npc & keep_out).is_empty()


def test_pad_across_puts_the_larger_enclosure_at_the_sides():
    canvas = p.new_canvas("probe")
    p.poly_contact(canvas, 500, 1200, across=True)
    pad = shapes(canvas, "poly").bbox()
    size = p.nm("licon.size")
    assert pad.width() == size + 2 * p.nm("licon.poly_enclosure_one")
    assert pad.height() == size + 2 * p.nm("licon.poly_enclosure")


# GATE EXTENSION

def stepped_pair(step_gap):
    """A 0.7 um gate and a 0.42 um gate on one diffusion that narrows step_gap past the first."""
    canvas = p.new_canvas("probe")
    step = 575 + step_gap
    p.fet_row(canvas, "n", [(500, "A")], 235, 700, x1=step)
    p.fet_row(canvas, "n", [(step + 150, "B")], 235, 420, x0=step)
    return canvas


def test_width_step_just_at_the_extension_passes():
    assert p.gate_extension_faults(stepped_pair(p.nm("diff.gate_extension"))) == []


def test_width_step_just_inside_the_extension_is_caught():
    canvas = stepped_pair(p.nm("diff.gate_extension") - 5)
    assert len(p.gate_extension_faults(canvas)) == 1
    with pytest.raises(p.GeometryError, match="shorter than"):
        p.close(canvas)


@pytest.mark.parametrize("gap, caught", [(250, False), (245, True)])
def test_series_gates_need_the_extension_between_them(gap, caught):
    canvas = p.new_canvas("probe")
    p.fet_row(canvas, "p", [(500, "A"), (500 + 150 + gap, "B")], 2065, 420)
    assert bool(p.gate_extension_faults(canvas)) == caught


def test_bent_gate_is_caught():
    canvas = p.new_canvas("probe")
    canvas.box("diff", 0, 235, 1000, 655)
    canvas.box("poly", 400, 105, 550, 785)
    canvas.box("poly", 400, 300, 700, 450)
    assert any("not a rectangle" in fault for fault in p.gate_extension_faults(canvas))


def test_gate_ending_on_its_diffusion_is_caught():
    canvas = p.new_canvas("probe")
    canvas.box("diff", 0, 235, 1000, 655)
    canvas.box("poly", 400, 105, 550, 500)
    assert any("vertically" in fault for fault in p.gate_extension_faults(canvas))


# PARTS

def probe_part():
    part = p.new_canvas("part")
    p.fet_row(part, "n", [(500, "A"), (920, "B")], 235, 420)
    p.poly_contact(part, 500, 1000)
    return part


def test_part_placed_as_drawn_is_unchanged():
    part = probe_part()
    canvas = p.new_canvas("probe")
    p.place(canvas, part)
    for name in ("diff", "poly", "licon1"):
        assert (shapes(canvas, name) ^ shapes(part, name)).is_empty()
    assert canvas.devices == part.devices
    assert (canvas.npc ^ part.npc).is_empty()


def test_mirrored_part_moves_its_devices_and_nitride_cuts():
    part = probe_part()
    canvas = p.new_canvas("probe")
    p.place(canvas, part, p.mirror(2000))
    assert sorted((device.gate, device.x) for device in canvas.devices) == [("A", 1500), ("B", 1080)]
    assert canvas.npc.bbox() == db.Box(2000 - part.npc.bbox().right, part.npc.bbox().bottom,
                                       2000 - part.npc.bbox().left, part.npc.bbox().top)
    assert shapes(canvas, "diff").bbox().right == 2000 - shapes(part, "diff").bbox().left


def test_moved_box_keeps_its_corners_in_order():
    assert p.moved((100, 200, 300, 400)) == (100, 200, 300, 400)
    assert p.moved((100, 200, 300, 400), p.mirror(1000)) == (700, 200, 900, 400)


@pytest.mark.parametrize("trans", [db.Trans(db.Trans.R90, 0, 0), db.Trans(db.Trans.M0, 0, 0), db.Trans(0, 5)])
def test_part_turned_or_lifted_is_refused(trans):
    with pytest.raises(p.GeometryError, match="only shifted or mirrored"):
        p.place(p.new_canvas("probe"), probe_part(), trans)


def test_part_with_its_own_pins_is_refused():
    part = probe_part()
    p.pin(part, "A", (400, 900, 600, 1100))
    with pytest.raises(p.GeometryError, match="draws pins"):
        p.place(p.new_canvas("probe"), part)


# ROOM FOR A ROUTER'S VIA

@pytest.mark.parametrize("left, found", [(340, True), (335, False)])
def test_via_room_keeps_the_met1_spacing(left, found):
    canvas = p.new_canvas("probe")
    canvas.box("met1", left, -1000, left + 300, 1000)
    spot = p.via_room(canvas, (0, 0, 170, 170))
    assert (spot == (85, 85)) if found else spot is None


def test_via_room_refuses_a_box_under_a_contact():
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match="smaller than a contact"):
        p.via_room(canvas, (0, 0, 165, 400))


# FIRST CELL

def test_isolation_cell_devices_and_pins():
    built = build("ge_isolo_1")
    sizes = sorted((device.model, device.w) for device in built.devices)
    assert sizes == sorted([("nfet_01v8", 0.42)] * 3 + [("nfet_01v8", 0.65)]
                           + [("pfet_01v8_hvt", 0.42)] * 3 + [("pfet_01v8_hvt", 1.0)])
    boundary = built.layout.layer(*layers.layer("areaid.standardc"))
    box = db.Region(built.cell.begin_shapes_rec(boundary)).bbox()
    assert (box.width(), box.height()) == (6 * p.SITE_WIDTH, p.ROW_HEIGHT)
    labels = built.layout.layer(*layers.layer("li1.label"))
    names = {shape.text.string for shape in built.cell.shapes(labels).each()}
    assert names == {"A", "ISO", "X"}


def schematic_sizes(cell):
    sizes = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            values = dict(field.split("=") for field in fields[6:])
            sizes.append((fields[5], float(values["w"]), float(values["l"])))
    return sorted(sizes)


def test_detector_devices_match_its_schematic():
    built = build("ge_wdet_1")
    assert sorted((device.model, device.w, device.l) for device in built.devices) == schematic_sizes("ge_wdet_1")
    assert len(built.devices) == 14


def test_detector_fits_twelve_sites():
    built = build("ge_wdet_1")
    boundary = built.layout.layer(*layers.layer("areaid.standardc"))
    box = db.Region(built.cell.begin_shapes_rec(boundary)).bbox()
    assert (box.width(), box.height()) == (12 * p.SITE_WIDTH, p.ROW_HEIGHT)


def test_detector_pins_leave_room_for_a_via():
    canvas = detector.ge_wdet_1()
    signals = {name: box for name, (metal, box) in canvas.pins.items() if metal == "li1"}
    assert set(signals) == {"DD", "WIN", "CLK", "WARN"}
    for name, box in signals.items():
        assert p.via_room(canvas, box) is not None, name


def test_mirrored_detector_keeps_to_its_span():
    canvas = p.new_canvas("probe")
    span = detector.length()
    pins = detector.draw(canvas, 1000, mirrored=True)
    plain = p.new_canvas("probe")
    straight = detector.draw(plain, 1000)
    for name in ("diff", "poly", "li1", "met1"):
        assert shapes(canvas, name).bbox() == db.Box(2000 + span - shapes(plain, name).bbox().right,
                                                     shapes(plain, name).bbox().bottom,
                                                     2000 + span - shapes(plain, name).bbox().left,
                                                     shapes(plain, name).bbox().top)
    assert 1000 < shapes(canvas, "diff").bbox().left and shapes(canvas, "diff").bbox().right < 1000 + span
    assert pins["DD"] == p.moved(straight["DD"], p.mirror(2000 + span))
    assert len(canvas.devices) == 14


def test_detector_clock_via_keeps_the_met1_spacing():
    canvas = p.new_canvas("probe")
    found = detector.draw(canvas, 0, clock_via=True)
    x, y = found["CLK_VIA"]
    via = shapes(canvas, "via")
    assert via.count() == 1 and via.bbox().center() == db.Point(x, y)
    metal = shapes(canvas, "met1").merged()
    assert metal.space_check(p.nm("met1.spacing")).is_empty()
    assert not (shapes(canvas, "met2") & db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).is_empty()


def test_detector_without_clock_via_draws_no_met2():
    canvas = p.new_canvas("probe")
    assert "CLK_VIA" not in detector.draw(canvas, 0)
    assert shapes(canvas, "met2").is_empty() and shapes(canvas, "via").is_empty()


def schematic_widths(cell):
    """Whole width of each model, gate net and length in the schematic, multipliers included."""
    widths = {}
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("M"):
            values = dict(field.split("=") for field in fields[6:])
            key = (fields[5], fields[2], float(values["l"]))
            widths[key] = round(widths.get(key, 0) + float(values["w"]) * int(values.get("m", 1)), 3)
    return widths


def test_flop_fingers_add_up_to_its_schematic():
    built = build("ge_wdff_1")
    drawn = {}
    for device in built.devices:
        key = (device.model, device.gate, device.l)
        drawn[key] = round(drawn.get(key, 0) + device.w, 3)
    assert drawn == schematic_widths("ge_wdff_1")
    assert len(built.devices) == 49


def test_flop_fits_thirty_five_sites():
    built = build("ge_wdff_1")
    boundary = built.layout.layer(*layers.layer("areaid.standardc"))
    box = db.Region(built.cell.begin_shapes_rec(boundary)).bbox()
    assert (box.width(), box.height()) == (35 * p.SITE_WIDTH, p.ROW_HEIGHT)


def test_flop_pins_leave_room_for_a_via():
    canvas = flop.ge_wdff_1()
    signals = {name: box for name, (metal, box) in canvas.pins.items() if metal == "li1"}
    assert set(signals) == {"D", "CLK", "WIN", "Q", "WARN"}
    for name, box in signals.items():
        assert p.via_room(canvas, box) is not None, name


@pytest.mark.parametrize("fingers, width", [(3, 700), (2, 1050)])
def test_flop_finger_width_splits_the_whole_width(monkeypatch, fingers, width):
    monkeypatch.setitem(flop.FINGERS, "MNBUF3", fingers)
    assert flop.finger_width("MNBUF3") == width


def test_flop_finger_off_the_grid_is_refused(monkeypatch):
    monkeypatch.setitem(flop.FINGERS, "MNBUF3", 4)
    with pytest.raises(p.GeometryError, match="does not split"):
        flop.finger_width("MNBUF3")


def test_unknown_cell_refused():
    with pytest.raises(KeyError, match="no generator"):
        build("ge_nothing_1")


def test_met1_jumper_encloses_its_landings():
    canvas = p.new_canvas("probe")
    p.met1_jumper(canvas, [(500, 1000), (500, 1700), (2000, 1700)], [(500, 1000), (2000, 1700)])
    cuts = sorted((box.bbox().left, box.bbox().bottom) for box in shapes(canvas, "mcon").each())
    assert len(cuts) == 2
    metal = shapes(canvas, "met1").merged()
    assert metal.count() == 1
    size, side, end = p.nm("mcon.size"), p.nm("met1.mcon_enclosure"), p.nm("met1.mcon_enclosure_one")
    (first_x, first_y), (last_x, last_y) = cuts
    # the first landing starts a vertical run, the last one ends a horizontal run
    along_y = db.Region(db.Box(first_x - side, first_y - end, first_x + size + side, first_y + size + end))
    along_x = db.Region(db.Box(last_x - end, last_y - side, last_x + size + end, last_y + size + side))
    assert (along_y - metal).is_empty() and (along_x - metal).is_empty()
    assert metal.bbox().right == last_x + size + end
    assert (shapes(canvas, "mcon") - shapes(canvas, "li1")).is_empty()


@pytest.mark.parametrize("points, landings, message", [
    ([(500, 1000)], [], "two points"),
    ([(500, 1000), (600, 1100)], [], "diagonally"),
    ([(500, 1000), (500, 1700)], [(500, 1200)], "not on the met1 jumper"),
])
def test_garbled_met1_jumper(points, landings, message):
    canvas = p.new_canvas("probe")
    with pytest.raises(p.GeometryError, match=message):
        p.met1_jumper(canvas, points, landings)


def test_via_stack_enclosures():
    canvas = p.new_canvas("probe")
    p.via_stack(canvas, 1000, 1000)
    cut = shapes(canvas, "via").bbox()
    assert cut.width() == p.nm("via.size")
    for metal in ("met1", "met2"):
        box = shapes(canvas, metal).bbox()
        assert cut.left - box.left == p.nm(f"{metal}.via_enclosure")
        assert cut.bottom - box.bottom == p.nm(f"{metal}.via_enclosure_one")
