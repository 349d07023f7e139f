from .. import primitives as p
from . import tracks as t

# The warning detector sits on the left: the output inverter's shared gate column, then
# MNWIN and MNEDGE under the keeper and the precharge device. The edge detector's rows follow
# one Euler path each, set two columns apart so that I1 and I2 share their gate columns; I3's
# n-gate reaches I1's column by a poly bridge over E1, and MPI3 and MPT stand over empty
# n-ground. That offset puts P_t at the far end from MNEDGE, and P's wiring is what slows the
# rising-DD pulse most at ss, 1.20 V and -40 C.

# W and L of each device in nanometres
SIZES = {
    "MPI1": (900, 500), "MNI1": (420, 650),
    "MPI2": (960, 150), "MNI2": (420, 150),
    "MPI3": (960, 150), "MNI3": (420, 150),
    "MPT": (960, 150), "MNT": (420, 150),
    "MPPRE": (420, 150), "MPKEEP": (420, 650),
    "MNEDGE": (700, 150), "MNWIN": (700, 150),
    "MPWARN": (960, 150), "MNWARN": (420, 150),
}


def width_of(name):
    return SIZES[name][0]


def length_of(name):
    return SIZES[name][1]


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
    half_pad = p.nm("licon.size") // 2 + p.nm("licon.poly_enclosure")
    long_half_pad = p.nm("licon.size") // 2 + p.nm("licon.poly_enclosure_one")
    space = p.nm("poly.spacing")
    over = p.nm("diff.gate_extension")
    clear = p.nm("poly.diff_spacing")
    gap = p.nm("diff.spacing")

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

    # EDGE DETECTOR, N-ROW: DD, MNT, P, MNI3, E1, MNI1, VGND, MNI2, E2
    c["edge_start"] = c["warn_end"] + gap
    c["mnt"] = first_gate(c["edge_start"], length_of("MNT"))
    c["dd_n"] = 2 * c["mnt"] - contact_beside(c["mnt"], length_of("MNT"))
    c["p_n"] = contact_beside(c["mnt"], length_of("MNT"))
    c["i3"] = gate_beside(c["p_n"], length_of("MNI3"))
    c["e1"] = contact_beside(c["i3"], length_of("MNI3"))
    c["i1"] = gate_beside(c["e1"], length_of("MNI1"))
    c["ground_e"] = contact_beside(c["i1"], length_of("MNI1"))
    c["i2"] = gate_beside(c["ground_e"], length_of("MNI2"))
    c["e2"] = contact_beside(c["i2"], length_of("MNI2"))
    c["edge_n_end"] = chain_end(c["i2"], length_of("MNI2"))

    # EDGE DETECTOR, P-ROW: E1, MPI1, VPWR, MPI2, E2, MPI3, P, MPT, DD
    c["edge_p_start"] = c["e1"] - p.nm("licon.size") // 2 - p.nm("licon.diff_enclosure")
    c["mpi3"] = gate_beside(c["e2"], length_of("MPI3"))
    c["p_p"] = contact_beside(c["mpi3"], length_of("MPI3"))
    c["mpt"] = gate_beside(c["p_p"], length_of("MPT"))
    c["dd_p"] = contact_beside(c["mpt"], length_of("MPT"))
    c["end"] = chain_end(c["mpt"], length_of("MPT"))
    if c["edge_p_start"] < c["keeper_end"] + gap:
        raise p.GeometryError("ge_wdet_1: the edge detector's p-row runs into the keeper's")

    # POLY CONTACTS BESIDE THEIR GATES
    # DYNAMIC's pad keeps the poly contact spacing from the corner where MNWIN's diffusion widens.
    c["dynamic_pad"] = c["wide"] - p.nm("licon.poly_diff_spacing") - p.nm("licon.size") // 2
    c["p_pad"] = c["win"] + half_pad + space + long_half_pad
    c["mnt_pad"] = c["precharge"] + 2 * half_pad + space
    c["e1_pad"] = c["i1"] + length_of("MPI1") // 2 + space + half_pad
    if c["mpi3"] - half_pad < c["e1_pad"] + half_pad + space:
        raise p.GeometryError("ge_wdet_1: MPI3's pad comes too near I2's")
    # MPI2's wider diffusion runs the gate extension towards MPI1 before narrowing.
    c["i2_wide"] = c["i2"] - length_of("MPI2") // 2 - over
    if c["i1"] + length_of("MPI1") // 2 + clear > c["i2_wide"] or width_of("MPI1") > width_of("MPI2"):
        raise p.GeometryError("ge_wdet_1: MPI1 comes too near MPI2's wider diffusion")
    if c["mnt_pad"] - half_pad > c["mnt"] - length_of("MNT") // 2:
        raise p.GeometryError("ge_wdet_1: MNT's pad does not reach its gate")
    return c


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

# DYNAMIC's run on the left and DD's on the right, one li1 spacing above the n-contacts
DYNAMIC_RUN = DD_RUN = t.run_above(t.N_CONTACT[1])
PAD_LI = (STACK_PAD - p.nm("licon.size") // 2, STACK_PAD + p.nm("licon.size") // 2)
HIGH_LI = (HIGH_PAD - p.nm("licon.size") // 2, HIGH_PAD + p.nm("licon.size") // 2)
LOW_LI = (LOW_PAD - p.nm("licon.size") // 2, LOW_PAD + p.nm("licon.size") // 2)

# Metal 1 rows: DD drops onto its run, E1 passes over that landing and P over E1, each
# the met1 spacing clear of the one below.
LANDING_HALF = p.nm("mcon.size") // 2 + p.nm("met1.mcon_enclosure_one")
PATH_HALF = p.nm("mcon.size") // 2 + p.nm("met1.mcon_enclosure")
DD_DROP = (DD_RUN[0] + DD_RUN[1]) // 2
E1_METAL = DD_DROP + LANDING_HALF + p.nm("met1.spacing") + PATH_HALF
P_METAL = E1_METAL + 2 * PATH_HALF + p.nm("met1.spacing")
P_RUN = (P_METAL - p.nm("licon.size") // 2, P_METAL + p.nm("licon.size") // 2)


def ge_wdet_1():
    """Warning detector: WARN rises on a DD edge inside the window and falls with CLK."""
    canvas = p.new_canvas("ge_wdet_1")
    size = p.nm("licon.size")
    half = size // 2
    space = p.nm("li.spacing")
    gap = p.nm("diff.spacing")
    extension = p.nm("poly.gate_extension")
    wide_half = half + p.nm("li.licon_enclosure_one")
    landing_room = PATH_HALF + p.nm("met1.spacing") + PATH_HALF

    # CELL WIDTH
    length = columns(0)["end"] + gap
    width = -(-length // p.SITE_WIDTH) * p.SITE_WIDTH
    c = columns(gap // 2 + (width - length) // 10 * 5)
    p.row_template(canvas, width)
    # The implant over MNWIN and MNEDGE rises with their wider diffusion.
    implant = p.nm("sdm.diff_enclosure")
    canvas.box("nsdm", c["wide"] - implant, t.N_BOTTOM, c["warn_end"] + implant, WIDE_TOP + implant)

    # TRANSISTORS
    top = t.P_TOP + extension
    bottom = t.N_BOTTOM - extension

    def row(kind, name, gate, net, x0, x1, **poly):
        w, l = SIZES[name]
        y0 = t.P_TOP - w if kind == "p" else t.N_BOTTOM
        p.fet_row(canvas, kind, [(gate, net)], y0, w, x0=x0, x1=x1, l=l, **poly)

    row("n", "MNWARN", c["inverter"], "DYNAMIC", c["start"], c["wide"], poly_high=top)
    row("n", "MNWIN", c["win"], "WIN", c["wide"], (c["win"] + c["edge"]) // 2, poly_high=STACK_PAD)
    row("n", "MNEDGE", c["edge"], "P", (c["win"] + c["edge"]) // 2, c["warn_end"], poly_high=STACK_PAD)
    row("p", "MPWARN", c["inverter"], "DYNAMIC", c["start"], c["wide_p"], poly_low=bottom)
    row("p", "MPKEEP", c["keeper"], "WARN", c["wide_p"], c["dynamic_p"], poly_low=HIGH_PAD)
    row("p", "MPPRE", c["precharge"], "CLK", c["dynamic_p"], c["keeper_end"], poly_low=HIGH_PAD)

    row("n", "MNT", c["mnt"], "E1", c["edge_start"], c["p_n"], poly_high=HIGH_PAD)
    row("n", "MNI3", c["i3"], "DD", c["p_n"], c["e1"], poly_high=BRIDGE[1])
    row("n", "MNI1", c["i1"], "DD", c["e1"], c["ground_e"], poly_high=I1_NECK)
    row("n", "MNI2", c["i2"], "E1", c["ground_e"], c["edge_n_end"], poly_high=top)
    row("p", "MPI1", c["i1"], "DD", c["edge_p_start"], c["i2_wide"], poly_low=I1_NECK)
    row("p", "MPI2", c["i2"], "E1", c["i2_wide"], c["e2"], poly_low=bottom)
    row("p", "MPI3", c["mpi3"], "DD", c["e2"], c["p_p"], poly_low=LOW_PAD)
    row("p", "MPT", c["mpt"], "E2", c["p_p"], c["end"], poly_low=t.FLOOR_ROW)
    canvas.box("poly", c["i3"] - length_of("MNI3") // 2, BRIDGE[0], c["i1"], BRIDGE[1])

    # DIFFUSION CONTACTS
    def strap_cuts(x, li_bottom):
        """Cuts of a wide p-contact under a li1 strap that starts at li_bottom."""
        enclosure = p.nm("li.licon_enclosure_one") - p.nm("licon.diff_enclosure_one")
        low = max(t.P_TOP - width_of("MPI2"), li_bottom + enclosure)
        high = t.P_CONTACT[1] - enclosure
        # centred cuts stay on the 5 nm grid
        low += (low + high) % 10
        p.diff_contacts(canvas, x, low, high)

    for x in (c["warn"], c["dd_n"], c["p_n"], c["e1"], c["e2"]):
        p.diff_contacts(canvas, x, *t.n_row(t.NARROW), count=1)
    for x in (c["ground"], c["dynamic_n"], c["ground_e"]):
        p.diff_contacts(canvas, x, *t.n_row(t.NARROW), count=1)
    for x in (c["ground"], c["dynamic_p"], c["supply_p"], c["ground_e"], c["e2"]):
        p.diff_contacts(canvas, x, *t.p_row(t.NARROW), count=1)
    strap_cuts(c["warn"], HIGH_LI[0])
    strap_cuts(c["e1"], t.N_CONTACT[0])
    strap_cuts(c["p_p"], P_RUN[0])
    strap_cuts(c["dd_p"], DYNAMIC_RUN[0])

    # POLY CONTACTS
    p.poly_contact(canvas, c["dynamic_pad"], LOW_PAD, reach=c["inverter"])
    p.poly_contact(canvas, c["win"], STACK_PAD)
    p.poly_contact(canvas, c["p_pad"], STACK_PAD, across=True)
    p.poly_contact(canvas, c["keeper"], HIGH_PAD, across=True)
    p.poly_contact(canvas, c["precharge"], HIGH_PAD)
    p.poly_contact(canvas, c["mnt_pad"], HIGH_PAD, reach=c["mnt"])
    p.poly_contact(canvas, c["i1"], LOW_PAD)
    p.poly_contact(canvas, c["e1_pad"], I2_PAD, reach=c["i2"])
    p.poly_contact(canvas, c["mpi3"], LOW_PAD)
    p.poly_contact(canvas, c["mpt"], t.FLOOR_ROW)

    # SUPPLY STRAPS
    for x in (c["ground"], c["supply_p"], c["ground_e"]):
        p.li_cover(canvas, x - t.PAD_HALF, t.P_CUT[0], x + t.PAD_HALF, p.ROW_HEIGHT)
    for x in (c["ground"], c["ground_e"]):
        p.li_cover(canvas, x - t.PAD_HALF, 0, x + t.PAD_HALF, t.N_CUT[1])

    # WARN
    # Its two contacts join on metal 1, since DYNAMIC's pad sits beside the column between them.
    warn = c["warn"]
    p.li_cover(canvas, warn - t.LI_HALF, t.N_CONTACT[0], warn + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, warn - t.LI_HALF, HIGH_LI[0], warn + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, warn - t.LI_HALF, HIGH_LI[0], c["keeper"] + wide_half, HIGH_LI[1])
    p.met1_jumper(canvas, [(warn, t.N_LANDING), (warn, HIGH_PAD)], [(warn, t.N_LANDING), (warn, HIGH_PAD)])

    # DYNAMIC
    # The jumper keeps the router's landing on CLK clear, so it lands left of the p-contact's centre.
    clk_right = c["mnt_pad"] - t.LI_HALF - space
    dynamic = clk_right - half - landing_room
    p.li_cover(canvas, c["dynamic_pad"] - wide_half, LOW_LI[0], c["dynamic_pad"] + wide_half, LOW_LI[1])
    p.li_cover(canvas, c["dynamic_pad"] - wide_half, DYNAMIC_RUN[0], dynamic + half, DYNAMIC_RUN[1])
    p.li_cover(canvas, c["dynamic_n"] - t.LI_HALF, t.N_CONTACT[0], dynamic + half, DYNAMIC_RUN[1])
    p.li_cover(canvas, dynamic - half, t.P_CONTACT[0], c["dynamic_p"] + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(canvas, [(dynamic, t.P_LANDING), (dynamic, t.N_LANDING)],
                  [(dynamic, t.P_LANDING), (dynamic, t.N_LANDING)])

    # WIN AND CLK
    window = (c["win"] - wide_half, PAD_LI[0], c["win"] + wide_half, PAD_LI[1])
    clock = (c["precharge"] - wide_half, HIGH_LI[0], clk_right, HIGH_LI[1])
    p.li_cover(canvas, *window)
    p.li_cover(canvas, *clock)

    # P
    # Its long run to P_t is on metal 1, clear of the gates that li1 would cross.
    p_n, p_p = c["p_n"], c["p_p"]
    p.li_cover(canvas, c["p_pad"] - wide_half, PAD_LI[0], p_n + t.LI_HALF, PAD_LI[1])
    p.li_cover(canvas, p_n - t.LI_HALF, t.N_CONTACT[0], p_n + t.LI_HALF, PAD_LI[1])
    p.li_cover(canvas, p_p - t.LI_HALF, P_RUN[0], p_p + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(canvas, [(p_n, STACK_PAD), (p_n, P_METAL), (p_p, P_METAL)], [(p_n, STACK_PAD), (p_p, P_METAL)])

    # E1
    e1 = c["e1"]
    p.li_cover(canvas, e1 - t.LI_HALF, t.N_CONTACT[0], e1 + t.LI_HALF, t.P_CONTACT[1])
    p.li_cover(canvas, c["mnt_pad"] - t.LI_HALF, HIGH_PAD - wide_half, c["mnt_pad"] + t.LI_HALF, HIGH_PAD + wide_half)
    p.li_cover(canvas, c["mnt_pad"] - t.LI_HALF, HIGH_LI[0], e1 + t.LI_HALF, HIGH_LI[1])
    i2_li = (I2_PAD - half, I2_PAD + half)
    p.li_cover(canvas, c["e1_pad"] - wide_half, i2_li[0], c["e1_pad"] + wide_half, i2_li[1])
    p.li_cover(canvas, c["e1_pad"] - half, i2_li[0], c["e1_pad"] + half, E1_METAL + half)
    p.met1_jumper(canvas, [(e1, E1_METAL), (c["e1_pad"], E1_METAL)], [(e1, E1_METAL), (c["e1_pad"], E1_METAL)])

    # E2
    # Its jumper drops right of P's landing on P_t.
    e2, mpt = c["e2"], c["mpt"]
    drop = p_p + LANDING_HALF + landing_room - PATH_HALF
    floor_li = (t.FLOOR_ROW - half, t.FLOOR_ROW + half)
    p.li_cover(canvas, e2 - t.LI_HALF, t.N_CONTACT[0], e2 + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, e2 - t.LI_HALF, t.N_CUT[0], mpt + wide_half, t.N_CUT[1])
    p.li_cover(canvas, mpt - wide_half, floor_li[0], drop + half, floor_li[1])
    p.li_cover(canvas, drop - half, floor_li[0], drop + half, t.N_CONTACT[1])
    p.li_cover(canvas, e2 - t.LI_HALF, t.P_CONTACT[0], e2 + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(canvas, [(e2, t.P_LANDING), (drop, t.P_LANDING), (drop, t.N_LANDING)],
                  [(e2, t.P_LANDING), (drop, t.N_LANDING)])

    # DD
    dd_n, dd_p, mpi3 = c["dd_n"], c["dd_p"], c["mpi3"]
    hop = c["e1"] + t.LI_HALF + space + half
    p.li_cover(canvas, dd_n - t.LI_HALF, t.N_CONTACT[0], dd_n + t.LI_HALF, t.N_CONTACT[1])
    p.li_cover(canvas, c["i1"] - wide_half, LOW_LI[0], c["i1"] + wide_half, LOW_LI[1])
    p.li_cover(canvas, hop - half, DD_RUN[0], dd_p + t.LI_HALF, DD_RUN[1])
    p.li_cover(canvas, mpi3 - wide_half, LOW_LI[0], mpi3 + wide_half, LOW_LI[1])
    p.li_cover(canvas, dd_p - t.LI_HALF, DD_RUN[0], dd_p + t.LI_HALF, t.P_CONTACT[1])
    p.met1_jumper(canvas, [(dd_n, t.N_LANDING), (hop, t.N_LANDING), (hop, DD_DROP)],
                  [(dd_n, t.N_LANDING), (hop, DD_DROP)])

    # PINS
    # Each pin leaves a router's via and its met1 landing clear of the jumpers.
    warn_pin = warn + half + landing_room
    dd_pin = hop + landing_room
    p.pin(canvas, "WARN", (warn_pin - wide_half, HIGH_LI[0], warn_pin + wide_half, HIGH_LI[1]))
    p.pin(canvas, "DD", (dd_pin - wide_half, DD_RUN[0], dd_pin + wide_half, DD_RUN[1]))
    p.pin(canvas, "CLK", clock)
    p.pin(canvas, "WIN", window)

    p.close(canvas)
    return canvas
