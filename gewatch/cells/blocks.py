from .. import primitives as p
from . import tracks as t

# The inverter shares only its p-diffusion with the NAND, and the output inverter has
# its own n-diffusion, so the n-row is cut after the NAND stack. The inverted input
# loops round the inverter's own poly contact, which therefore has no li1 way out.

OUTPUT_N_WIDTH = 650
OUTPUT_P_WIDTH = 1000


def contact_loop(canvas, outer, strip_left, strip_right, strip_top, outer_top):
    """An output that joins its n- and p-contacts at x = outer round the poly contact beside them.

    The strip from strip_left to strip_right carries the loop past that contact and onto the
    next gate's contact, which lies within it.
    """
    left, right = outer - t.LI_HALF, outer + t.LI_HALF
    p.li_cover(canvas, left, t.N_CONTACT[0], right, t.LOW_RUN[1])
    p.li_cover(canvas, left, t.LOW_RUN[0], strip_right, t.LOW_RUN[1])
    p.li_cover(canvas, strip_left, t.LOW_RUN[0], strip_right, strip_top)
    p.li_cover(canvas, left, t.HIGH_RUN[0], strip_right, t.HIGH_RUN[1])
    p.li_cover(canvas, left, t.HIGH_RUN[0], right, outer_top)


def nand_block(canvas, x0, nets):
    """OUT = NOT NAND(NOT IN, OTHER), with its first gate at x0; returns the pads."""
    pitch = t.PITCH
    poly = p.nm("poly.width")
    li = p.nm("li.width")
    gate_in, gate_inverted, gate_other = x0, x0 + pitch, x0 + 2 * pitch
    gate_middle = gate_other + 2 * (poly // 2 + p.diffusion_end()) + p.nm("diff.spacing")
    s0, s1, s2 = gate_in - t.HALF_PITCH, gate_in + t.HALF_PITCH, gate_inverted + t.HALF_PITCH
    s3a, s3b, s4 = gate_other + t.HALF_PITCH, gate_middle - t.HALF_PITCH, gate_middle + t.HALF_PITCH
    middle_row = t.above_n(OUTPUT_N_WIDTH)
    middle_pad = t.pad(middle_row)
    output_run = t.run_below(middle_pad[0])

    # TRANSISTORS
    stack_end = gate_other + poly // 2 + p.diffusion_end()
    step = gate_other + t.P_STEP
    low = t.N_BOTTOM - p.nm("poly.gate_extension")
    high = t.P_TOP + p.nm("poly.gate_extension")
    stack = [(gate_in, nets["in"]), (gate_inverted, nets["inverted"]), (gate_other, nets["other"])]
    p.fet_row(canvas, "n", stack, t.N_BOTTOM, t.NARROW, x1=stack_end, poly_high=high)
    p.fet_row(canvas, "n", [(gate_middle, nets["middle"])], t.N_BOTTOM, OUTPUT_N_WIDTH, poly_high=high)
    p.fet_row(canvas, "p", stack, t.P_TOP - t.NARROW, t.NARROW, x1=step, poly_low=low)
    p.fet_row(canvas, "p", [(gate_middle, nets["middle"])], t.P_TOP - OUTPUT_P_WIDTH, OUTPUT_P_WIDTH,
              x0=step, poly_low=low)

    # DIFFUSION CONTACTS
    n_row, p_row = t.n_row(t.NARROW), t.p_row(t.NARROW)
    for x in (s0, s1, s3a):
        p.diff_contacts(canvas, x, *n_row)
    for x in (s3b, s4):
        p.diff_contacts(canvas, x, *n_row, count=1)
    for x in (s0, s1, s2):
        p.diff_contacts(canvas, x, *p_row)
    p.diff_contacts(canvas, s3b, *p_row)
    # The output's two cuts keep to the upper part of its p-row, inside the output pin.
    enclosure = p.nm("li.licon_enclosure_one")
    _, output_top = p.diff_contacts(canvas, s4, t.OUTPUT_BOTTOM + enclosure, t.P_TOP - enclosure, count=2)

    # POLY CONTACTS
    p.poly_contact(canvas, gate_in, t.INPUT_ROW)
    p.poly_contact(canvas, gate_inverted, t.UPPER_ROW)
    p.poly_contact(canvas, gate_other, t.INPUT_ROW)
    p.poly_contact(canvas, gate_middle, middle_row)

    # SUPPLY STRAPS
    p.li_cover(canvas, s1 - t.PAD_HALF, 0, s1 + t.PAD_HALF, t.N_CUT[1])
    p.li_cover(canvas, s3b - t.LI_HALF, 0, s3b + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, s1 - t.PAD_HALF, t.P_CUT[0], s1 + t.PAD_HALF, p.ROW_HEIGHT)
    p.li_cover(canvas, s3b - t.LI_HALF, t.P_CONTACT[0], s3b + t.LI_HALF, p.ROW_HEIGHT)

    # INVERTED INPUT
    contact_loop(canvas, s0, gate_in + t.BESIDE, gate_inverted + t.LI_HALF, t.UPPER_PAD[1], t.P_CONTACT[1])

    # NAND OUTPUT
    track = gate_other + t.BESIDE
    p.li_cover(canvas, s2 - t.LI_HALF, t.TOP_RUN[0], s2 + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, s2 - t.LI_HALF, t.TOP_RUN[0], track + li, t.TOP_RUN[1])
    p.li_cover(canvas, s3a - t.LI_HALF, t.N_CONTACT[0], s3a + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, track, t.N_CONTACT[0], track + li, t.TOP_RUN[1])
    p.li_cover(canvas, track, middle_pad[0], gate_middle + t.LI_HALF, middle_pad[0] + li)
    p.li_cover(canvas, gate_middle - t.LI_HALF, middle_pad[0], gate_middle + t.LI_HALF, middle_pad[1])

    # OUTPUT
    track = gate_middle + t.BESIDE
    output = (s4 - t.LI_HALF, t.OUTPUT_BOTTOM, track + li, output_top + enclosure)
    p.li_cover(canvas, s4 - t.LI_HALF, t.N_CONTACT[0], s4 + t.LI_HALF, output_run[1])
    p.li_cover(canvas, s4 - t.LI_HALF, output_run[0], track + li, output_run[1])
    p.li_cover(canvas, track, output_run[0], track + li, t.OUTPUT_BOTTOM + li)
    p.li_cover(canvas, *output)

    # INPUTS
    pad_in = (gate_in - t.LI_HALF, t.INPUT_PAD[0], gate_in + t.LI_HALF, t.INPUT_PAD[1])
    pad_other = (gate_other - t.LI_HALF, t.INPUT_PAD[0], gate_other + t.LI_HALF, t.UPPER_PAD[1])
    p.li_cover(canvas, *pad_in)
    p.li_cover(canvas, *pad_other)

    return {"in": pad_in, "other": pad_other, "output": output, "right": track + li}
