from .. import primitives as p

# The inverter on ISO shares only its p-diffusion with the NAND, and the output
# inverter has its own n-diffusion, so the n-row is cut after the NAND stack.


def ge_isolo_1():
    """X = A AND NOT ISO: ISO inverter, NAND of A and ISO_B, output inverter."""
    canvas = p.new_canvas("ge_isolo_1")
    width = 6 * p.SITE_WIDTH
    p.row_template(canvas, width)

    pitch = p.contacted_pitch()
    poly = p.nm("poly.width")
    iso, iso_b, a = 470, 470 + pitch, 470 + 2 * pitch
    inverter = a + 2 * (poly // 2 + p.diffusion_end()) + p.nm("diff.spacing")
    s0, s1, s2 = iso - pitch // 2, iso + pitch // 2, iso_b + pitch // 2
    s3a, s3b, s4 = a + pitch // 2, inverter - pitch // 2, inverter + pitch // 2

    # TRANSISTORS
    narrow, wide_n, wide_p = 420, 650, 1000
    n_bottom, p_top = 235, 2485
    stack_end = a + poly // 2 + p.diffusion_end()
    step = 1780
    p.fet_row(canvas, "n", [(iso, "ISO"), (iso_b, "ISO_B"), (a, "A")], n_bottom, narrow,
              x1=stack_end, poly_high=p_top + p.nm("poly.gate_extension"))
    p.fet_row(canvas, "n", [(inverter, "N")], n_bottom, wide_n,
              poly_high=p_top + p.nm("poly.gate_extension"))
    p.fet_row(canvas, "p", [(iso, "ISO"), (iso_b, "ISO_B"), (a, "A")], p_top - narrow, narrow,
              x1=step, poly_low=n_bottom - p.nm("poly.gate_extension"))
    p.fet_row(canvas, "p", [(inverter, "N")], p_top - wide_p, wide_p,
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
    p.poly_contact(canvas, iso, 1205)
    p.poly_contact(canvas, iso_b, 1745)
    p.poly_contact(canvas, a, 1205)
    p.poly_contact(canvas, inverter, 1160)

    # SUPPLY STRAPS
    p.li_cover(canvas, s1 - 165, 0, s1 + 165, 530)
    p.li_cover(canvas, s3b - 85, 0, s3b + 85, 610)
    p.li_cover(canvas, s1 - 165, 2190, s1 + 165, 2720)
    p.li_cover(canvas, s3b - 85, 2110, s3b + 85, 2720)

    # ISO_B
    p.li_cover(canvas, s0 - 85, 280, s0 + 85, 870)
    p.li_cover(canvas, s0 - 85, 700, iso_b + 85, 870)
    p.li_cover(canvas, iso_b - 165, 700, iso_b + 85, 1910)
    p.li_cover(canvas, s0 - 85, 1540, iso_b + 85, 1710)
    p.li_cover(canvas, s0 - 85, 1540, s0 + 85, 2440)

    # N
    p.li_cover(canvas, s2 - 85, 2080, s2 + 85, 2440)
    p.li_cover(canvas, s2 - 85, 2080, a + 425, 2250)
    p.li_cover(canvas, s3a - 85, 280, s3a + 85, 610)
    p.li_cover(canvas, a + 255, 280, a + 425, 2250)
    p.li_cover(canvas, a + 255, 995, inverter + 85, 1165)
    p.li_cover(canvas, inverter - 85, 995, inverter + 85, 1325)

    # X
    p.li_cover(canvas, s4 - 85, 280, s4 + 85, 825)
    p.li_cover(canvas, s4 - 85, 655, inverter + 425, 825)
    p.li_cover(canvas, inverter + 255, 655, inverter + 425, 1825)
    p.li_cover(canvas, s4 - 85, 1695, width - 85, 2425)

    # INPUTS
    p.li_cover(canvas, iso - 85, 1040, iso + 85, 1370)
    p.li_cover(canvas, a - 85, 1040, a + 85, 1910)

    # PINS
    p.pin(canvas, "ISO", (iso - 85, 1040, iso + 85, 1370))
    p.pin(canvas, "A", (a - 85, 1040, a + 85, 1910))
    p.pin(canvas, "X", (s4 - 85, 1695, width - 85, 2425))

    p.close(canvas)
    return canvas
