from dataclasses import dataclass

import klayout.db as db

from . import detector, flop, isolation, window

GENERATORS = {
    "ge_isolo_1": isolation.ge_isolo_1,
    "ge_wwgen_1": window.ge_wwgen_1,
    "ge_wdet_1": detector.ge_wdet_1,
    "ge_wdff_1": flop.ge_wdff_1,
}


@dataclass
class Built:
    name: str
    layout: db.Layout
    cell: db.Cell
    devices: list


def build(name):
    try:
        generator = GENERATORS[name]
    except KeyError:
        raise KeyError(f"no generator for cell {name!r}") from None
    canvas = generator()
    return Built(name, canvas.layout, canvas.cell, canvas.devices)


def build_all():
    return [build(name) for name in GENERATORS]
