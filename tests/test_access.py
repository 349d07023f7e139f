from pathlib import Path

import klayout.db as db
import pytest

from gewatch import access, gds, lef
from gewatch.cells import GENERATORS
from gewatch.layers import layer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "access"
WIDTH, HEIGHT = 2760, 2720

# ge_wwgen_1 carries CLK over its own met1 jumper, which covers the whole pin
MCON_MISSES = {("ge_wwgen_1", "CLK"): "the met1 jumper over the clock pad leaves no room for an mcon landing"}
VIA_MISSES = {
    ("ge_wdet_1", "CLK"): "the met1 channel beside the precharge pad is 230 nm wide, 30 nm short of a via landing",
    ("ge_wwgen_1", "CLK"): "no mcon landing for a via to join",
}


def macro(pin_box, metal=(), rails=True):
    pins = [lef.Pin("A", "INPUT", "SIGNAL", False, (lef.Port("li1", (db.Box(*pin_box),)),))]
    if rails:
        pins.append(lef.Pin("VGND", "INOUT", "GROUND", True, (lef.Port("met1", (db.Box(0, -240, 2760, 240),)),)))
    obstructions = (lef.Port("met1", tuple(db.Box(*box) for box in metal)),) if metal else ()
    return lef.Macro("ge_probe_1", 2760, 2720, "unithd", tuple(pins), obstructions)


def free(found):
    return not found["A"].mcon.is_empty()


def read_probes():
    probes, shapes = {}, None
    for line in (CASES / "probes.txt").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("["):
            shapes = probes.setdefault(words[0].strip("[]"), [])
        else:
            *names, left, bottom, right, top = words
            pin = names[1] if len(names) > 1 else None
            shapes.append((names[0], pin, db.Box(int(left), int(bottom), int(right), int(top))))
    return probes


PROBES = read_probes()


def draw_probe(name, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ge_probe_1")

    def put(target, shape):
        top.shapes(layout.layer(*layer(target))).insert(shape)

    # Rails, wells and boundary
    put("areaid.standardc", db.Box(0, 0, WIDTH, HEIGHT))
    put("nwell", db.Box(-190, 1305, WIDTH + 190, HEIGHT + 190))
    put("nwell.label", db.Text("VPB", 230, HEIGHT))
    put("pwell.label", db.Text("VNB", 230, 0))
    for net, y in (("VGND", 0), ("VPWR", HEIGHT)):
        for shape in ("met1", "met1.pin"):
            put(shape, db.Box(0, y - 240, WIDTH, y + 240))
        put("met1.label", db.Text(net, 230, y))

    # Pin and obstructions of the probe
    for shape, pin, box in PROBES[name]:
        put(shape, box)
        if pin:
            put(f"{shape}.pin", box)
            put(f"{shape}.label", db.Text(pin, box.center().x, box.center().y))

    path = Path(folder) / "ge_probe_1.gds"
    layout.write(str(path))
    return path


def room(name, folder):
    return access.access(lef.build_macro(draw_probe(name, folder), CASES / "ge_probe_1.cdl"))["A"]


# LIMITS

def test_pin_as_wide_as_the_cut_has_access():
    assert free(access.access(macro((1000, 1000, 1170, 1330))))


def test_pin_a_grid_step_narrower_than_the_cut_has_none():
    assert not free(access.access(macro((1000, 1000, 1165, 1330))))


def test_metal_at_the_spacing_beside_the_narrow_landing_leaves_access():
    # The cut's centre is at x = 1085, its narrow landing reaches 115 either side and met1 keeps 140
    assert free(access.access(macro((1000, 1000, 1170, 1330), metal=[(1340, 700, 1600, 1700)])))


def test_metal_a_grid_step_closer_blocks_it():
    assert not free(access.access(macro((1000, 1000, 1170, 1330), metal=[(1335, 700, 1600, 1700)])))


def test_metal_too_close_on_either_side_blocks_it():
    clear_left, close_left = (700, 700, 830, 1700), (700, 700, 835, 1700)
    clear_right, close_right = (1340, 700, 1600, 1700), (1335, 700, 1600, 1700)
    assert free(access.access(macro((1000, 1000, 1170, 1330), metal=[clear_left, clear_right])))
    assert not free(access.access(macro((1000, 1000, 1170, 1330), metal=[close_left, clear_right])))
    assert not free(access.access(macro((1000, 1000, 1170, 1330), metal=[clear_left, close_right])))


def test_metal_at_the_spacing_from_the_tall_landing_leaves_access(tmp_path):
    assert not room("tall_landing_clear", tmp_path).mcon.is_empty()


def test_metal_a_grid_step_closer_to_the_tall_landing_blocks_it(tmp_path):
    assert room("tall_landing_close", tmp_path).mcon.is_empty()


def test_metal_at_the_spacing_from_the_wide_landing_leaves_access(tmp_path):
    assert not room("wide_landing_clear", tmp_path).mcon.is_empty()


def test_metal_a_grid_step_closer_to_the_wide_landing_blocks_it(tmp_path):
    assert room("wide_landing_close", tmp_path).mcon.is_empty()


def test_rail_counts_as_metal():
    assert not free(access.access(macro((1000, 100, 1170, 500))))
    assert free(access.access(macro((1000, 100, 1170, 700))))


# VIA LIMITS

def test_via_landing_sizes_come_from_the_rule_table():
    assert access.landings("via") == [(260, 320), (320, 260)]
    assert access.landings("via", "met2") == [(260, 320), (320, 260)]


@pytest.mark.parametrize("channel", ["upright", "level"])
def test_channel_as_wide_as_the_via_landing_takes_a_via(tmp_path, channel):
    assert not room(f"{channel}_channel_clear", tmp_path).via.is_empty()


@pytest.mark.parametrize("channel", ["upright", "level"])
def test_channel_a_grid_step_narrower_takes_an_mcon_but_no_via(tmp_path, channel):
    found = room(f"{channel}_channel_close", tmp_path)
    assert not found.mcon.is_empty()
    assert found.via.is_empty()


def test_pocket_as_long_as_the_via_landing_takes_a_via(tmp_path):
    assert not room("pocket_long", tmp_path).via.is_empty()


def test_pocket_a_grid_step_shorter_takes_no_via(tmp_path):
    found = room("pocket_short", tmp_path)
    assert not found.mcon.is_empty()
    assert found.via.is_empty()


def test_neck_as_wide_as_a_met1_wire_reaches_the_via(tmp_path):
    assert not room("neck_clear", tmp_path).via.is_empty()


def test_neck_a_grid_step_narrower_cuts_the_via_off(tmp_path):
    found = room("neck_close", tmp_path)
    assert not found.mcon.is_empty()
    assert found.via.is_empty()


def test_met2_at_the_spacing_from_the_top_landing_leaves_the_via(tmp_path):
    assert not room("met2_clear", tmp_path).via.is_empty()


def test_met2_a_grid_step_closer_blocks_the_via(tmp_path):
    assert room("met2_close", tmp_path).via.is_empty()


def test_channel_on_the_cell_side_as_wide_as_the_via_landing_takes_a_via(tmp_path):
    assert not room("edge_channel_clear", tmp_path).via.is_empty()


def test_via_landing_a_grid_step_past_the_cell_side_is_refused(tmp_path):
    # A neighbour may draw met1 up to its own side, so the landing stays inside the cell
    found = room("edge_channel_close", tmp_path)
    assert not found.mcon.is_empty()
    assert found.via.is_empty()


# COMMAND LINE

def test_command_line_passes_a_pin_with_via_room(tmp_path, capsys):
    assert access.main([str(draw_probe("upright_channel_clear", tmp_path)), "--cells", str(CASES)]) == 0
    assert capsys.readouterr().out.startswith("pass ge_probe_1/A:")


def test_command_line_fails_a_pin_with_mcon_room_and_no_via_room(tmp_path, capsys):
    assert access.main([str(draw_probe("upright_channel_close", tmp_path)), "--cells", str(CASES)]) == 1
    out = capsys.readouterr().out
    assert out.startswith("FAIL ge_probe_1/A:")
    assert "0.000000 um2 of via centres" in out


def test_command_line_fails_a_pin_with_no_mcon_room(tmp_path):
    assert access.main([str(draw_probe("tall_landing_close", tmp_path)), "--cells", str(CASES)]) == 1


# REFUSALS

def test_pin_without_li1_fails():
    bare = lef.Macro("ge_probe_1", 2760, 2720, "unithd",
                     (lef.Pin("A", "INPUT", "SIGNAL", False, (lef.Port("met1", (db.Box(0, 0, 300, 300),)),)),), ())
    with pytest.raises(access.AccessError, match="pin A has no li1 shape"):
        access.access(bare)


def test_cell_without_signal_pin_fails():
    rails = lef.Macro("ge_probe_1", 2760, 2720, "unithd",
                      (lef.Pin("VGND", "INOUT", "GROUND", True, (lef.Port("met1", (db.Box(0, -240, 2760, 240),)),)),), ())
    with pytest.raises(access.AccessError, match="no signal pin"):
        access.access(rails)


def test_missing_layout_fails(tmp_path):
    assert access.main([str(tmp_path / "ge_isolo_1.gds")]) == 2


def test_garbled_layout_fails(tmp_path, capsys):
    garbled = tmp_path / "ge_probe_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    assert access.main([str(garbled), "--cells", str(CASES)]) == 2
    assert "cannot read GDS file" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    assert access.main([str(draw_probe("upright_channel_clear", tmp_path)), "--cells", str(tmp_path)]) == 2
    assert "CDL file" in capsys.readouterr().err


# DRAWN CELLS

def drawn_pins(misses):
    for name in sorted(GENERATORS):
        for pin in sorted(pin for pin, direction in lef.read_pininfo(ROOT / "cells" / f"{name}.cdl", name).items()
                          if pin not in ("VGND", "VNB", "VPB", "VPWR")):
            reason = misses.get((name, pin))
            yield pytest.param(name, pin, marks=pytest.mark.xfail(strict=True, reason=reason)) if reason else (name, pin)


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: access.access(lef.build_macro(gds.write(name, folder), ROOT / "cells" / f"{name}.cdl", name))
            for name in GENERATORS}


@pytest.mark.parametrize("name, pin", list(drawn_pins(MCON_MISSES)))
def test_every_signal_pin_takes_an_mcon(found, name, pin):
    assert not found[name][pin].mcon.is_empty(), f"{name}/{pin} has no room for an mcon and its met1 landing"


@pytest.mark.parametrize("name, pin", list(drawn_pins(VIA_MISSES)))
def test_every_signal_pin_takes_a_via(found, name, pin):
    assert not found[name][pin].via.is_empty(), f"{name}/{pin} has no room for a via landing joined to its mcon"
