from .. import primitives as p
from . import tracks as t

# The warning detector sits on the left: the output inverter's shared gate column, then
# MNWIN and MNEDGE under the keeper and the precharge device. The edge detector's rows follow
# one Euler path each, and both start from DD on the left, so that P_n and P_p stand 0.69 um
# apart near MNEDGE and P stays on li1, clear of E1's wiring. MPI3 stands over I1's long
# pull-down and shares its poly, MNI3 reaches it by a bridge over E1, and one pad serves the
# three. MPI2 and MPI1 have pads of their own, since I1 and I2 do not share gate columns.

# W and L of each device in nanometres
SIZES = {
    "MPI1": (900, 500), "MNI1": (420, 1000),
    "MPI2": (960, 150), "MNI2": (420, 150),
    "MPI3": (960, 150), "MNI3": (420, 150),
    "MPT": (940, 150), "MNT": (420, 150),
    "MPPRE": (420, 150), "MPKEEP": (420, 650),
    "MNEDGE": (700, 150), "MNWIN": (700, 150),
    "MPWARN": (960, 150), "MNWARN": (420, 150),
}


def width_of(name):
    return SIZES[name][0]


def length_of(name):
    return SIZES[name][1]


# ROWS

# n-diffusion tops
NARROW_TOP = t.N_BOTTOM + t.NARROW
WIDE_TOP = t.N_BOTTOM + width_of("MNWIN")

# poly contact rows
LOW_PAD = t.above_n(t.NARROW)
STACK_PAD = t.above_n(width_of("MNWIN"))
HIGH_PAD = t.UPPER_ROW
I2_PAD = t.below_p(width_of("MPI2"))

# The bridge from MNI3's gate to MNI1's runs the poly to diffusion spacing above the n-row.
BRIDGE = (NARROW_TOP + p.nm("poly.diff_spacing"), NARROW_TOP + p.nm("poly.diff_spacing") + p.nm("poly.width"))
I1_NECK = NARROW_TOP + p.nm("poly.gate_extension")

# MPT's pad sits the poly spacing over the bridge, and MPT narrows to keep its contact clear.
MPT_PAD = BRIDGE[1] + p.nm("poly.spacing") + p.nm("licon.poly_enclosure") + p.nm("licon.size") // 2

# MNI2 reaches MPI2's pad by a jog over MNI1, and MPI1's poly stops the poly spacing above it.
I2_JOG = (I1_NECK + p.nm("poly.spacing"), I1_NECK + p.nm("poly.spacing") + p.nm("poly.width"))
I1_FOOT = I2_JOG[1] + p.nm("poly.spacing")

# li1 rows
# E1_n runs along its own cut, and P passes over it one li1 spacing higher.
PAD_LI = (STACK_PAD - p.nm("licon.size") // 2, STACK_PAD + p.nm("licon.size") // 2)
HIGH_LI = (HIGH_PAD - p.nm("licon.size") // 2, HIGH_PAD + p.nm("licon.size") // 2)
E1_RUN = t.N_CUT
P_RUN = t.run_above(E1_RUN[1])
DD_PAD_LI = t.pad(LOW_PAD)
I2_PAD_LI = t.pad(I2_PAD)
LOW_LI = (LOW_PAD - p.nm("licon.size") // 2, LOW_PAD + p.nm("licon.size") // 2)
E2_RUN = t.run_above(I2_PAD_LI[1])

# Metal 1 rows: E2 crosses P_p one li1 spacing above DD's pad, E1 crosses it at CLK's row.
LANDING_HALF = p.nm("mcon.size") // 2 + p.nm("met1.mcon_enclosure_one")
PATH_HALF = p.nm("mcon.size") // 2 + p.nm("met1.mcon_enclosure")
E2_METAL = DD_PAD_LI[1] + p.nm("li.spacing") + p.nm("licon.size") // 2
E1_METAL = HIGH_PAD

# A via on CLK sits this far right of the mcon on its pad, inside the met1 that joins them.
VIA_STEP = 15

# MPI2's gate reaches its pad by a strap the poly spacing above DD's pad, under the p-row.
I2_STRAP = (LOW_PAD + p.nm("licon.size") // 2 + p.nm("licon.poly_enclosure") + p.nm("poly.spacing"),
            t.P_TOP - width_of("MPI2") - p.nm("poly.diff_spacing"))


# COLUMNS

def contact_beside(gate, length):
    return gate + length // 2 + p.nm("licon.gate_spacing") + p.nm("licon.size") // 2


def gate_beside(contact, length):
    return contact + p.nm("licon.size") // 2 + p.nm("licon.gate_spacing") + length // 2


def first_gate(start, length):
    return start + p.diffusion_end() + length // 2


def chain_end(gate, length):
    return gate + length // 2 + p.diffusion_end()


def columns(start):
    """Gate and contact centres of the whole cell, its diffusion starting at start."""
    c = {"start": start}
    size = p.nm("licon.size")
    half = size // 2
    half_pad = half + p.nm("licon.poly_enclosure")
    long_half_pad = half + p.nm("licon.poly_enclosure_one")
    space = p.nm("poly.spacing")
    over = p.nm("diff.gate_extension")
    clear = p.nm("poly.diff_spacing")
    gap = p.nm("diff.spacing")
    li_space = p.nm("li.spacing")

    # OUTPUT INVERTER, MNWIN AND MNEDGE
    c["inverter"] = first_gate(start, length_of("MNWARN"))
    c["warn"] = 2 * c["inverter"] - contact_beside(c["inverter"], length_of("MNWARN"))
    c["ground"] = contact_beside(c["inverter"], length_of("MNWARN"))
    c["win"] = c["inverter"] + length_of("MNWARN") // 2 + clear + over + length_of("MNWIN") // 2
    c["wide"] = c["win"] - length_of("MNWIN") // 2 - over
    # MNEDGE keeps the poly spacing from WIN's pad, which is centred on its gate.
    c["edge"] = c["win"] + half_pad + space + length_of("MNEDGE") // 2
    c["dynamic_n"] = contact_beside(c["edge"], length_of("MNEDGE"))
    c["warn_end"] = chain_end(c["edge"], length_of("MNEDGE"))

    # KEEPER AND PRECHARGE
    c["wide_p"] = c["inverter"] + length_of("MPWARN") // 2 + over
    c["keeper"] = c["wide_p"] + clear + length_of("MPKEEP") // 2
    c["dynamic_p"] = contact_beside(c["keeper"], length_of("MPKEEP"))
    c["precharge"] = gate_beside(c["dynamic_p"], length_of("MPPRE"))
    c["supply_p"] = contact_beside(c["precharge"], length_of("MPPRE"))
    c["keeper_end"] = chain_end(c["precharge"], length_of("MPPRE"))

    # POLY CONTACTS OF THE WARNING DETECTOR
    # DYNAMIC's pad keeps the poly contact spacing from the corner where MNWIN's diffusion widens.
    c["dynamic_pad"] = c["wide"] - p.nm("licon.poly_diff_spacing") - half
    c["p_pad"] = c["win"] + half_pad + space + long_half_pad
    c["mnt_pad"] = c["precharge"] + 2 * half_pad + space

    # EDGE DETECTOR, N-ROW: DD, MNT, P, MNI3, E1, MNI1, VGND, MNI2, E2
    c["edge_start"] = c["warn_end"] + gap
    c["mnt"] = first_gate(c["edge_start"], length_of("MNT"))
    c["dd_n"] = 2 * c["mnt"] - contact_beside(c["mnt"], length_of("MNT"))
    c["p_n"] = contact_beside(c["mnt"], length_of("MNT"))
    c["i3"] = gate_beside(c["p_n"], length_of("MNI3"))
    c["e1"] = contact_beside(c["i3"], length_of("MNI3"))

    # EDGE DETECTOR, P-ROW: DD, MPT, P, MPI3, E2, MPI2, VPWR, MPI1, E1
    # The p-row stays narrow under DD's contact until it is clear of MNT's pad.
    c["edge_p_start"] = c["keeper_end"] + gap
    c["dd_p"] = c["edge_p_start"] + p.nm("licon.diff_enclosure") + half
    c["mpt_wide"] = c["mnt_pad"] + half + p.nm("licon.poly_pdiff_spacing")
    c["mpt"] = c["mpt_wide"] + over + length_of("MPT") // 2
    c["p_p"] = contact_beside(c["mpt"], length_of("MPT"))
    # MPI3's wider diffusion starts the poly to diffusion spacing past MPT's gate.
    c["mpi3_wide"] = c["mpt"] + length_of("MPT") // 2 + clear
    c["mpi3"] = max(gate_beside(c["p_p"], length_of("MPI3")), c["mpi3_wide"] + over + length_of("MPI3") // 2)
    c["e2_p"] = contact_beside(c["mpi3"], length_of("MPI3"))
    c["mpi2"] = gate_beside(c["e2_p"], length_of("MPI2"))

    # PADS BETWEEN THE ROWS
    # E1 and E2 drop to li1 left of P_p, so MPT's pad lines up with them.
    c["e1_drop"] = c["p_p"] - t.LI_HALF - li_space - half
    c["mpt_pad"] = c["e1_drop"]
    # DD's pad stands on MPI3's poly one li1 spacing right of P_p, and clear of MPT's.
    c["dd_pad"] = c["p_p"] + t.LI_HALF + li_space + half
    if c["dd_pad"] - long_half_pad < c["mpt"] + length_of("MPT") // 2 + space:
        raise p.GeometryError("ge_wdet_1: DD's pad comes too near MPT's")
    c["i2_pad"] = c["dd_pad"] + long_half_pad + space + half_pad
    # E1 rises from its run to MPI2's pad one li1 spacing right of DD's pad, and its met1 drops
    # onto that pad clear of E2's landing on E2_p.
    c["e1_rise"] = c["dd_pad"] + half + li_space + t.LI_HALF
    c["i2_drop"] = max(c["i2_pad"], c["e2_p"] + LANDING_HALF + p.nm("met1.spacing") + PATH_HALF)

    # EDGE DETECTOR, N-ROW FROM MNI1
    # VGND's contact keeps E1's rise the li1 spacing from its strap.
    c["ground_e"] = max(contact_beside(gate_beside(c["e1"], length_of("MNI1")), length_of("MNI1")),
                        c["e1_rise"] + t.LI_HALF + li_space + half)
    c["i1"] = c["ground_e"] - half - p.nm("licon.gate_spacing") - length_of("MNI1") // 2
    c["i2"] = gate_beside(c["ground_e"], length_of("MNI2"))
    c["e2"] = contact_beside(c["i2"], length_of("MNI2"))
    c["edge_n_end"] = chain_end(c["i2"], length_of("MNI2"))

    # EDGE DETECTOR, P-ROW FROM MPI1
    c["mpi1"] = c["i2_pad"] + half_pad + space + length_of("MPI1") // 2
    c["i2_wide"] = c["mpi2"] + length_of("MPI2") // 2 + over
    # VPWR's contact midway, on the 5 nm grid
    c["supply_e"] = (c["mpi2"] + length_of("MPI2") // 2 + c["mpi1"] - length_of("MPI1") // 2) // 10 * 5
    c["e1_p"] = contact_beside(c["mpi1"], length_of("MPI1"))
    c["edge_p_end"] = chain_end(c["mpi1"], length_of("MPI1"))
    if c["i2_wide"] > c["mpi1"] - length_of("MPI1") // 2 - clear:
        raise p.GeometryError("ge_wdet_1: MPI2's wider diffusion comes too near MPI1's gate")

    # MPI1's poly drops past the n-row's end to a pad on the floor row, whose li1 keeps clear of E2_n.
    c["i1_drop"] = max(c["edge_n_end"] + clear, c["i2"] + length_of("MNI2") // 2 + space)
    c["i1_pad"] = max(c["i1_drop"] + p.nm("poly.width") // 2,
                      c["e2"] + t.LI_HALF + li_space + p.nm("li.licon_enclosure_one") + half,
                      c["edge_n_end"] + p.nm("licon.poly_diff_spacing") + half)
    c["end"] = max(c["edge_p_end"], c["edge_n_end"])

    if c["mnt_pad"] - half_pad > c["mnt"] - length_of("MNT") // 2:
        raise p.GeometryError("ge_wdet_1: MNT's pad does not reach its gate")
    return c


def length():
    """Span of the detector, from half the diffusion spacing before its first diffusion to half
    that spacing past its last."""
    return columns(0)["end"] + p.nm("diff.spacing")


def draw(canvas, left, mirrored=False, clock_via=False):
    """The detector's fourteen devices and their wiring in the span from left to left + length(),
    mirrored left to right within it when asked; returns the boxes of its DD, CLK, WIN and
    WARN pins without drawing them.

    With clock_via, CLK also rises to met2 by a via beside the precharge pad, whose centre is
    returned as CLK_VIA, for a cell that drives CLK from elsewhere."""
    part = p.new_canvas(canvas.cell.name)
    size = p.nm("licon.size")
    half = size // 2
    space = p.nm("li.spacing")
    gap = p.nm("diff.spacing")
    extension = p.nm("poly.gate_extension")
    wide_half = half + p.nm("li.licon_enclosure_one")
    half_pad = half + p.nm("licon.poly_enclosure")
    long_half_pad = half + p.nm("licon.poly_enclosure_one")
    landing_room = PATH_HALF + p.nm("met1.spacing") + PATH_HALF
    c = columns(left + gap // 2)

    # The implant over MNWIN and MNEDGE rises with their wider diffusion.
    implant = p.nm("sdm.diff_enclosure")
    part.box("nsdm", c["wide"] - implant, t.N_BOTTOM, c["warn_end"] + implant, WIDE_TOP + implant)

    # TRANSISTORS
    top = t.P_TOP + extension
    bottom = t.N_BOTTOM - extension

    def row(kind, name, gate, net, x0, x1, **poly):
        w, l = SIZES[name]
        y0 = t.P_TOP - w if kind == "p" else t.N_BOTTOM
        p.fet_row(part, kind, [(gate, net)], y0, w, x0=x0, x1=x1, l=l, **poly)

    row("n", "MNWARN", c["inverter"], "DYNAMIC", c["start"], c["wide"], poly_high=top)
    row("n", "MNWIN", c["win"], "WIN", c["wide"], (c["win"] + c["edge"]) // 2, poly_high=STACK_PAD)
    row("n", "MNEDGE", c["edge"], "P", (c["win"] + c["edge"]) // 2, c["warn_end"], poly_high=STACK_PAD)
    row("p", "MPWARN", c["inverter"], "DYNAMIC", c["start"], c["wide_p"], poly_low=bottom)
    row("p", "MPKEEP", c["keeper"], "WARN", c["wide_p"], c["dynamic_p"], poly_low=HIGH_PAD)
    row("p", "MPPRE", c["precharge"], "CLK", c["dynamic_p"], c["keeper_end"], poly_low=HIGH_PAD)

    row("n", "MNT", c["mnt"], "E1", c["edge_start"], c["p_n"], poly_high=HIGH_PAD)
    row("n", "MNI3", c["i3"], "DD", c["p_n"], c["e1"], poly_high=BRIDGE[1])
    row("n", "MNI1", c["i1"], "DD", c["e1"], c["ground_e"], poly_high=I1_NECK)
    row("n", "MNI2", c["i2"], "E1", c["ground_e"], c["edge_n_end"], poly_high=I2_JOG[1])
    part.box("diff", c["edge_p_start"], t.P_TOP - t.NARROW, c["mpt_wide"], t.P_TOP)
    row("p", "MPT", c["mpt"], "E2", c["mpt_wide"], c["mpi3_wide"], poly_low=MPT_PAD)
    row("p", "MPI3", c["mpi3"], "DD", c["mpi3_wide"], c["e2_p"], poly_low=BRIDGE[0])
    row("p", "MPI2", c["mpi2"], "E1", c["e2_p"], c["i2_wide"], poly_low=I2_STRAP[0])
    row("p", "MPI1", c["mpi1"], "DD", c["i2_wide"], c["edge_p_end"], poly_low=I1_FOOT)
    part.box("poly", c["i3"] - length_of("MNI3") // 2, BRIDGE[0], c["i1"], BRIDGE[1])
    part.box("poly", c["mpi3"] - length_of("MPI3") // 2, BRIDGE[0], c["dd_pad"] + long_half_pad, LOW_PAD)
    part.box("poly", c["mpi2"] - length_of("MPI2") // 2, I2_STRAP[0], c["i2_pad"] + half_pad, I2_STRAP[1])
    part.box("poly", c["i2_pad"], I2_JOG[0], c["i2"] + length_of("MNI2") // 2, I2_JOG[1])
    part.box("poly", c["i1_drop"], t.FLOOR_ROW, c["i1_drop"] + p.nm("poly.width"),
             t.P_TOP - width_of("MPI1") - p.nm("poly.diff_spacing"))

    # DIFFUSION CONTACTS
    def strap_cuts(x, li_bottom, diffusion_bottom=t.P_TOP - width_of("MPI2")):
        """Cuts of a wide p-contact under a li1 strap that starts at li_bottom."""
        enclosure = p.nm("li.licon_enclosure_one") - p.nm("licon.diff_enclosure_one")
        low = max(diffusion_bottom, li_bottom + enclosure)
        high = t.P_CONTACT[1] - enclosure
        # centred cuts stay on the 5 nm grid
        low += (low + high) % 10
        p.diff_contacts(part, x, low, high)

    for x in (c["warn"], c["dd_n"], c["p_n"], c["e1"], c["e2"]):
        p.diff_contacts(part, x, *t.n_row(t.NARROW), count=1)
    for x in (c["ground"], c["dynamic_n"], c["ground_e"]):
        p.diff_contacts(part, x, *t.n_row(t.NARROW), count=1)
    for x in (c["ground"], c["dynamic_p"], c["supply_p"], c["supply_e"], c["dd_p"]):
        p.diff_contacts(part, x, *t.p_row(t.NARROW), count=1)
    strap_cuts(c["warn"], HIGH_LI[0])
    strap_cuts(c["p_p"], P_RUN[0])
    strap_cuts(c["e2_p"], E2_METAL - size // 2)
    strap_cuts(c["e1_p"], E1_METAL - size // 2, t.P_TOP - width_of("MPI1"))

    # POLY CONTACTS
    p.poly_contact(part, c["dynamic_pad"], LOW_PAD, reach=c["inverter"])
    p.poly_contact(part, c["win"], STACK_PAD)
    p.poly_contact(part, c["p_pad"], STACK_PAD, across=True)
    p.poly_contact(part, c["keeper"], HIGH_PAD, across=True)
    p.poly_contact(part, c["precharge"], HIGH_PAD)
    p.poly_contact(part, c["mnt_pad"], HIGH_PAD, reach=c["mnt"])
    p.poly_contact(part, c["mpt_pad"], MPT_PAD, reach=c["mpt"] + length_of("MPT") // 2, across=True)
    p.poly_contact(part, c["dd_pad"], LOW_PAD, across=True)
    p.poly_contact(part, c["i2_pad"], I2_PAD)
    p.poly_contact(part, c["i1_pad"], t.FLOOR_ROW, reach=c["i1_drop"])

    # SUPPLY STRAPS
    for x in (c["ground"], c["supply_p"], c["supply_e"]):
        p.li_cover(part, x - t.PAD_HALF, t.P_CUT[0], x + t.PAD_HALF, p.ROW_HEIGHT)
    p.li_cover(part, c["ground"] - t.PAD_HALF, 0, c["ground"] + t.PAD_HALF, t.N_CUT[1])
    # VGND of the edge detector keeps to its cut's width, so that E1 can rise beside it.
    p.li_cover(part, c["ground_e"] - half, 0, c["ground_e"] + half, t.N_CONTACT[1])

    # WARN
    # Its two contacts join on metal 1, since DYNAMIC's pad sits beside the column between them.
    warn = c["warn"]
    p.li_cover(part, warn - t.LI_HALF, t.N_CONTACT[0], warn + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(part, warn - t.LI_HALF, HIGH_LI[0], warn + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(part, warn - t.LI_HALF, HIGH_LI[0], c["keeper"] + wide_half, HIGH_LI[1])
    p.met1_jumper(part, [(warn, t.N_LANDING), (warn, HIGH_PAD)], [(warn, t.N_LANDING), (warn, HIGH_PAD)])

    # DYNAMIC
    # The jumper keeps the router's landing on CLK clear, so it lands left of the p-contact's centre.
    clk_right = c["mnt_pad"] - t.LI_HALF - space
    dynamic = clk_right - half - landing_room
    dynamic_run = t.run_above(t.N_CONTACT[1])
    p.li_cover(part, c["dynamic_pad"] - wide_half, LOW_LI[0], c["dynamic_pad"] + wide_half, LOW_LI[1])
    p.li_cover(part, c["dynamic_pad"] - wide_half, dynamic_run[0], dynamic + half, dynamic_run[1])
    p.li_cover(part, c["dynamic_n"] - t.LI_HALF, t.N_CONTACT[0], dynamic + half, dynamic_run[1])
    p.li_cover(part, dynamic - half, t.P_CONTACT[0], c["dynamic_p"] + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(part, [(dynamic, t.P_LANDING), (dynamic, t.N_LANDING)],
                  [(dynamic, t.P_LANDING), (dynamic, t.N_LANDING)])

    # WIN AND CLK
    window = (c["win"] - wide_half, PAD_LI[0], c["win"] + wide_half, PAD_LI[1])
    clock = (c["precharge"] - wide_half, HIGH_LI[0], clk_right, HIGH_LI[1])
    p.li_cover(part, *window)
    p.li_cover(part, *clock)

    # P
    # P_n and P_p join on li1 under MPT's pad and the E1 run that passes beneath them.
    p_n, p_p = c["p_n"], c["p_p"]
    p.li_cover(part, c["p_pad"] - wide_half, PAD_LI[0], p_n + t.LI_HALF, PAD_LI[1])
    p.li_cover(part, p_n - t.LI_HALF, t.N_CONTACT[0], p_n + t.LI_HALF, PAD_LI[1])
    p.li_cover(part, p_n - t.LI_HALF, P_RUN[0], p_p + t.LI_HALF, P_RUN[1])
    p.li_cover(part, p_p - t.LI_HALF, P_RUN[0], p_p + t.LI_HALF, t.P_CONTACT[1])

    # E1
    # E1_n runs along its own cut over MNI1 and rises to MPI2's pad. MNT's pad reaches it over
    # P_p on metal 1, which drops onto MPI2's pad and E1_p.
    e1, rise, i2_pad, e1_p = c["e1"], c["e1_rise"], c["i2_pad"], c["e1_p"]
    drop = c["e1_drop"]
    jog = t.run_above(t.N_CONTACT[1])
    p.li_cover(part, e1 - wide_half, E1_RUN[0], rise + t.LI_HALF, E1_RUN[1])
    p.li_cover(part, rise - t.LI_HALF, E1_RUN[0], rise + t.LI_HALF, jog[1])
    p.li_cover(part, rise - t.LI_HALF, jog[0], i2_pad + half, jog[1])
    p.li_cover(part, i2_pad - half, jog[0], c["i2_drop"] + half, I2_PAD_LI[1])
    p.li_cover(part, c["mnt_pad"] - t.LI_HALF, HIGH_PAD - wide_half, c["mnt_pad"] + t.LI_HALF, HIGH_PAD + wide_half)
    p.li_cover(part, c["mnt_pad"] - t.LI_HALF, HIGH_LI[0], drop + half, HIGH_LI[1])
    p.li_cover(part, e1_p - t.LI_HALF, E1_METAL - half, e1_p + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(part, [(drop, E1_METAL), (e1_p, E1_METAL)], [(drop, E1_METAL), (e1_p, E1_METAL)])
    p.met1_jumper(part, [(c["i2_drop"], E1_METAL), (c["i2_drop"], I2_PAD)], [(c["i2_drop"], I2_PAD)])

    # E2
    # MPT's pad sits inside P's li1, so E2 leaves it on metal 1 to E2_p, which runs on li1 to E2_n.
    e2_p, e2_n = c["e2_p"], c["e2"]
    p.li_cover(part, c["mpt_pad"] - t.LI_HALF, MPT_PAD - wide_half, c["mpt_pad"] + t.LI_HALF, E2_METAL + half)
    p.li_cover(part, e2_p - t.LI_HALF, E2_METAL - half, e2_p + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(part, e2_p - t.LI_HALF, E2_RUN[0], e2_n + t.LI_HALF, E2_RUN[1])
    p.li_cover(part, e2_n - t.LI_HALF, t.N_CONTACT[0], e2_n + t.LI_HALF, E2_RUN[1])
    p.met1_jumper(part, [(c["mpt_pad"], E2_METAL), (e2_p, E2_METAL)], [(c["mpt_pad"], E2_METAL), (e2_p, E2_METAL)])

    # DD
    # One met1 run along the n-row's landings joins DD_n, DD's pad and MPI1's pad. It rises to DD_p
    # just right of the router's landing on CLK.
    dd_n, dd_p, dd_pad, i1_pad = c["dd_n"], c["dd_p"], c["dd_pad"], c["i1_pad"]
    rise_dd = clk_right - half + landing_room
    if clock_via:
        # The channel between DYNAMIC's jumper and DD's rise only takes an mcon's landing, so DD
        # rises further right to make room for a via's wider landing on CLK.
        via_half = p.nm("via.size") // 2 + p.nm("met1.via_enclosure")
        via = (clk_right - half + VIA_STEP, HIGH_PAD)
        rise_dd = via[0] + via_half + p.nm("met1.spacing") + PATH_HALF
        p.li_met1_stack(part, clk_right - half, HIGH_PAD, met1=False)
        part.box("met1", clk_right - half - PATH_HALF, HIGH_PAD - LANDING_HALF, via[0] + via_half, HIGH_PAD + LANDING_HALF)
        p.via_stack(part, *via)
    floor_li = (t.FLOOR_ROW - half, t.FLOOR_ROW + half)
    tail = (i1_pad - half, floor_li[0], i1_pad + wide_half, E1_METAL - half - space)
    p.li_cover(part, dd_n - t.LI_HALF, t.N_CONTACT[0], dd_n + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(part, dd_p - t.LI_HALF, t.P_CONTACT[0], dd_p + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(part, dd_pad - t.LI_HALF, DD_PAD_LI[0], dd_pad + t.LI_HALF, DD_PAD_LI[1])
    p.li_cover(part, i1_pad - wide_half, floor_li[0], i1_pad + wide_half, floor_li[1])
    p.li_cover(part, *tail)
    p.met1_jumper(part, [(dd_n, t.N_LANDING), (i1_pad, t.N_LANDING)], [(dd_n, t.N_LANDING), (i1_pad, t.N_LANDING)])
    p.met1_jumper(part, [(rise_dd, t.N_LANDING), (rise_dd, t.P_LANDING), (dd_p, t.P_LANDING)], [(dd_p, t.P_LANDING)])
    p.met1_jumper(part, [(dd_pad, t.N_LANDING), (dd_pad, LOW_PAD)], [(dd_pad, LOW_PAD)])

    # PINS
    # Each pin leaves a router's via and its met1 landing clear of the jumpers. DD's is the
    # li1 tail above MPI1's pad.
    warn_pin = warn + half + landing_room
    pins = {
        "WARN": (warn_pin - wide_half, HIGH_LI[0], warn_pin + wide_half, HIGH_LI[1]),
        "DD": tail,
        "CLK": clock,
        "WIN": window,
    }

    trans = p.mirror(2 * left + length()) if mirrored else None
    p.place(canvas, part, trans)
    found = {name: p.moved(box, trans) for name, box in pins.items()}
    if clock_via:
        found["CLK_VIA"] = p.moved(via + via, trans)[:2]
    return found


def ge_wdet_1():
    """Warning detector: WARN rises on a DD edge inside the window and falls with CLK."""
    canvas = p.new_canvas("ge_wdet_1")
    width = -(-length() // p.SITE_WIDTH) * p.SITE_WIDTH
    p.row_template(canvas, width)
    pins = draw(canvas, (width - length()) // 10 * 5)
    for name in ("WARN", "DD", "CLK", "WIN"):
        p.pin(canvas, name, pins[name])
    p.close(canvas)
    return canvas
