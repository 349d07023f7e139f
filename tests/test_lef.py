import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from gewatch import lef
from gewatch.layers import layer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
PROBE_CDL = CASES / "probe.cdl"
TECH_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


# DRAWING HELPERS
def dbu(value):
    return round(value * 1000)


def draw(folder, items, cell="ge_probe_1", filename=None, unit=0.001):
    layout = db.Layout()
    layout.dbu = unit
    top = layout.create_cell(cell)
    for kind, name, *values in items:
        shapes = top.shapes(layout.layer(*layer(name)))
        if kind == "box":
            shapes.insert(db.Box(*(dbu(value) for value in values)))
        elif kind == "polygon":
            shapes.insert(db.Polygon([db.Point(dbu(x), dbu(y)) for x, y in values[0]]))
        else:
            text, x, y = values
            shapes.insert(db.Text(text, db.Trans(db.Point(dbu(x), dbu(y)))))
    path = Path(folder) / (filename or f"{cell}.gds")
    layout.write(str(path))
    return path


def rails(width, height):
    items = []
    for row in range(round(height / 2.72) + 1):
        y = row * 2.72
        net = "VPWR" if row % 2 else "VGND"
        items += [
            ("box", "met1", 0, y - 0.24, width, y + 0.24),
            ("box", "met1.pin", 0, y - 0.24, width, y + 0.24),
            ("label", "met1.label", net, 0.23, y),
            ("box", "li1", 0, y - 0.085, width, y + 0.085),
        ]
    return items


def probe(width=1.38, height=2.72):
    return [
        ("box", "areaid.standardc", 0, 0, width, height),
        ("box", "nwell", -0.19, 1.305, width + 0.19, height + 0.19),
        ("label", "nwell.label", "VPB", 0.23, 2.72),
        ("label", "pwell.label", "VNB", 0.23, 0),
        *rails(width, height),
        ("box", "li1", 0.145, 0.765, 0.445, 1.615),
        ("box", "li1.pin", 0.145, 0.765, 0.445, 1.615),
        ("label", "li1.label", "A", 0.295, 1.19),
        ("box", "li1", 1.0, 0.255, 1.235, 2.365),
        ("box", "li1", 0.9, 1.9, 1.235, 2.365),
        ("box", "li1.pin", 1.0, 0.6, 1.235, 2.365),
        ("box", "li1.pin", 0.9, 1.9, 1.235, 2.365),
        ("label", "li1.label", "X", 1.1, 1.5),
        ("box", "li1", 0.6, 0.3, 0.8, 2.4),
        ("box", "met1", 0.5, 1.0, 0.9, 1.3),
        ("box", "met2", 0.5, 1.0, 0.9, 1.3),
    ]


def tall():
    width, height = 0.92, 5.44
    return [
        ("box", "areaid.standardc", 0, 0, width, height),
        ("box", "nwell", -0.19, 1.305, width + 0.19, 4.135),
        ("label", "nwell.label", "VPB", 0.23, 2.72),
        ("label", "pwell.label", "VNB", 0.23, 0),
        ("label", "pwell.label", "VNB", 0.23, 5.44),
        *rails(width, height),
        ("box", "li1", 0.145, 0.765, 0.445, 1.615),
        ("box", "li1.pin", 0.145, 0.765, 0.445, 1.615),
        ("label", "li1.label", "A", 0.295, 1.19),
        ("box", "li1", 0.6, 0.3, 0.8, 4.9),
        ("box", "li1.pin", 0.6, 0.3, 0.8, 4.9),
        ("label", "li1.label", "X", 0.7, 2.0),
    ]


def without(items, *dropped):
    return [item for item in items if item not in dropped]


def fails(tmp_path, items, *fragments, cdl=PROBE_CDL, cell="ge_probe_1"):
    gds = draw(tmp_path, items, cell=cell)
    with pytest.raises(lef.LefError) as caught:
        lef.build_macro(gds, cdl)
    for fragment in fragments:
        assert fragment in str(caught.value)
    return str(caught.value)


# LEF READBACK
def parse_lef(text):
    macro = {"pins": {}, "obs": {}}
    pin = group = rects = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            macro["size"] = (words[1], words[3])
        elif key == "SITE":
            macro["site"] = words[1]
        elif key == "PIN":
            pin = macro["pins"].setdefault(words[1], {"ports": [], "shape": None})
        elif key in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[key.lower()] = words[1]
        elif key == "PORT":
            group = {}
            pin["ports"].append(group)
        elif key == "OBS":
            pin, group = None, macro["obs"]
        elif key == "LAYER":
            rects = group.setdefault(words[1], [])
        elif key == "RECT":
            rects.append(tuple(words[1:5]))
    return macro


def lef_region(macro, name):
    region = db.Region()
    groups = [port for pin in macro["pins"].values() for port in pin["ports"]] + [macro["obs"]]
    for group in groups:
        for rect in group.get(name, []):
            region.insert(db.Box(*(round(float(value) * 1000) for value in rect)))
    return region


def drawn(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer(name))))


# SYNTHETIC CELL
def test_probe_cell_matches_reference(tmp_path):
    gds = draw(tmp_path, probe())
    text = lef.write_lef(gds, PROBE_CDL, tmp_path / "ge_probe_1.lef")
    assert text == (CASES / "ge_probe_1.lef").read_text()
    assert text.startswith("# Generated by gewatch/lef.py through make lef")


def test_probe_cell_pins_and_obstructions(tmp_path):
    gds = draw(tmp_path, probe())
    macro = parse_lef(lef.format_library(lef.build_macro(gds, PROBE_CDL)))
    assert macro["size"] == ("1.380", "2.720")
    assert macro["site"] == "unithd"

    pins = macro["pins"]
    assert sorted(pins) == ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
    expected = {
        "A": ("INPUT", "SIGNAL", None),
        "X": ("OUTPUT", "SIGNAL", None),
        "VGND": ("INOUT", "GROUND", "ABUTMENT"),
        "VPWR": ("INOUT", "POWER", "ABUTMENT"),
        "VNB": ("INOUT", "GROUND", None),
        "VPB": ("INOUT", "POWER", None),
    }
    for name, (direction, use, shape) in expected.items():
        assert (pins[name]["direction"], pins[name]["use"], pins[name]["shape"]) == (direction, use, shape)

    assert pins["A"]["ports"] == [{"li1": [("0.145", "0.765", "0.445", "1.615")]}]
    assert pins["X"]["ports"] == [
        {"li1": [("1.000", "0.600", "1.235", "1.900"), ("0.900", "1.900", "1.235", "2.365")]}
    ]
    assert pins["VGND"]["ports"] == [{"met1": [("0.000", "-0.240", "1.380", "0.240")]}]
    assert pins["VPWR"]["ports"] == [{"met1": [("0.000", "2.480", "1.380", "2.960")]}]
    assert pins["VPB"]["ports"] == [{"nwell": [("-0.190", "1.305", "1.570", "2.910")]}]
    assert pins["VNB"]["ports"] == [{"pwell": [("0.000", "0.000", "1.380", "1.305")]}]

    assert macro["obs"] == {
        "li1": [
            ("0.000", "-0.085", "1.380", "0.085"),
            ("1.000", "0.255", "1.235", "0.600"),
            ("0.600", "0.300", "0.800", "2.400"),
            ("0.000", "2.635", "1.380", "2.805"),
        ],
        "met1": [("0.500", "1.000", "0.900", "1.300")],
        "met2": [("0.500", "1.000", "0.900", "1.300")],
    }


@pytest.mark.parametrize("cell", ["ge_probe_1", "ge_tall_1"])
def test_all_metal_is_covered(tmp_path, cell):
    gds = draw(tmp_path, probe() if cell == "ge_probe_1" else tall(), cell=cell)
    macro = parse_lef(lef.format_library(lef.build_macro(gds, PROBE_CDL)))
    for name in ("li1", "met1", "met2"):
        metal = drawn(gds, name)
        assert (metal - lef_region(macro, name)).is_empty(), name
        obstruction = db.Region([db.Box(*(round(float(v) * 1000) for v in rect)) for rect in macro["obs"].get(name, [])])
        pins = lef_region({"pins": macro["pins"], "obs": {}}, name)
        assert (obstruction & pins).is_empty(), name


def test_double_height_cell(tmp_path):
    gds = draw(tmp_path, tall(), cell="ge_tall_1")
    macro = parse_lef(lef.format_library(lef.build_macro(gds, PROBE_CDL)))
    assert macro["size"] == ("0.920", "5.440")
    assert macro["site"] == "unithddbl"
    pins = macro["pins"]
    assert pins["VGND"]["ports"] == [
        {"met1": [("0.000", "-0.240", "0.920", "0.240")]},
        {"met1": [("0.000", "5.200", "0.920", "5.680")]},
    ]
    assert pins["VPWR"]["ports"] == [{"met1": [("0.000", "2.480", "0.920", "2.960")]}]
    assert pins["VNB"]["ports"] == [
        {"pwell": [("0.000", "0.000", "0.920", "1.305")]},
        {"pwell": [("0.000", "4.135", "0.920", "5.440")]},
    ]


def test_pwell_pin_is_preferred(tmp_path):
    items = probe() + [("box", "pwell.pin", 0.145, -0.085, 0.315, 0.085)]
    macro = parse_lef(lef.format_library(lef.build_macro(draw(tmp_path, items), PROBE_CDL)))
    assert macro["pins"]["VNB"]["ports"] == [{"pwell": [("0.145", "-0.085", "0.315", "0.085")]}]


def test_met2_supply_rail(tmp_path):
    items = probe() + [
        ("box", "met2", 0, 1.8, 1.38, 2.1),
        ("box", "met2.pin", 0, 1.8, 1.38, 2.1),
        ("label", "met2.label", "VDDH", 0.23, 1.95),
    ]
    gds = draw(tmp_path, items, cell="ge_high_1")
    pins = parse_lef(lef.format_library(lef.build_macro(gds, PROBE_CDL)))["pins"]
    assert pins["VDDH"] == {
        "direction": "INOUT",
        "use": "POWER",
        "shape": "ABUTMENT",
        "ports": [{"met2": [("0.000", "1.800", "1.380", "2.100")]}],
    }
    assert pins["X"]["direction"] == "INOUT"


def test_split_cdl_lines(tmp_path):
    gds = draw(tmp_path, probe())
    plain = lef.format_library(lef.build_macro(gds, PROBE_CDL))
    assert lef.format_library(lef.build_macro(gds, CASES / "split.cdl")) == plain


def test_label_on_pin_edge_is_accepted(tmp_path):
    items = without(probe(), ("label", "li1.label", "A", 0.295, 1.19)) + [("label", "li1.label", "A", 0.445, 1.615)]
    pins = parse_lef(lef.format_library(lef.build_macro(draw(tmp_path, items), PROBE_CDL)))["pins"]
    assert pins["A"]["ports"] == [{"li1": [("0.145", "0.765", "0.445", "1.615")]}]


# DETERMINISM
def test_writing_twice_gives_identical_text(tmp_path):
    gds = draw(tmp_path, probe())
    first = lef.write_lef(gds, PROBE_CDL, tmp_path / "first.lef")
    second = lef.write_lef(gds, PROBE_CDL, tmp_path / "second.lef")
    assert first == second
    assert (tmp_path / "first.lef").read_bytes() == (tmp_path / "second.lef").read_bytes()


def test_shape_order_does_not_matter(tmp_path):
    forward = draw(tmp_path, probe(), filename="forward.gds")
    backward = draw(tmp_path, list(reversed(probe())), filename="backward.gds")
    first = lef.format_library(lef.build_macro(forward, PROBE_CDL, "ge_probe_1"))
    second = lef.format_library(lef.build_macro(backward, PROBE_CDL, "ge_probe_1"))
    assert first == second


# GDS FAULTS
def test_missing_gds(tmp_path):
    path = tmp_path / "ge_probe_1.gds"
    with pytest.raises(lef.LefError, match="is missing") as caught:
        lef.build_macro(path, PROBE_CDL)
    assert str(path) in str(caught.value)


def test_garbled_gds(tmp_path):
    path = tmp_path / "ge_probe_1.gds"
    path.write_text("not a stream file\n")
    with pytest.raises(lef.LefError, match="cannot read GDS file"):
        lef.build_macro(path, PROBE_CDL)


def test_wrong_top_cell(tmp_path):
    gds = draw(tmp_path, probe(), cell="ge_other_1", filename="ge_probe_1.gds")
    with pytest.raises(lef.LefError, match="top cell is ge_other_1, expected ge_probe_1"):
        lef.build_macro(gds, PROBE_CDL)


def test_wrong_database_unit(tmp_path):
    gds = draw(tmp_path, probe(), unit=0.0005)
    with pytest.raises(lef.LefError, match="database unit"):
        lef.build_macro(gds, PROBE_CDL)


@pytest.mark.parametrize("width", [1.385, 1.375])
def test_width_off_the_site_grid(tmp_path, width):
    items = [("box", "areaid.standardc", 0, 0, width, 2.72)] + probe()[1:]
    fails(tmp_path, items, "ge_probe_1", f"width {width:.3f} um is not a whole number of 0.460 um sites")


@pytest.mark.parametrize("height", [2.725, 2.715, 5.445])
def test_height_off_the_rows(tmp_path, height):
    items = [("box", "areaid.standardc", 0, 0, 1.38, height)] + probe()[1:]
    fails(tmp_path, items, "ge_probe_1", f"height {height:.3f} um")


def test_boundary_off_the_origin(tmp_path):
    items = [("box", "areaid.standardc", 0.005, 0, 1.385, 2.72)] + probe()[1:]
    fails(tmp_path, items, "not at the origin")


def test_boundary_missing_or_split(tmp_path):
    fails(tmp_path, probe()[1:], "areaid.standardc (81/4) must hold one rectangle, found 0")
    split = probe()[1:] + [("box", "areaid.standardc", 0, 0, 0.46, 2.72), ("box", "areaid.standardc", 0.92, 0, 1.38, 2.72)]
    fails(tmp_path, split, "found 2")
    notched = probe()[1:] + [("polygon", "areaid.standardc", [(0, 0), (0, 2.72), (1.38, 2.72), (1.38, 1.0), (0.92, 1.0), (0.92, 0)])]
    fails(tmp_path, notched, "boundary at 0.000 0.000 to 1.380 2.720 um is not a rectangle")


def test_unlabelled_pin_shape(tmp_path):
    items = probe() + [("box", "li1.pin", 0.6, 0.5, 0.8, 0.7)]
    fails(tmp_path, items, "ge_probe_1", "li1.pin (67/16)", "0.600 0.500 to 0.800 0.700 um", "no label on li1.label (67/5)")


def test_label_on_no_pin(tmp_path):
    items = probe() + [("label", "li1.label", "B", 0.6, 0.2)]
    fails(tmp_path, items, "ge_probe_1", "label B on li1.label (67/5) at 0.600 0.200 um", "sits on no li1.pin (67/16)")


def test_label_just_off_pin_edge(tmp_path):
    items = without(probe(), ("label", "li1.label", "A", 0.295, 1.19)) + [("label", "li1.label", "A", 0.446, 1.615)]
    fails(tmp_path, items, "label A on li1.label (67/5) at 0.446 1.615 um sits on no")


def test_two_labels_on_one_pin_shape(tmp_path):
    items = probe() + [("label", "li1.label", "B", 0.3, 0.9)]
    fails(tmp_path, items, "li1.pin (67/16) shape at 0.145 0.765 to 0.445 1.615 um carries labels A, B")


def test_pin_shape_off_drawing(tmp_path):
    items = probe() + [("box", "li1.pin", 0.145, 1.615, 0.445, 1.616)]
    fails(tmp_path, items, "li1.pin (67/16) shape at 0.145 1.615 to 0.445 1.616 um is not on li1 (67/20) drawing")


def test_label_is_not_a_pin_name(tmp_path):
    items = probe() + [("label", "li1.label", "A B", 0.3, 0.9)]
    fails(tmp_path, items, "label 'A B'", "is not a pin name")


def test_slanted_shape(tmp_path):
    slant = [(0.6, 0.5), (0.8, 0.5), (0.8, 0.7)]
    fails(tmp_path, probe() + [("polygon", "met2", slant)], "met2 shape at 0.600 0.500 to 0.800 0.700 um is not rectilinear")


def test_nwell_without_label(tmp_path):
    items = without(probe(), ("label", "nwell.label", "VPB", 0.23, 2.72))
    fails(tmp_path, items, "nwell (64/20) or nwell.pin (64/16) shape at -0.190 1.305 to 1.570 2.910 um has no label")


def test_nwell_pin_off_nwell(tmp_path):
    items = probe() + [("box", "nwell.pin", 0.145, 1.2, 0.315, 1.37)]
    fails(tmp_path, items, "shape at 0.145 1.200 to 0.315 1.305 um is not on nwell (64/20) drawing")


def test_pwell_without_label(tmp_path):
    items = without(probe(), ("label", "pwell.label", "VNB", 0.23, 0))
    fails(tmp_path, items, "pwell (the cell area outside the nwell) shape at 0.000 0.000 to 1.380 1.305 um has no label")


def test_pwell_label_over_nwell(tmp_path):
    items = without(probe(), ("label", "pwell.label", "VNB", 0.23, 0)) + [("label", "pwell.label", "VNB", 0.23, 2.0)]
    fails(tmp_path, items, "label VNB on pwell.label (64/59) at 0.230 2.000 um sits on no pwell")


def test_swapped_rails(tmp_path):
    items = without(
        probe(), ("label", "met1.label", "VGND", 0.23, 0), ("label", "met1.label", "VPWR", 0.23, 2.72)
    ) + [("label", "met1.label", "VPWR", 0.23, 0), ("label", "met1.label", "VGND", 0.23, 2.72)]
    fails(tmp_path, items, "no VGND rail on met1.pin (68/16) covers 0.000 -0.240 to 1.380 0.240 um")


def test_short_rail(tmp_path):
    items = without(probe(), ("box", "met1.pin", 0, 2.72 - 0.24, 1.38, 2.72 + 0.24)) + [
        ("box", "met1.pin", 0, 2.48, 1.375, 2.96)
    ]
    fails(tmp_path, items, "no VPWR rail")


# CDL FAULTS
@pytest.mark.parametrize(
    "case, message",
    [
        ("missing.cdl", "CDL file"),
        ("other.cdl", "no subcircuit ge_probe_1"),
        ("no_pininfo.cdl", "subcircuit ge_probe_1 has no *.PININFO line"),
        ("short_pininfo.cdl", "subcircuit ge_probe_1 has no PININFO for X"),
        ("garbled_pininfo.cdl", "cannot parse PININFO entry 'X:Q'"),
        ("conflict_pininfo.cdl", "PININFO gives A of ge_probe_1 two directions"),
        ("extra_pininfo.cdl", "PININFO of ge_probe_1 names Y, which are not subcircuit ports"),
        ("twice.cdl", "subcircuit ge_probe_1 is defined twice"),
        ("without_x.cdl", "layout pins X have no PININFO"),
        ("with_y.cdl", "CDL pins Y have no labelled shape"),
    ],
)
def test_cdl_faults(tmp_path, case, message):
    fails(tmp_path, probe(), message, cdl=CASES / case)


# COMMAND LINE
def run_command(*args):
    return subprocess.run(
        [sys.executable, "-m", "gewatch.lef", *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=120
    )


def test_command_line(tmp_path):
    gds = draw(tmp_path, probe())
    output = tmp_path / "lef" / "ge_probe_1.lef"
    result = run_command(gds, PROBE_CDL, "-o", output)
    assert result.returncode == 0, result.stderr
    assert output.read_text() == (CASES / "ge_probe_1.lef").read_text()


def test_command_line_failure(tmp_path):
    output = tmp_path / "ge_probe_1.lef"
    result = run_command(tmp_path / "ge_probe_1.gds", PROBE_CDL, "-o", output)
    assert result.returncode == 1
    assert result.stderr.startswith("lef: GDS file")
    assert not output.exists()


# OPENROAD READBACK
READBACK = """\
read_lef {tech}
read_lef {lef}
set master [[ord::get_db] findMaster {cell}]
puts "MASTER [$master getWidth] [$master getHeight] [[$master getSite] getName]"
foreach term [$master getMTerms] {{
    set boxes 0
    foreach pin [$term getMPins] {{ incr boxes [llength [$pin getGeometry]] }}
    puts "TERM [$term getName] [$term getIoType] [$term getSigType] [llength [$term getMPins]] $boxes"
}}
puts "OBS [llength [$master getObstructions]]"
"""


def openroad(folder, lef_path, cell):
    program = shutil.which("openroad")
    if program is None:
        pytest.fail("openroad is not on PATH")
    tech = Path(os.environ["PDK_ROOT"]) / TECH_LEF
    script = Path(folder) / f"{cell}.tcl"
    script.write_text(READBACK.format(tech=tech, lef=lef_path, cell=cell))
    result = subprocess.run(
        [program, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120
    )
    return result.returncode, result.stdout + result.stderr


def complaints(log):
    return [line for line in log.splitlines() if "ERROR" in line.upper() or "WARNING" in line.upper()]


@pytest.mark.parametrize("cell", ["ge_probe_1", "ge_tall_1"])
def test_openroad_reads_the_macro(tmp_path, cell):
    gds = draw(tmp_path, probe() if cell == "ge_probe_1" else tall(), cell=cell)
    path = tmp_path / f"{cell}.lef"
    text = lef.write_lef(gds, PROBE_CDL, path)
    code, log = openroad(tmp_path, path, cell)
    assert code == 0, log
    assert complaints(log) == [], log

    macro = parse_lef(text)
    width, height = (round(float(value) * 1000) for value in macro["size"])
    assert f"MASTER {width} {height} {macro['site']}" in log
    for name, pin in macro["pins"].items():
        boxes = sum(len(rects) for port in pin["ports"] for rects in port.values())
        assert f"TERM {name} {pin['direction']} {pin['use']} {len(pin['ports'])} {boxes}" in log
    assert f"OBS {sum(len(rects) for rects in macro['obs'].values())}" in log


def test_openroad_complaints_are_caught(tmp_path):
    path = tmp_path / "ge_probe_1.lef"
    path.write_text((CASES / "ge_probe_1.lef").read_text().replace("LAYER li1 ;", "LAYER nolayer ;"))
    code, log = openroad(tmp_path, path, "ge_probe_1")
    assert complaints(log), log
