from .. import primitives as p

# The inverter shares only its p-diffusion with the NAND, and the output inverter has
# its own n-diffusion, so the n-row is cut after the NAND stack. The inverted input
# loops round the inverter's own poly contact, which therefore has no li1 way out.


def contact_loop(canvas, outer, strip_left, strip_right, strip_top, outer_top):
    """An output that joins its n- and p-contacts at x = outer round the poly contact beside them.

    The strip from strip_left to strip_right carries the loop past that contact and onto the
    next gate's contact, which lies within it.
    """
    p.li_cover(canvas, outer - 85, 280, outer + 85, 870)
    p.li_cover(canvas, outer - 85, 700, strip_right, 870)
    p.li_cover(canvas, strip_left, 700, strip_right, strip_top)
    p.li_cover(canvas, outer - 85, 1540, strip_right, 1710)
    p.li_cover(canvas, outer - 85, 1540, outer + 85, outer_top)


def nand_block(canvas, x0, nets):
    """OUT = NOT NAND(NOT IN, OTHER), with its first gate at x0; returns the pads."""
    pitch = p.contacted_pitch()
    poly = p.nm("poly.width")
    gate_in, gate_inverted, gate_other = x0, x0 + pitch, x0 + 2 * pitch
    gate_middle = gate_other + 2 * (poly // 2 + p.diffusion_end()) + p.nm("diff.spacing")
    s0, s1, s2 = gate_in - pitch // 2, gate_in + pitch // 2, gate_inverted + pitch // 2
    s3a, s3b, s4 = gate_other + pitch // 2, gate_middle - pitch // 2, gate_middle + pitch // 2

    # TRANSISTORS
    narrow, wide_n, wide_p = 420, 650, 1000
    n_bottom, p_top = 235, 2485
    stack_end = gate_other + poly // 2 + p.diffusion_end()
    step = gate_other + 470
    stack = [(gate_in, nets["in"]), (gate_inverted, nets["inverted"]), (gate_other, nets["other"])]
    p.fet_row(canvas, "n", stack, n_bottom, narrow,
              x1=stack_end, poly_high=p_top + p.nm("poly.gate_extension"))
    p.fet_row(canvas, "n", [(gate_middle, nets["middle"])], n_bottom, wide_n,
              poly_high=p_top + p.nm("poly.gate_extension"))
    p.fet_row(canvas, "p", stack, p_top - narrow, narrow,
              x1=step, poly_low=n_bottom - p.nm("poly.gate_extension"))
    p.fet_row(canvas, "p", [(gate_middle, nets["middle"])], p_top - wide_p, wide_p,
              x0=step, poly_low=n_bottom - p.nm("poly.gate_extension"))

    # DIFFUSION CONTACTS
    n_row = (n_bottom, n_bottom + narrow)
    p_row = (p_top - narrow, p_top)
    for x in (s0, s1, s3a):
        p.diff_contacts(canvas, x, *n_row)
    for x in (s3b, s4):
        p.diff_contacts(canvas, x, n_bottom, n_bottom + narrow, count=1)
    for x in (s0, s1, s2):
        p.diff_contacts(canvas, x, *p_row)
    p.diff_contacts(canvas, s3b, *p_row)
    p.diff_contacts(canvas, s4, 1775, 2405, count=2)

    # POLY CONTACTS
    p.poly_contact(canvas, gate_in, 1205)
    p.poly_contact(canvas, gate_inverted, 1745)
    p.poly_contact(canvas, gate_other, 1205)
    p.poly_contact(canvas, gate_middle, 1160)

    # SUPPLY STRAPS
    p.li_cover(canvas, s1 - 165, 0, s1 + 165, 530)
    p.li_cover(canvas, s3b - 85, 0, s3b + 85, 610)
    p.li_cover(canvas, s1 - 165, 2190, s1 + 165, 2720)
    p.li_cover(canvas, s3b - 85, 2110, s3b + 85, 2720)

    # INVERTED INPUT
    contact_loop(canvas, s0, gate_inverted - 165, gate_inverted + 85, 1910, 2440)

    # NAND OUTPUT
    p.li_cover(canvas, s2 - 85, 2080, s2 + 85, 2440)
    p.li_cover(canvas, s2 - 85, 2080, gate_other + 425, 2250)
    p.li_cover(canvas, s3a - 85, 280, s3a + 85, 610)
    p.li_cover(canvas, gate_other + 255, 280, gate_other + 425, 2250)
    p.li_cover(canvas, gate_other + 255, 995, gate_middle + 85, 1165)
    p.li_cover(canvas, gate_middle - 85, 995, gate_middle + 85, 1325)

    # OUTPUT
    p.li_cover(canvas, s4 - 85, 280, s4 + 85, 825)
    p.li_cover(canvas, s4 - 85, 655, gate_middle + 425, 825)
    p.li_cover(canvas, gate_middle + 255, 655, gate_middle + 425, 1825)
    p.li_cover(canvas, s4 - 85, 1695, gate_middle + 425, 2425)

    # INPUTS
    p.li_cover(canvas, gate_in - 85, 1040, gate_in + 85, 1370)
    p.li_cover(canvas, gate_other - 85, 1040, gate_other + 85, 1910)

    return {
        "in": (gate_in - 85, 1040, gate_in + 85, 1370),
        "other": (gate_other - 85, 1040, gate_other + 85, 1910),
        "output": (s4 - 85, 1695, gate_middle + 425, 2425),
        "right": gate_middle + 425,
    }
