from .. import primitives as p
from . import tracks as t
from .blocks import contact_loop, nand_block

# WIN = CLK AND NOT (CLK through three inverters). The middle inverter is long
# (L = 0.5 um), which sets the width and makes it grow with cold and low supply
# about as fast as a flip-flop's setup does.

DELAY_LENGTH = 500
DELAY_P_WIDTH = 550


def ge_wwgen_1():
    """Window generator: a pulse of width t_win1 on each rising CLK."""
    canvas = p.new_canvas("ge_wwgen_1")
    width = 10 * p.SITE_WIDTH
    p.row_template(canvas, width)

    size = p.nm("licon.size")
    spacing = p.nm("licon.gate_spacing")
    first = t.FIRST_GATE
    outer, supply = first - t.HALF_PITCH, first + t.HALF_PITCH
    delay = supply + size // 2 + spacing + DELAY_LENGTH // 2
    delayed = delay + DELAY_LENGTH // 2 + spacing + size // 2
    block = delayed + 2 * (size // 2 + p.nm("licon.diff_enclosure")) + p.nm("diff.spacing") + t.HALF_PITCH
    n_row, p_row = t.n_row(t.NARROW), t.p_row(DELAY_P_WIDTH)
    p_contact = t.cover(p_row)
    delay_row = t.below_p(DELAY_P_WIDTH)

    # TRANSISTORS
    low = t.N_BOTTOM - p.nm("poly.gate_extension")
    high = t.P_TOP + p.nm("poly.gate_extension")
    for kind, (y0, y1) in (("n", n_row), ("p", p_row)):
        p.fet_row(canvas, kind, [(first, "CLK")], y0, y1 - y0, x1=supply, poly_low=low, poly_high=high)
        p.fet_row(canvas, kind, [(delay, "C1")], y0, y1 - y0, x0=supply, l=DELAY_LENGTH, poly_low=low, poly_high=high)

    # DIFFUSION CONTACTS
    for x in (outer, supply, delayed):
        p.diff_contacts(canvas, x, *n_row)
        p.diff_contacts(canvas, x, *p_row)

    # POLY CONTACTS
    p.poly_contact(canvas, first, t.INPUT_ROW)
    p.poly_contact(canvas, delay, delay_row)

    # SUPPLY STRAPS
    p.li_cover(canvas, supply - t.PAD_HALF, 0, supply + t.PAD_HALF, t.N_CUT[1])
    p.li_cover(canvas, supply - t.PAD_HALF, t.cut(p_row)[0], supply + t.PAD_HALF, p.ROW_HEIGHT)

    # C1 LOOP ROUND THE CLOCK CONTACT
    contact_loop(canvas, outer, first + t.BESIDE, delay + t.LI_HALF, t.pad(delay_row)[1], p_contact[1])

    # C2
    p.li_cover(canvas, delayed - t.LI_HALF, t.N_CONTACT[0], delayed + t.LI_HALF, p_contact[1])

    # CLOCK PAD
    clock = (first - t.LI_HALF, t.INPUT_PAD[0], first + t.LI_HALF, t.INPUT_PAD[1])
    p.li_cover(canvas, *clock)

    pads = nand_block(canvas, block, {"in": "C2", "inverted": "C3", "other": "CLK", "middle": "NB"})

    # METAL 1 JUMPERS
    # The clock and C2 reach contacts that li1 loops enclose, so both cross on metal 1.
    p.li_met1_stack(canvas, delayed, t.INPUT_ROW, met1=False)
    p.li_met1_stack(canvas, block, t.INPUT_ROW, met1=False)
    side, end = p.nm("met1.mcon_enclosure"), p.nm("met1.mcon_enclosure_one")
    canvas.box("met1", delayed - size // 2 - end, t.INPUT_ROW - size // 2 - side,
               block + size // 2 + end, t.INPUT_ROW + size // 2 + side)
    other = (pads["other"][0] + pads["other"][2]) // 2
    p.li_met1_stack(canvas, first, t.INPUT_ROW, met1=False)
    p.li_met1_stack(canvas, other, t.JUMPER_ROW, met1=False)
    canvas.box("met1", first - size // 2 - side, t.INPUT_ROW - size // 2 - end,
               first + size // 2 + side, t.JUMPER_ROW + size // 2 + side)
    canvas.box("met1", first - size // 2 - side, t.JUMPER_ROW - size // 2 - side,
               other + size // 2 + end, t.JUMPER_ROW + size // 2 + side)

    # PINS
    p.pin(canvas, "CLK", clock)
    p.pin(canvas, "WIN", pads["output"])

    p.close(canvas)
    return canvas
