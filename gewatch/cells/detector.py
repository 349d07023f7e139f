import math

from .. import primitives as p
from . import tracks as t
from .blocks import contact_loop

# Left to right: B1 and B2 as in the window generator, I1 and I2, the pulse pair (MPI3, MNI3,
# MPT, MNT), then the output inverter, keeper and precharge device. The pulse pair's n-row
# cannot share I2's diffusion, so its p-row is stretched to line up with it. P crosses E1 and
# E2 however the pair is wired, so it runs on metal 1 along the rails' edges.

# W and L of each device in nanometres
SIZES = {
    "MPB1": (420, 150), "MNB1": (420, 150),
    "MPB2": (550, 500), "MNB2": (420, 500),
    "MPI1": (420, 150), "MNI1": (420, 150),
    "MPI2": (1000, 150), "MNI2": (420, 150),
    "MPI3": (1000, 150), "MNI3": (420, 150),
    "MPT": (420, 150), "MNT": (420, 150),
    "MPPRE": (420, 150), "MPKEEP": (420, 350),
    "MNEDGE": (650, 150), "MNWIN": (650, 150),
    "MPWARN": (1000, 150), "MNWARN": (420, 150),
}


def width_of(name):
    return SIZES[name][0]


def length_of(name):
    return SIZES[name][1]


def longest(*names):
    return max(length_of(name) for name in names)


# COLUMNS

def contact_beside(gate, length):
    return gate + length // 2 + p.nm("licon.gate_spacing") + p.nm("licon.size") // 2


def gate_beside(contact, length):
    return contact + p.nm("licon.size") // 2 + p.nm("licon.gate_spacing") + length // 2


def first_gate(start, length):
    return start + p.diffusion_end() + length // 2


def chain_end(gate, length):
    return gate + length // 2 + p.diffusion_end()


def corner_clearance(spacing, rise):
    """Sideways gap, up to the 5 nm grid, that keeps a corner the spacing away at the given rise."""
    if rise >= spacing:
        return 0
    gap = math.isqrt(spacing * spacing - rise * rise)
    gap += gap * gap < spacing * spacing - rise * rise
    return -(-gap // 5) * 5


def ge_wdet_1():
    """Warning detector: WARN rises on a DD edge inside the window and falls with CLK."""
    canvas = p.new_canvas("ge_wdet_1")
    size = p.nm("licon.size")
    li = p.nm("li.width")
    space = p.nm("li.spacing")
    gap = p.nm("diff.spacing")
    extension = p.nm("poly.gate_extension")
    overhang = p.nm("diff.gate_extension")
    clear = p.nm("poly.diff_spacing")
    pad_half = size // 2 + p.nm("licon.poly_enclosure")
    pad_pitch = 2 * pad_half + p.nm("poly.spacing")
    landing = size // 2 + p.nm("met1.mcon_enclosure")
    landing_end = size // 2 + p.nm("met1.mcon_enclosure_one")
    metal_space = p.nm("met1.spacing")

    # Where a wider device shares a contact with a narrower one, its diffusion widens no nearer
    # than the poly to diffusion spacing from the narrower gate and, room allowing, a full
    # overhang from its own gate.

    # B1 AND B2
    b1 = first_gate(gap // 2, longest("MPB1", "MNB1"))
    a_supply = contact_beside(b1, longest("MPB1", "MNB1"))
    inner = 2 * b1 - a_supply
    b2 = gate_beside(a_supply, longest("MPB2", "MNB2"))
    delayed = contact_beside(b2, longest("MPB2", "MNB2"))
    a_end = chain_end(b2, longest("MPB2", "MNB2"))
    b2_wide = b1 + length_of("MPB1") // 2 + clear

    # I1 AND I2
    i1 = first_gate(a_end + gap, longest("MPI1", "MNI1"))
    b_supply = contact_beside(i1, longest("MPI1", "MNI1"))
    e1 = 2 * i1 - b_supply
    i2 = gate_beside(b_supply, longest("MPI2", "MNI2"))
    i2_wide = i1 + length_of("MPI1") // 2 + clear
    e2_n = contact_beside(i2, length_of("MNI2"))
    e2_wall = i2 + t.BESIDE
    e2_p = e2_wall + t.LI_HALF
    # The DELAYED pad also keeps the poly contact spacing from the corner of I2's wide diffusion.
    rise = t.P_TOP - width_of("MPI2") - (t.INPUT_ROW + size // 2)
    i1_pad = min(i2 - pad_pitch, i2_wide - corner_clearance(p.nm("licon.poly_pdiff_spacing"), rise) - size // 2)

    # PULSE PAIR
    # MPT's upper pad keeps the poly contact spacing from MPI3's wide diffusion.
    e1_n = chain_end(i2, length_of("MNI2")) + gap + p.nm("licon.diff_enclosure") + size // 2
    i3 = gate_beside(e1_n, longest("MPI3", "MNI3"))
    pulse = contact_beside(i3, longest("MPI3", "MNI3"))
    i3_wide = i3 + length_of("MPI3") // 2 + overhang
    transmission_pad = i3_wide + p.nm("licon.poly_pdiff_spacing") + size // 2
    dd_track = transmission_pad + t.BESIDE
    transmission = dd_track - space - t.PAD_HALF
    too_near = transmission - length_of("MPT") // 2 < i3_wide + clear
    if too_near or transmission < gate_beside(pulse, longest("MPT", "MNT")):
        raise p.GeometryError("ge_wdet_1: MPT comes too near MPI3")
    dd = contact_beside(transmission, longest("MPT", "MNT"))
    pulse_end = chain_end(transmission, longest("MPT", "MNT"))

    # OUTPUT INVERTER, KEEPER AND PRECHARGE
    warn = dd_track + li + space + t.LI_HALF
    out_start = warn - size // 2 - p.nm("licon.diff_enclosure")
    if out_start < pulse_end + gap:
        raise p.GeometryError("ge_wdet_1: the output stage overlaps the pulse pair")
    out = max(gate_beside(warn, longest("MPWARN", "MNWARN")), warn + 2 * t.LI_HALF + space)
    c_supply = contact_beside(out, longest("MPWARN", "MNWARN"))
    out_wide = out + length_of("MPWARN") // 2 + overhang
    keeper = max(gate_beside(c_supply, length_of("MPKEEP")), out_wide + clear + length_of("MPKEEP") // 2)
    keeper_pad = out_wide + p.nm("licon.poly_pdiff_spacing") + size // 2
    win = max(gate_beside(c_supply, length_of("MNWIN")),
              out + (length_of("MNWARN") + length_of("MNWIN")) // 2 + clear + overhang)
    win_wide = win - length_of("MNWIN") // 2 - overhang
    win_pad = max(win, out + pad_pitch)
    edge = win_pad + pad_half + p.nm("poly.spacing") + length_of("MNEDGE") // 2
    dynamic_n = contact_beside(edge, length_of("MNEDGE"))
    dynamic = max(contact_beside(keeper, length_of("MPKEEP")), win_pad + t.PAD_HALF + space + t.LI_HALF,
                  keeper_pad + 2 * t.LI_HALF + space)
    pre = gate_beside(dynamic, length_of("MPPRE"))
    c_supply2 = contact_beside(pre, length_of("MPPRE"))
    pre_pad = dynamic + 2 * t.LI_HALF + space
    edge_pad = dynamic + t.LI_HALF + space + t.PAD_HALF
    width = -(-(chain_end(pre, length_of("MPPRE")) + gap // 2) // p.SITE_WIDTH) * p.SITE_WIDTH
    p.row_template(canvas, width)

    # PAD ROWS
    delay_row = t.below_p(width_of("MPB2"))
    i2_row, i3_row, out_row = t.below_p(width_of("MPI2")), t.below_p(width_of("MPI3")), t.below_p(width_of("MPWARN"))
    transmission_upper, transmission_lower = t.below_p(width_of("MPT")), t.above_n(width_of("MNT"))
    lower_li = (transmission_lower - size // 2, transmission_lower + size // 2)
    upper_li = (transmission_upper - size // 2, transmission_upper + size // 2)
    dd_run = t.run_above(lower_li[1])
    warn_run = t.run_above(t.pad(out_row)[1])
    keeper_row, pre_row = t.below_p(width_of("MPKEEP")), t.below_p(width_of("MPPRE"))
    win_row, edge_row = t.above_n(width_of("MNWIN")), t.above_n(width_of("MNEDGE"))
    win_li = (win_row - size // 2, win_row + size // 2)
    edge_li = (edge_row - size // 2, edge_row + size // 2)
    dynamic_run = t.run_below(min(win_li[0], edge_li[0]))

    # TRANSISTORS
    def row(kind, name, gate, net, **extent):
        if kind == "p":
            y0 = t.P_TOP - width_of(name)
            extent.setdefault("poly_low", t.N_BOTTOM - extension)
        else:
            y0 = t.N_BOTTOM
            extent.setdefault("poly_high", t.P_TOP + extension)
        p.fet_row(canvas, kind, [(gate, net)], y0, width_of(name), l=length_of(name), **extent)

    row("p", "MPB1", b1, "DD", x1=b2_wide)
    row("n", "MNB1", b1, "DD", x1=a_supply)
    row("p", "MPB2", b2, "INNER", x0=b2_wide)
    row("n", "MNB2", b2, "INNER", x0=a_supply)
    row("p", "MPI1", i1, "DELAYED", x1=i2_wide)
    row("n", "MNI1", i1, "DELAYED", x1=b_supply)
    row("p", "MPI2", i2, "E1", x0=i2_wide, x1=e2_p)
    row("n", "MNI2", i2, "E1", x0=b_supply)
    row("p", "MPI3", i3, "DD", x0=e2_p, x1=i3_wide)
    row("n", "MNI3", i3, "DD", x1=pulse)
    row("p", "MPT", transmission, "E2", x0=i3_wide, poly_low=t.pad(transmission_upper)[0])
    row("n", "MNT", transmission, "E1", x0=pulse, poly_high=t.pad(transmission_lower)[1])
    row("p", "MPWARN", out, "DYNAMIC", x0=out_start, x1=out_wide)
    row("n", "MNWARN", out, "DYNAMIC", x0=out_start, x1=win_wide)
    row("p", "MPKEEP", keeper, "WARN", x0=out_wide, x1=dynamic, poly_low=t.pad(keeper_row)[0])
    row("p", "MPPRE", pre, "CLK", x0=dynamic, poly_low=t.pad(pre_row)[0])
    row("n", "MNWIN", win, "WIN", x0=win_wide, x1=(win + edge) // 2, poly_high=t.pad(win_row)[1])
    row("n", "MNEDGE", edge, "P", x0=(win + edge) // 2, poly_high=t.pad(edge_row)[1])

    # DIFFUSION CONTACTS
    narrow_p, narrow_n = t.p_row(t.NARROW), t.n_row(t.NARROW)
    for x in (inner, a_supply, e1, b_supply, e2_p, pulse, dd, warn, c_supply, dynamic, c_supply2):
        p.diff_contacts(canvas, x, *narrow_p, count=1)
    p.diff_contacts(canvas, delayed, *t.p_row(width_of("MPB2")), count=1)
    for x in (inner, a_supply, delayed, e1, b_supply, e2_n, e1_n, pulse, dd, warn, c_supply, dynamic_n):
        p.diff_contacts(canvas, x, *narrow_n, count=1)

    # POLY CONTACTS
    p.poly_contact(canvas, b1, t.INPUT_ROW)
    p.poly_contact(canvas, b2, delay_row)
    p.poly_contact(canvas, i1_pad, t.INPUT_ROW)
    p.poly_contact(canvas, i2, i2_row)
    p.poly_contact(canvas, i3, i3_row)
    p.poly_contact(canvas, transmission_pad, transmission_upper)
    p.poly_contact(canvas, transmission, transmission_lower)
    p.poly_contact(canvas, out, out_row)
    p.poly_contact(canvas, keeper_pad, keeper_row)
    p.poly_contact(canvas, pre_pad, pre_row)
    p.poly_contact(canvas, win_pad, win_row)
    p.poly_contact(canvas, edge_pad, edge_row, reach=edge - length_of("MNEDGE") // 2)

    # SUPPLY STRAPS
    for x in (a_supply, b_supply, c_supply, c_supply2):
        p.li_cover(canvas, x - t.PAD_HALF, t.P_CUT[0], x + t.PAD_HALF, p.ROW_HEIGHT)
    for x in (a_supply, b_supply, c_supply):
        p.li_cover(canvas, x - t.PAD_HALF, 0, x + t.PAD_HALF, t.N_CUT[1])

    # INNER LOOP ROUND THE DD PAD
    contact_loop(canvas, inner, b1 + t.BESIDE, b2 + t.LI_HALF, t.pad(delay_row)[1], t.P_CONTACT[1])
    p.li_cover(canvas, b1 - t.LI_HALF, t.INPUT_PAD[0], b1 + t.LI_HALF, t.INPUT_PAD[1])

    # DELAYED
    p.li_cover(canvas, delayed - t.LI_HALF, t.N_CONTACT[0], delayed + t.LI_HALF, t.cover(t.p_row(width_of("MPB2")))[1])
    p.li_cover(canvas, i1_pad - t.LI_HALF, t.INPUT_PAD[0], i1_pad + t.LI_HALF, t.INPUT_PAD[1])

    # E1 LOOP ROUND THE DELAYED PAD
    strip = i1_pad + t.LI_HALF + space
    low_end = strip + li
    if low_end > e2_n - t.LI_HALF - space:
        raise p.GeometryError("ge_wdet_1: the E1 loop comes too near I2's n-contact")
    p.li_cover(canvas, e1 - t.LI_HALF, t.N_CONTACT[0], e1 + t.LI_HALF, t.LOW_RUN[1])
    p.li_cover(canvas, e1 - t.LI_HALF, t.LOW_RUN[0], low_end, t.LOW_RUN[1])
    p.li_cover(canvas, strip, t.LOW_RUN[0], strip + li, t.HIGH_RUN[1])
    p.li_cover(canvas, e1 - t.LI_HALF, t.HIGH_RUN[0], strip + li, t.HIGH_RUN[1])
    p.li_cover(canvas, e1 - t.LI_HALF, t.HIGH_RUN[0], e1 + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, i2 - t.LI_HALF, t.pad(i2_row)[0], i2 + t.LI_HALF, t.pad(i2_row)[1])

    # E2
    p.li_cover(canvas, e2_n - t.LI_HALF, t.N_CONTACT[0], e2_n + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, e2_wall, t.N_CONTACT[0], e2_wall + li, t.P_CONTACT[1])
    p.li_cover(canvas, e2_wall, upper_li[0], transmission_pad + t.LI_HALF, upper_li[1])
    upper_pad = t.pad(transmission_upper)
    p.li_cover(canvas, transmission_pad - t.LI_HALF, upper_pad[0], transmission_pad + t.LI_HALF, upper_pad[1])

    # E1 AT THE PULSE PAIR
    p.li_cover(canvas, e1_n - t.LI_HALF, t.N_CONTACT[0], e1_n + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, transmission - t.PAD_HALF, lower_li[0], transmission + t.PAD_HALF, lower_li[1])

    # DD
    p.li_cover(canvas, i3 - t.LI_HALF, t.pad(i3_row)[0], i3 + t.LI_HALF, t.pad(i3_row)[1])
    p.li_cover(canvas, i3 - t.LI_HALF, dd_run[0], dd_track + li, dd_run[1])
    p.li_cover(canvas, dd_track, t.N_CONTACT[0], dd_track + li, t.P_CONTACT[1])
    p.li_cover(canvas, dd - t.LI_HALF, t.P_CONTACT[0], dd_track + li, t.P_CONTACT[1])
    p.li_cover(canvas, dd - t.LI_HALF, t.N_CONTACT[0], dd_track + li, t.N_CONTACT[1])

    # P
    p.li_cover(canvas, pulse - t.LI_HALF, t.P_CONTACT[0], pulse + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, pulse - t.LI_HALF, t.N_CONTACT[0], pulse + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, edge_pad - t.PAD_HALF, edge_li[0], edge_pad + t.PAD_HALF, edge_li[1])

    # WARN
    p.li_cover(canvas, warn - t.LI_HALF, t.N_CONTACT[0], warn + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, warn - t.LI_HALF, warn_run[0], keeper_pad + t.LI_HALF, warn_run[1])
    p.li_cover(canvas, keeper_pad - t.LI_HALF, t.pad(keeper_row)[0], keeper_pad + t.LI_HALF, t.pad(keeper_row)[1])

    # DYNAMIC
    p.li_cover(canvas, out - t.LI_HALF, dynamic_run[0], out + t.LI_HALF, t.pad(out_row)[1])
    p.li_cover(canvas, out - t.LI_HALF, dynamic_run[0], dynamic_n + t.LI_HALF, dynamic_run[1])
    p.li_cover(canvas, dynamic - t.LI_HALF, dynamic_run[0], dynamic + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, dynamic_n - t.LI_HALF, t.N_CONTACT[0], dynamic_n + t.LI_HALF, dynamic_run[1])

    # INPUT PADS
    clk = (pre_pad - t.LI_HALF, t.pad(pre_row)[0], pre_pad + t.LI_HALF, t.pad(pre_row)[1])
    window = (win_pad - t.PAD_HALF, win_li[0], win_pad + t.PAD_HALF, win_li[1])
    p.li_cover(canvas, *clk)
    p.li_cover(canvas, *window)

    # METAL 1 JUMPERS
    # DELAYED and DD reach pads that li1 loops enclose, as in the window generator. E1 reaches
    # the pulse pair over E2. P joins its two contacts along the rails, clear of the landings
    # that the WARN and WIN pins leave for a router.
    p.met1_jumper(canvas, [(delayed, t.INPUT_ROW), (i1_pad, t.INPUT_ROW)],
                  [(delayed, t.INPUT_ROW), (i1_pad, t.INPUT_ROW)])
    low_middle = (t.LOW_RUN[0] + t.LOW_RUN[1]) // 2
    transmission_landing = t.N_LANDING + landing + metal_space + landing
    e1_path = [(low_end - t.LI_HALF, low_middle), (e1_n, low_middle), (e1_n, t.N_LANDING)]
    p.met1_jumper(canvas, e1_path, [e1_path[0], e1_path[-1]])
    e1_branch = [(e1_n, low_middle), (e1_n, transmission_landing), (transmission, transmission_landing)]
    p.met1_jumper(canvas, e1_branch, [e1_branch[-1]])
    dd_landing = transmission_landing + landing + metal_space + landing_end
    dd_path = [(b1, t.INPUT_ROW), (b1, t.JUMPER_ROW), (i3, t.JUMPER_ROW), (i3, dd_landing)]
    p.met1_jumper(canvas, dd_path, [dd_path[0], dd_path[-1]])
    join = warn + 2 * landing + metal_space
    p.met1_jumper(canvas, [(pulse, t.P_LANDING), (join, t.P_LANDING), (join, t.N_LANDING)], [(pulse, t.P_LANDING)])
    p_path = [(pulse, t.N_LANDING), (edge_pad, t.N_LANDING), (edge_pad, edge_row)]
    p.met1_jumper(canvas, p_path, [p_path[0], p_path[-1]])

    # PINS
    p.pin(canvas, "DD", (dd_track, t.INPUT_PAD[0], dd_track + li, t.INPUT_PAD[1]))
    p.pin(canvas, "WARN", (warn - t.LI_HALF, t.INPUT_PAD[0], warn + t.LI_HALF, t.INPUT_PAD[1]))
    p.pin(canvas, "CLK", clk)
    p.pin(canvas, "WIN", window)

    p.close(canvas)
    return canvas
