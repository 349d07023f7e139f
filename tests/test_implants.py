import klayout.db as db
import pytest

from gewatch import implants
from gewatch.cells import GENERATORS, build
from gewatch.layers import layer

ENCLOSURE = 125
HEIGHT = 2720


def new_cell(name="ge_case_1", width=1840):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    box(layout, cell, "areaid.standardc", 0, 0, width, HEIGHT)
    return layout, cell


def box(layout, cell, name, *corners):
    cell.shapes(layout.layer(*layer(name))).insert(db.Box(*corners))


def n_device(layout, cell, left=400, bottom=300, right=1000, top=700, margins=(ENCLOSURE,) * 4):
    box(layout, cell, "diff", left, bottom, right, top)
    west, south, east, north = margins
    box(layout, cell, "nsdm", left - west, bottom - south, right + east, top + north)


def write(tmp_path, layout, cell):
    path = tmp_path / f"{cell.name}.gds"
    layout.write(str(path))
    return path


# ONE CELL

def test_enclosure_at_the_rule_passes():
    layout, cell = new_cell()
    n_device(layout, cell)
    assert implants.misses(layout, cell) == []


@pytest.mark.parametrize("side", range(4))
def test_enclosure_just_short_on_any_side_fails(side):
    layout, cell = new_cell()
    margins = [ENCLOSURE] * 4
    margins[side] = ENCLOSURE - 5
    n_device(layout, cell, margins=margins)
    found = implants.misses(layout, cell)
    assert [miss.rule for miss in found] == ["nsd.5a"]


def test_p_diffusion_short_of_its_implant_fails_under_psd():
    layout, cell = new_cell()
    box(layout, cell, "diff", 400, 1800, 1000, 2400)
    box(layout, cell, "psdm", 400 - ENCLOSURE, 1800 - ENCLOSURE, 1000 + ENCLOSURE, 2400 + ENCLOSURE - 5)
    assert [miss.rule for miss in implants.misses(layout, cell)] == ["psd.5a"]


def test_tap_is_held_to_the_same_enclosure():
    layout, cell = new_cell()
    box(layout, cell, "tap", 400, 1800, 570, 2400)
    box(layout, cell, "nsdm", 400 - ENCLOSURE, 1800 - ENCLOSURE, 570 + ENCLOSURE - 5, 2400 + ENCLOSURE)
    assert [miss.rule for miss in implants.misses(layout, cell)] == ["nsd.5a"]


def test_diffusion_running_out_of_its_implant_fails():
    layout, cell = new_cell()
    box(layout, cell, "diff", 400, 300, 1000, 700)
    box(layout, cell, "nsdm", 0, 0, 700, 1015)
    assert "nsd.5a" in [miss.rule for miss in implants.misses(layout, cell)]


def test_butted_tap_side_needs_no_enclosure():
    layout, cell = new_cell()
    box(layout, cell, "diff", 400, 300, 1000, 700)
    box(layout, cell, "nsdm", 400 - ENCLOSURE, 300 - ENCLOSURE, 1000, 700 + ENCLOSURE)
    box(layout, cell, "tap", 1000, 300, 1300, 700)
    box(layout, cell, "psdm", 1000, 300 - ENCLOSURE, 1300 + ENCLOSURE, 700 + ENCLOSURE)
    assert implants.misses(layout, cell) == []


def test_same_side_without_the_butted_tap_fails():
    layout, cell = new_cell()
    box(layout, cell, "diff", 400, 300, 1000, 700)
    box(layout, cell, "nsdm", 400 - ENCLOSURE, 300 - ENCLOSURE, 1000, 700 + ENCLOSURE)
    box(layout, cell, "psdm", 1000, 300 - ENCLOSURE, 1300 + ENCLOSURE, 700 + ENCLOSURE)
    assert implants.misses(layout, cell)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_misses_are_listed_bottom_up_whatever_the_drawing_order(order):
    layout, cell = new_cell()
    devices = [dict(bottom=300, top=700, margins=(ENCLOSURE, ENCLOSURE, ENCLOSURE, 100)),
               dict(bottom=1100, top=1300, margins=(ENCLOSURE, 90, ENCLOSURE, ENCLOSURE))]
    for index in order:
        n_device(layout, cell, **devices[index])
    found = implants.misses(layout, cell)
    assert [miss.y for miss in found] == sorted(miss.y for miss in found)
    assert len(found) == 2


def test_misplaced_wide_driver_is_found_where_it_was_reported():
    layout, cell = new_cell("ge_wdff_1", 16100)
    box(layout, cell, "diff", 6915, 235, 8425, 935)
    box(layout, cell, "nsdm", 0, -190, 16100, 1015)
    found = implants.misses(layout, cell)
    assert [str(miss) for miss in found] == ["nsd.5a: ge_wdff_1 (7.670, 0.975)"]


# DRAWN CELLS

@pytest.fixture(scope="module")
def drawn():
    return [(built.layout, built.cell) for built in map(build, sorted(GENERATORS))]


def test_drawn_cells_meet_the_implant_enclosure(drawn):
    assert [str(miss) for layout, cell in drawn for miss in implants.misses(layout, cell)] == []


def test_drawn_cells_meet_it_in_abutted_rows(drawn):
    assert [str(miss) for miss in implants.row_misses(drawn, implants.kit_neighbours())] == []


# ROWS

def test_neighbour_implant_over_a_diffusion_fails_only_in_a_row():
    ours = new_cell("ge_case_1", 920)
    box(*ours, "diff", 200, 300, 700, 700)
    box(*ours, "nsdm", 0, -190, 920, 1015)
    neighbour = new_cell("ge_case_2", 920)
    box(*neighbour, "psdm", -300, 0, 920, 1015)
    assert implants.misses(*ours) == []
    assert implants.misses(*neighbour) == []
    found = implants.row_misses([ours], [neighbour])
    assert found and {miss.cell for miss in found} == {"ge_case_1"}
    assert all(miss.rule == "psd.5a" for miss in found)


def test_every_pair_and_flip_is_placed():
    ours = [new_cell("ge_case_1", 920), new_cell("ge_case_2", 460)]
    neighbour = new_cell("ge_case_3", 1380)
    layout, top, placed = implants.rows(ours, [neighbour])
    pairs = {(left, right) for _, _, _, left, right in placed}
    assert len(pairs) == 3 * 3 - 1
    assert {flip for _, flip, _, _, _ in placed} == {"N", "FN", "S", "FS"}
    assert len(placed) == len(pairs) * 4 * 2 * 2


def test_cell_without_a_standard_cell_area_is_refused():
    layout = db.Layout()
    cell = layout.create_cell("ge_case_1")
    with pytest.raises(implants.ImplantError, match="standard-cell area"):
        implants.rows([(layout, cell)], [])


def test_cell_given_twice_is_refused():
    case = new_cell()
    with pytest.raises(implants.ImplantError, match="twice"):
        implants.rows([case], [case])


# COMMAND

def test_command_passes_a_clean_cell(tmp_path, capsys):
    layout, cell = new_cell()
    n_device(layout, cell)
    assert implants.main([str(write(tmp_path, layout, cell))]) == 0
    assert "0 misses" in capsys.readouterr().out


def test_command_fails_on_a_miss(tmp_path, capsys):
    layout, cell = new_cell()
    n_device(layout, cell, margins=(ENCLOSURE, ENCLOSURE, ENCLOSURE - 5, ENCLOSURE))
    assert implants.main([str(write(tmp_path, layout, cell))]) == 1
    assert "nsd.5a: ge_case_1" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    assert implants.main([str(tmp_path / "ge_case_1.gds")]) == 2
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "ge_case_1.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07not a stream")
    assert implants.main([str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_file_without_its_named_cell_fails(tmp_path, capsys):
    layout, cell = new_cell("ge_case_2")
    path = write(tmp_path, layout, cell).rename(tmp_path / "ge_case_1.gds")
    assert implants.main([str(path)]) == 2
    assert "no cell ge_case_1" in capsys.readouterr().err


def test_rows_without_the_kit_fail(tmp_path, monkeypatch, capsys):
    layout, cell = new_cell()
    n_device(layout, cell)
    path = write(tmp_path, layout, cell)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert implants.main(["--rows", str(path)]) == 2
    assert "PDK_ROOT" in capsys.readouterr().err
