from .. import primitives as p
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
    poly = p.nm("poly.width")
    first = 470
    outer, supply = first - p.contacted_pitch() // 2, first + p.contacted_pitch() // 2
    delay = supply + size // 2 + spacing + DELAY_LENGTH // 2
    delayed = delay + DELAY_LENGTH // 2 + spacing + size // 2
    block = delayed + 2 * (size // 2 + p.nm("licon.diff_enclosure")) + p.nm("diff.spacing") + p.contacted_pitch() // 2

    # TRANSISTORS
    n_bottom, p_top, narrow = 235, 2485, 420
    low = n_bottom - p.nm("poly.gate_extension")
    high = p_top + p.nm("poly.gate_extension")
    for kind, y0, w in (("n", n_bottom, narrow), ("p", p_top - DELAY_P_WIDTH, DELAY_P_WIDTH)):
        p.fet_row(canvas, kind, [(first, "CLK")], y0, w, x1=supply, poly_low=low, poly_high=high)
        p.fet_row(canvas, kind, [(delay, "C1")], y0, w, x0=supply, l=DELAY_LENGTH, poly_low=low, poly_high=high)

    # DIFFUSION CONTACTS
    for x in (outer, supply, delayed):
        p.diff_contacts(canvas, x, n_bottom, n_bottom + narrow)
        p.diff_contacts(canvas, x, p_top - DELAY_P_WIDTH, p_top)

    # POLY CONTACTS
    p.poly_contact(canvas, first, 1205)
    p.poly_contact(canvas, delay, 1615)

    # SUPPLY STRAPS
    p.li_cover(canvas, supply - 165, 0, supply + 165, 530)
    p.li_cover(canvas, supply - 165, 2125, supply + 165, 2720)

    # C1 LOOP ROUND THE CLOCK CONTACT
    contact_loop(canvas, outer, supply + 45, delay + 85, 1780, 2375)

    # C2
    p.li_cover(canvas, delayed - 85, 280, delayed + 85, 2375)

    # CLOCK PAD
    p.li_cover(canvas, first - 85, 1040, first + 85, 1370)

    pads = nand_block(canvas, block, {"in": "C2", "inverted": "C3", "other": "CLK", "middle": "NB"})

    # METAL 1 JUMPERS
    # The clock and C2 reach contacts that li1 loops enclose, so both cross on metal 1.
    p.li_met1_stack(canvas, delayed, 1205, met1=False)
    p.li_met1_stack(canvas, block, 1205, met1=False)
    side, end = p.nm("met1.mcon_enclosure"), p.nm("met1.mcon_enclosure_one")
    canvas.box("met1", delayed - size // 2 - end, 1205 - size // 2 - side,
               block + size // 2 + end, 1205 + size // 2 + side)
    other = (pads["other"][0] + pads["other"][2]) // 2
    p.li_met1_stack(canvas, first, 1205, met1=False)
    p.li_met1_stack(canvas, other, 1700, met1=False)
    canvas.box("met1", first - size // 2 - side, 1205 - size // 2 - end,
               first + size // 2 + side, 1700 + size // 2 + side)
    canvas.box("met1", first - size // 2 - side, 1700 - size // 2 - side,
               other + size // 2 + end, 1700 + size // 2 + side)

    # PINS
    p.pin(canvas, "CLK", (first - 85, 1040, first + 85, 1370))
    p.pin(canvas, "WIN", pads["output"])

    p.close(canvas)
    return canvas
