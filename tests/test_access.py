from pathlib import Path

import klayout.db as db
import pytest

from gewatch import access, gds, lef
from gewatch.cells import GENERATORS

ROOT = Path(__file__).resolve().parent.parent

# ge_wwgen_1 carries CLK over its own met1 jumper, which covers the whole pin
MISSES = {("ge_wwgen_1", "CLK"): "the met1 jumper over the clock pad leaves no room for a via landing"}


def macro(pin_box, metal=(), rails=True):
    pins = [lef.Pin("A", "INPUT", "SIGNAL", False, (lef.Port("li1", (db.Box(*pin_box),)),))]
    if rails:
        pins.append(lef.Pin("VGND", "INOUT", "GROUND", True, (lef.Port("met1", (db.Box(0, -240, 2760, 240),)),)))
    obstructions = (lef.Port("met1", tuple(db.Box(*box) for box in metal)),) if metal else ()
    return lef.Macro("ge_probe_1", 2760, 2720, "unithd", tuple(pins), obstructions)


def free(found):
    return not found["A"].is_empty()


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


def test_rail_counts_as_metal():
    assert not free(access.access(macro((1000, 100, 1170, 500))))
    assert free(access.access(macro((1000, 100, 1170, 700))))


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


# DRAWN CELLS

def drawn_pins():
    for name in sorted(GENERATORS):
        for pin in sorted(pin for pin, direction in lef.read_pininfo(ROOT / "cells" / f"{name}.cdl", name).items()
                          if pin not in ("VGND", "VNB", "VPB", "VPWR")):
            reason = MISSES.get((name, pin))
            yield pytest.param(name, pin, marks=pytest.mark.xfail(strict=True, reason=reason)) if reason else (name, pin)


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: access.access(lef.build_macro(gds.write(name, folder), ROOT / "cells" / f"{name}.cdl", name))
            for name in GENERATORS}


@pytest.mark.parametrize("name, pin", list(drawn_pins()))
def test_every_signal_pin_takes_a_via(found, name, pin):
    assert not found[name][pin].is_empty(), f"{name}/{pin} has no room for an mcon and its met1 landing"
