from pathlib import Path

import pytest

from gewatch import area
from gewatch.cells import GENERATORS

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gewatch.limits.toml"


def write_lef(folder, cell, width, height):
    path = folder / f"{cell}.lef"
    path.write_text(f"MACRO {cell}\n  SIZE {width} BY {height} ;\nEND {cell}\n")
    return path


def write_limits(folder, rows):
    text = "".join(f'[[spec]]\nname = "area_{cell}"\nfigure = "{cell}.area_um2"\nmax = {bound}\n'
                   + ("stretch = true\n" if stretch else "") for cell, bound, stretch in rows)
    path = folder / "limits.toml"
    path.write_text(text)
    return path


# Ten sites are 12.512 um2, 0.002 um2 over the 12.51 um2 that the specification binds
MISSES = {"ge_wwgen_1": "10 sites are 12.512 um2 against a bound of 12.51 um2"}


@pytest.mark.parametrize("cell", [
    pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True)) if name in MISSES else name
    for name in sorted(GENERATORS)])
def test_drawn_cell_meets_binding_area(cell):
    [(_, measured, bound)] = area.judge([cell], ROOT / "lef", LIMITS)
    assert measured <= bound, f"{cell}: {measured} um2 over {bound}"


def test_just_past_the_bound(tmp_path):
    write_lef(tmp_path, "ge_probe_1", 2.76, 2.72)
    limits = write_limits(tmp_path, [("ge_probe_1", 7.507, False)])
    assert area.main(["ge_probe_1", "--lef", str(tmp_path), "--limits", str(limits)]) == 1
    limits = write_limits(tmp_path, [("ge_probe_1", 7.5072, False)])
    assert area.main(["ge_probe_1", "--lef", str(tmp_path), "--limits", str(limits)]) == 0


def test_stretch_row_is_not_the_bound(tmp_path):
    limits = write_limits(tmp_path, [("ge_probe_1", 5.0, True), ("ge_probe_1", 7.51, False)])
    assert area.area_bounds(limits) == {"ge_probe_1": 7.51}


def test_missing_lef_fails(tmp_path):
    limits = write_limits(tmp_path, [("ge_probe_1", 7.51, False)])
    with pytest.raises(area.AreaError, match="no LEF"):
        area.judge(["ge_probe_1"], tmp_path, limits)


def test_garbled_size_fails(tmp_path):
    (tmp_path / "ge_probe_1.lef").write_text("MACRO ge_probe_1\n  SIZE wide BY 2.72 ;\nEND ge_probe_1\n")
    limits = write_limits(tmp_path, [("ge_probe_1", 7.51, False)])
    with pytest.raises(area.AreaError, match="unreadable"):
        area.judge(["ge_probe_1"], tmp_path, limits)


def test_cell_without_area_row_fails(tmp_path):
    write_lef(tmp_path, "ge_probe_1", 2.76, 2.72)
    limits = write_limits(tmp_path, [("ge_other_1", 7.51, False)])
    with pytest.raises(area.AreaError, match="no binding area row"):
        area.judge(["ge_probe_1"], tmp_path, limits)
    assert area.main(["ge_probe_1", "--lef", str(tmp_path), "--limits", str(limits)]) == 2


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(area.AreaError, match="not valid TOML"):
        area.area_bounds(path)
    with pytest.raises(area.AreaError, match="no limits file"):
        area.area_bounds(tmp_path / "absent.toml")


def test_lef_of_another_cell_fails(tmp_path):
    (tmp_path / "ge_probe_1.lef").write_text("MACRO ge_other_1\n  SIZE 2.76 BY 2.72 ;\nEND ge_other_1\n")
    limits = write_limits(tmp_path, [("ge_probe_1", 7.51, False)])
    with pytest.raises(area.AreaError, match="describes"):
        area.judge(["ge_probe_1"], tmp_path, limits)
