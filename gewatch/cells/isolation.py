from .. import primitives as p
from . import tracks as t
from .blocks import nand_block


def ge_isolo_1():
    """X = A AND NOT ISO: ISO inverter, NAND of A and ISO_B, output inverter."""
    canvas = p.new_canvas("ge_isolo_1")
    width = 6 * p.SITE_WIDTH
    p.row_template(canvas, width)
    pads = nand_block(canvas, t.FIRST_GATE, {"in": "ISO", "inverted": "ISO_B", "other": "A", "middle": "N"})

    # PINS
    p.pin(canvas, "ISO", pads["in"])
    p.pin(canvas, "A", pads["other"])
    p.pin(canvas, "X", pads["output"])

    p.close(canvas)
    return canvas
