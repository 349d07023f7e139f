from .. import primitives as p
from . import detector
from . import tracks as t

# The flip-flop keeps the row orders of the kit's dfxtp_1: the clock inverters on their own
# strip with CLK inside the loop of CLK_N, then one strip from the input inverter through the
# master and slave latches, then the slave and output inverters. In both latches CLK_P
# crosses from one row to the other on poly and CLK_N on li1, and both clocks run the length
# of the flop on metal 1. t_buf's driver and pre-driver open the main strip, the pre-driver
# sharing its supply contact and D's poly with the input inverter. The detector sits on the
# left, and CLK reaches it on metal 2 over the edge detector, whose metal 1 leaves no way
# through.

# W and L of each device in nanometres, as in the schematic; MPBUF and MNBUF are t_buf's
# stages: the stacked pre-driver and the driver
SIZES = {
    "MPCLKN": (640, 150), "MNCLKN": (420, 150),
    "MPCLKP": (640, 150), "MNCLKP": (420, 150),
    "MPD": (840, 150), "MND": (640, 150),
    "MPPASSM": (420, 150), "MNPASSM": (420, 150),
    "MPM": (750, 150), "MNM": (640, 150),
    "MPKEEPM1": (420, 150), "MPKEEPM2": (420, 150),
    "MNKEEPM1": (420, 150), "MNKEEPM2": (420, 150),
    "MPPASSS": (420, 150), "MNPASSS": (420, 150),
    "MPS": (1000, 150), "MNS": (650, 150),
    "MPKEEPS1": (420, 150), "MPKEEPS2": (420, 150),
    "MNKEEPS1": (420, 150), "MNKEEPS2": (420, 150),
    "MPQ": (1000, 150), "MNQ": (650, 150),
    "MPBUF1": (1000, 150), "MNBUF1": (420, 150), "MNBUF2": (420, 150),
    "MPBUF3": (1000, 150), "MNBUF3": (700, 150),
}

# Devices that the schematic multiplies
MULTIPLIERS = {"MPBUF1": 2, "MPBUF3": 4, "MNBUF3": 3}

# Fingers drawn for each device whose whole width does not fit the row in one, or that the
# schematic multiplies. An n-row ends 0.34 um under the n-well, so no finger is wider than
# 0.73 um; LVS merges the fingers again.
FINGERS = {"MPBUF1": 2, "MPBUF3": 4, "MNBUF3": 3}

# Metal 1 rows of the two clocks
CLOCK_N_ROW = 1745
CLOCK_P_ROW = 1375

# The detector stands as far in from the left side as in ge_wdet_1, so that the nitride cut of
# its DYNAMIC pad stays clear of the side instead of running on to it, where it would face a
# neighbour's cut at less than the npc spacing.
DETECTOR_LEFT = 115

# li1 rows between the diffusion rows
LOW_RUN = (925, 1095)
HIGH_RUN = (1660, 1830)

GAP = p.nm("diff.spacing")
SIZE = p.nm("licon.size")
HALF = SIZE // 2


def finger_width(name):
    whole = SIZES[name][0] * MULTIPLIERS.get(name, 1)
    fingers = FINGERS.get(name, 1)
    if whole % (10 * fingers):
        raise p.GeometryError(f"{name}: {whole} nm does not split into {fingers} fingers on the 10 nm grid")
    return whole // fingers


def device(canvas, name, gate, net, x0, x1, **poly):
    w, l = finger_width(name), SIZES[name][1]
    kind = "p" if name.startswith("MP") else "n"
    y0 = t.P_TOP - w if kind == "p" else t.N_BOTTOM
    p.fet_row(canvas, kind, [(gate, net)], y0, w, x0=x0, x1=x1, l=l, **poly)


def p_bottom(name):
    return t.P_TOP - finger_width(name)


def n_top(name):
    return t.N_BOTTOM + finger_width(name)


def cuts(canvas, x, low, high, count=1):
    """Diffusion contacts centred on x with the one-direction enclosure inside [low, high]."""
    return p.diff_contacts(canvas, x, low, high, count)


def strap(canvas, x, cut, rail_low, wide=False):
    """li1 from a supply contact to its rail.

    A wide strap encloses its cut at the sides and ends at the cut; a narrow one is as wide
    as the cut and runs past it.
    """
    low, high = cut
    side = p.nm("li.licon_enclosure_one") if wide else 0
    past = 0 if wide else p.nm("li.licon_enclosure_one")
    if rail_low:
        p.li_cover(canvas, x - HALF - side, 0, x + HALF + side, high + past)
    else:
        p.li_cover(canvas, x - HALF - side, low - past, x + HALF + side, p.ROW_HEIGHT)


# CLOCK INVERTERS

def clock_strip(canvas, k):
    """CLK_N and CLK_P from CLK, the strip's diffusion starting at k; returns the CLK pin."""
    first, second = k + 335, k + 755
    outer, supply, last = k + 125, k + 545, k + 965
    end = k + 1090
    extension = p.nm("poly.gate_extension")
    device(canvas, "MNCLKN", first, "CLK", k, supply)
    device(canvas, "MNCLKP", second, "CLK_N", supply, end, poly_high=p_bottom("MPCLKP") - extension)
    device(canvas, "MPCLKN", first, "CLK", k, supply)
    device(canvas, "MPCLKP", second, "CLK_N", supply, end)

    # CK1's gate steps left between the rows to CLK's pad, inside the loop of CLK_N.
    line = (k + 95, k + 245)
    canvas.box("poly", line[0], 730, first + 75, 880)
    canvas.box("poly", line[0], 730, line[1], 1740)
    canvas.box("poly", line[0], 1590, first + 75, 1740)
    p.poly_contact(canvas, k + 110, 1160)
    p.poly_contact(canvas, k + 620, 1235, reach=second, across=True)

    # CONTACTS
    n_top_ = n_top("MNCLKN")
    p_low = t.P_TOP - 330
    cuts(canvas, outer, n_top_ - 290, n_top_)
    cuts(canvas, last, n_top_ - 290, n_top_)
    strap(canvas, supply, cuts(canvas, supply, t.N_BOTTOM, t.N_BOTTOM + 290), True, wide=True)
    for x in (outer, last):
        high = cuts(canvas, x, p_low, t.P_TOP - 40)[1]
    strap(canvas, supply, cuts(canvas, supply, p_low, t.P_TOP - 40), False, wide=True)

    # CLK_N LOOP AND CLK_P
    p.li_cover(canvas, outer - t.LI_HALF, 345, outer + t.LI_HALF, 805)
    p.li_cover(canvas, outer - t.LI_HALF, 635, k + 705, 805)
    p.li_cover(canvas, k + 475, 635, k + 705, 1965)
    p.li_cover(canvas, outer - t.LI_HALF, 1795, k + 705, 1965)
    p.li_cover(canvas, outer - t.LI_HALF, 1795, outer + t.LI_HALF, high + p.nm("li.licon_enclosure_one"))
    p.li_cover(canvas, last - t.LI_HALF, 345, last + t.LI_HALF, high + p.nm("li.licon_enclosure_one"))

    clock = (k - 45, 975, k + 305, 1625)
    p.li_cover(canvas, *clock)
    return {"CLK": clock, "clock_n": (k + 590, CLOCK_N_ROW), "clock_p": (last, CLOCK_P_ROW),
            "clock_via": (k + 130, CLOCK_N_ROW), "clock_mcon": (k + 130, 1540), "end": end}


# T_BUF AND THE INPUT INVERTER

def buffer_strip(canvas, b):
    """t_buf's driver and pre-driver and the input inverter, the strip's diffusion starting at
    b; returns the master's input contact, D's pin and DD's n-contacts.

    The p-row runs VPWR, MPBUF3, DD, MPBUF3, VPWR, MPBUF3, DD, MPBUF3, VPWR, MPBUF1, DD_N,
    MPBUF1, VPWR, MPD, D_N and the n-row DD, MNBUF3, VGND, MNBUF3, DD, MNBUF3, VGND, then
    after a break DD_N, MNBUF1, MNBUF2, VGND, MND, D_N. The break stands under the fourth
    driver p-finger, with DD_N's pad in it. D's three gate columns join on one poly bar
    between the rows, which holds D's pad.
    """
    contacts = [b + 125 + 420 * i for i in range(4)]
    gates = [(left + right) // 2 for left, right in zip(contacts, contacts[1:])]
    last = contacts[3]
    gates.append(last + 210)

    # A poly contact needs 0.595 um between an n-row and a p-row, and the driver's rows
    # leave 0.55 um, so DD_N's pad stands in the n-row's break instead. Its contact keeps
    # the licon to diffusion spacing from the driver's last n-contact and its poly the poly
    # spacing from the pre-driver's first gate, 190 nm more than the contacted pitch.
    pad = last + 125 + p.nm("licon.poly_diff_spacing") + HALF
    first = pad + HALF + p.nm("licon.poly_enclosure") + p.nm("poly.spacing") + 75
    stack, node, second = first - 210, first + 210, first + 420
    # Where the rows change width, the wider diffusion ends the poly to diffusion spacing
    # short of the next gate.
    inverter = second + 75 + p.nm("diff.gate_extension") + p.nm("poly.diff_spacing") + 75
    supply = second + 235
    narrow = inverter + 75 + p.nm("diff.gate_extension")
    origin = inverter + 405

    # DRIVER
    # The driver's n-fingers rise above the row's implant, so the implant rises over them.
    implant = p.nm("sdm.diff_enclosure")
    canvas.box("nsdm", b - implant, t.N_BOTTOM, last + 125 + implant, n_top("MNBUF3") + implant)

    bar = 1100
    starts = [b] + contacts[1:]
    for i in range(3):
        right = contacts[i + 1] if i < 2 else last + 125
        device(canvas, "MNBUF3", gates[i], "DD_N", starts[i], right, poly_high=p_bottom("MPBUF3") - 130)
    ends = contacts[1:] + [stack]
    for i in range(4):
        device(canvas, "MPBUF3", gates[i], "DD_N", starts[i], ends[i], poly_low=bar if i == 3 else None)
    canvas.box("poly", gates[0] - 75, bar, gates[3] + 75, bar + 150)
    p.poly_contact(canvas, pad, 1165)

    # PRE-DRIVER AND INPUT INVERTER
    device(canvas, "MPBUF1", first, "D", stack, node)
    device(canvas, "MPBUF1", second, "D", node, second + 75 + p.nm("diff.gate_extension"))
    device(canvas, "MPD", inverter, "D", supply - 125, narrow)
    device(canvas, "MNBUF1", first, "D", stack - 125, node, poly_high=p_bottom("MPBUF1"))
    device(canvas, "MNBUF2", second, "D", node, inverter, poly_high=p_bottom("MPBUF1"))
    device(canvas, "MND", inverter, "D", supply - 85, narrow, poly_high=p_bottom("MPD"))
    canvas.box("diff", narrow, t.N_BOTTOM, origin, t.N_BOTTOM + t.NARROW)
    canvas.box("diff", narrow, t.P_TOP - t.NARROW, origin, t.P_TOP)
    canvas.box("poly", first - 75, 1025, inverter + 75, 1295)
    p.poly_contact(canvas, supply, 1160, across=True)

    # CONTACTS
    n_cut = {}
    for i in (0, 2):
        n_cut[i] = cuts(canvas, contacts[i], t.N_BOTTOM, n_top("MNBUF3"), 2)
    for x in (contacts[1], last, supply):
        strap(canvas, x, cuts(canvas, x, t.N_BOTTOM, t.N_BOTTOM + 290), True)
    for x in contacts + [stack, node]:
        cut = cuts(canvas, x, p_bottom("MPBUF3"), t.P_TOP - 40, 2)
        if x in (contacts[0], contacts[2], stack):
            strap(canvas, x, cut, False)
    strap(canvas, supply, cuts(canvas, supply, p_bottom("MPD"), t.P_TOP - 40, 2), False)
    p_top = cut[1] + p.nm("li.licon_enclosure_one")
    p_cover = cut[0] - p.nm("li.licon_enclosure_one")
    stack_cut = cuts(canvas, stack, t.N_BOTTOM, n_top("MNBUF1"))

    # DD
    # Its n-contacts hold two cuts each, so their li1 encloses them at the sides and stops
    # at the cuts, clear of the VGND strip.
    near, far = contacts[0], contacts[1]
    enclosure = p.nm("li.licon_enclosure_one")
    p.li_cover(canvas, near - HALF - enclosure, n_cut[0][0], near + HALF + enclosure, 1170)
    p.li_cover(canvas, contacts[2] - HALF - enclosure, n_cut[2][0], contacts[2] + HALF + enclosure, n_cut[2][1])
    p.li_cover(canvas, near - HALF, 1000, far + HALF, 1170)
    p.li_cover(canvas, far - HALF, 1000, far + HALF, p_top)
    p.li_cover(canvas, last - HALF, p_cover, last + HALF, p_top)
    p.met1_jumper(canvas, [(far, t.P_LANDING), (last, t.P_LANDING)],
                  [(far, t.P_LANDING), (last, t.P_LANDING)])

    # DD_N
    p.li_cover(canvas, pad - HALF, 1000, stack + HALF, 1330)
    p.li_cover(canvas, stack - HALF, stack_cut[0] - enclosure, stack + HALF, 1330)
    p.li_cover(canvas, pad - HALF, 1080, node + HALF, 1250)
    p.li_cover(canvas, node - HALF, 1080, node + HALF, p_top)

    # D
    data = (supply - HALF, 715, supply + HALF, 1325)
    p.li_cover(canvas, *data)
    input_contact(canvas, origin, (origin - 185, origin - 15))
    return {"dd": (contacts[0], contacts[2]), "D": data, "origin": origin}


# LATCHES

def slave_latch(canvas, o, start, end):
    """The slave's pass gate and keeper, its pass gate's p-gate 140 nm right of o and its
    diffusion running from start to end.

    CLK_P crosses on poly from the pass gate's n-device up to the keeper's p-device, stepping
    up between CLK_N's two pads, and CLK_N runs on li1 from the pass gate's p-pad down to the
    keeper's n-pad. SLAVE leaves both contacts to the right and rises beyond the keeper's
    n-pad, and the keeper's SLAVE_N pad stands high, clear of SLAVE's way to the right.
    """
    enclosure = p.nm("li.licon_enclosure_one")
    node_p, node_n = o + 460, o + 560

    # TRANSISTORS
    device(canvas, "MPPASSS", o + 215, "CLK_N", start, node_p, poly_low=1610)
    device(canvas, "MPKEEPS2", o + 690, "CLK_P", node_p, o + 1000, poly_low=1275)
    device(canvas, "MPKEEPS1", o + 1305, "SLAVE_N", o + 1000, end, poly_low=1610)
    device(canvas, "MNPASSS", o + 320, "CLK_P", start, node_n, poly_high=1400)
    device(canvas, "MNKEEPS2", o + 920, "CLK_N", node_n, o + 1120, poly_high=800)
    device(canvas, "MNKEEPS1", o + 1320, "SLAVE_N", o + 1120, end, poly_high=1880)

    canvas.box("poly", o + 245, 1250, o + 590, 1400)
    canvas.box("poly", o + 505, 1275, o + 765, 1425)
    p.poly_contact(canvas, o + 240, 1745, across=True)
    p.poly_contact(canvas, o + 780, 1745, across=True)
    p.poly_contact(canvas, o + 855, 930, across=True)
    canvas.box("poly", o + 1230, 1610, o + 1700, 1880)
    p.poly_contact(canvas, o + 1535, 1745, across=True)

    # CONTACTS
    p_cut = cuts(canvas, node_p, t.P_TOP - t.NARROW, t.P_TOP)
    n_cut = cuts(canvas, node_n, t.N_BOTTOM, t.N_BOTTOM + t.NARROW)

    # SLAVE
    rise = (o + 1110, o + 1280)
    p.li_cover(canvas, node_n - HALF - enclosure, n_cut[0], rise[1], n_cut[1])
    p.li_cover(canvas, node_p - HALF - enclosure, p_cut[0], rise[1], p_cut[1])
    p.li_cover(canvas, rise[0], n_cut[0], rise[1], p_cut[1])

    # CLOCKS
    p.li_cover(canvas, o + 155, LOW_RUN[0], o + 325, 1910)
    p.li_cover(canvas, o + 155, LOW_RUN[0], o + 940, LOW_RUN[1])
    p.li_cover(canvas, o + 770, 765, o + 940, LOW_RUN[1])
    p.li_cover(canvas, o + 695, 1290, o + 865, 1910)

    # SLAVE_N PAD
    p.li_cover(canvas, o + 1535 - HALF, 1580, o + 1535 + HALF, 1910)
    return {"CLK_N": o + 240, "CLK_P": o + 780, "rise": rise, "feedback": o + 1535}


def master_latch(canvas, o, ends):
    """The master's pass gate and keeper, its input contact at o and its diffusion running to
    ends (p-row, n-row).

    CLK_P crosses on poly from the pass gate's p-device down to the keeper's n-device, and
    CLK_N on li1 from the pass gate's n-pad up to the keeper's p-pad. MASTER leaves both
    contacts to the right, rises under CLK_N's pad and climbs over the keeper's pad.
    """
    # TRANSISTORS
    device(canvas, "MPPASSM", o + 215, "CLK_P", o, o + 425, poly_low=1275)
    device(canvas, "MPKEEPM2", o + 855, "CLK_N", o + 425, o + 1080, poly_low=1610)
    device(canvas, "MPKEEPM1", o + 1305, "MASTER_N", o + 1080, ends[0], poly_low=795)
    device(canvas, "MNPASSM", o + 320, "CLK_N", o, o + 530, poly_high=1065)
    device(canvas, "MNKEEPM2", o + 740, "CLK_P", o + 530, o + 1000, poly_high=1400)
    device(canvas, "MNKEEPM1", o + 1275, "MASTER_N", o + 1000, ends[1], poly_high=1065)

    # CLK_P steps down to the right, over CLK_N's n-pad and under its p-pad, and stays 150 nm
    # wide across the step.
    canvas.box("poly", o + 140, 1275, o + 590, 1425)
    canvas.box("poly", o + 505, 1250, o + 815, 1400)
    p.poly_contact(canvas, o + 240, 1560, across=True)
    p.poly_contact(canvas, o + 240, 930, across=True)
    p.poly_contact(canvas, o + 855, 1745, across=True)
    canvas.box("poly", o + 1200, 795, o + 1530, 1065)
    p.poly_contact(canvas, o + 1365, 930, across=True)

    # CONTACTS
    cuts(canvas, o + 425, t.P_TOP - t.NARROW, t.P_TOP)
    cuts(canvas, o + 530, t.N_BOTTOM, t.N_BOTTOM + t.NARROW)

    # CLOCKS
    p.li_cover(canvas, o + 155, 1290, o + 325, 1725)
    p.li_cover(canvas, o + 155, 765, o + 325, LOW_RUN[1])
    p.li_cover(canvas, o + 155, LOW_RUN[0], o + 770, LOW_RUN[1])
    p.li_cover(canvas, o + 600, LOW_RUN[0], o + 770, HIGH_RUN[1])
    p.li_cover(canvas, o + 690, HIGH_RUN[0], o + 1020, HIGH_RUN[1])

    # MASTER
    p.li_cover(canvas, o + 365, t.N_CUT[0], o + 1110, t.N_CUT[1])
    p.li_cover(canvas, o + 940, t.N_CUT[0], o + 1110, 1435)
    p.li_cover(canvas, o + 940, 1265, o + 1850, 1435)
    p.li_cover(canvas, o + 1190, 1265, o + 1360, t.P_CUT[1])
    p.li_cover(canvas, o + 260, t.P_CUT[0], o + 1360, t.P_CUT[1])

    # MASTER_N PAD
    p.li_cover(canvas, o + 1280, 765, o + 1450, 1095)
    return {"CLK_P": o + 240, "CLK_N": o + 855, "feedback": o + 1365}


def input_contact(canvas, x, rise):
    """The contacts of a latch's input and the li1 that joins them, rising at rise."""
    p.diff_contacts(canvas, x, t.N_BOTTOM, t.N_BOTTOM + t.NARROW, 1)
    p.diff_contacts(canvas, x, t.P_TOP - t.NARROW, t.P_TOP, 1)
    p.li_cover(canvas, x - HALF, t.N_CONTACT[0], x + HALF, t.N_CONTACT[1])
    p.li_cover(canvas, x - HALF, t.P_CONTACT[0], x + HALF, t.P_CONTACT[1])
    p.li_cover(canvas, rise[0], t.N_CONTACT[0], rise[1], t.P_CONTACT[1])


# MAIN STRIP

def main_strip(canvas, origin):
    """Both latches and the master inverter, from the master's input contact at origin."""
    slave = origin + 2250
    master = master_latch(canvas, origin, (origin + 1500, origin + 1640))

    # MASTER INVERTER
    # Its n-gate stands right of its p-gate: the n-row widens only clear of the keeper's pad,
    # and the p-row narrows again clear of the slave's pass gate pad.
    gate_n, gate_p = origin + 1965, origin + 1845
    device(canvas, "MNM", gate_n, "MASTER", origin + 1640, origin + 2290)
    device(canvas, "MPM", gate_p, "MASTER", origin + 1500, origin + 2170)
    canvas.box("poly", gate_n - 75, n_top("MNM") + 130, gate_n + 75, 1275)
    canvas.box("poly", origin + 1600, 1275, gate_n + 75, p_bottom("MPM") - 130)
    p.poly_contact(canvas, origin + 1765, 1410, across=True)
    strap(canvas, origin + 1665, cuts(canvas, origin + 1665, t.N_BOTTOM, t.N_BOTTOM + 290), True)
    strap(canvas, origin + 1625, cuts(canvas, origin + 1625, p_bottom("MPM"), t.P_TOP - 40, 2), False)
    p.li_cover(canvas, origin + 1680, 1245, origin + 1850, 1575)

    # MASTER_N
    # It joins the slave's input to the master's keeper below the master's inverter pad.
    start = slave - 15
    input_contact(canvas, start, (slave - 185, slave - 15))
    p.li_cover(canvas, master["feedback"] - HALF, 845, slave - 15, 1015)

    # SLAVE
    end = slave + 1660
    latch_slave = slave_latch(canvas, slave, origin + 2170, end)
    supply_end = slave + 1535
    strap(canvas, supply_end, cuts(canvas, supply_end, t.N_BOTTOM, t.N_BOTTOM + 290), True)
    strap(canvas, supply_end, cuts(canvas, supply_end, t.P_TOP - 330, t.P_TOP - 40), False)

    return {"master": master, "slave": latch_slave, "end": end}


# SLAVE AND OUTPUT INVERTERS

def output_strip(canvas, g, slave):
    """SLAVE_N and Q, the strip's diffusion starting at g; SI's pad stands left of it."""
    inverter, supply, output = g + 335, g + 545, g + 755
    node, q = g + 125, g + 965
    end = g + 1090
    device(canvas, "MNS", inverter, "SLAVE", g, supply)
    device(canvas, "MPS", inverter, "SLAVE", g, supply)
    device(canvas, "MNQ", output, "SLAVE_N", supply, end)
    device(canvas, "MPQ", output, "SLAVE_N", supply, end)
    for x in (inverter, output):
        canvas.box("poly", x - 75, n_top("MNS") + 130, x + 75, p_bottom("MPS") - 130)
    canvas.box("poly", g - 350, 995, inverter + 75, 1325)
    p.poly_contact(canvas, g - 215, 1160)
    p.poly_contact(canvas, output, 1160)

    for x in (node, q):
        cuts(canvas, x, t.N_BOTTOM + 10, n_top("MNS") - 10, 2)
        cuts(canvas, x, p_bottom("MPS"), t.P_TOP - 40, 2)
    strap(canvas, supply, cuts(canvas, supply, t.N_BOTTOM, t.N_BOTTOM + 290), True)
    strap(canvas, supply, cuts(canvas, supply, p_bottom("MPS"), t.P_TOP - 40, 2), False)

    # SLAVE_N
    p.li_cover(canvas, g - 40, 305, g + 290, 815)
    p.li_cover(canvas, node - HALF, 305, node + HALF, 2300)
    p.li_cover(canvas, node - HALF, 1075, output + HALF, 1245)
    p.li_cover(canvas, output - HALF, 995, output + HALF, 1325)
    p.li_cover(canvas, slave["feedback"] - HALF, HIGH_RUN[0], node + HALF, HIGH_RUN[1])

    # SLAVE
    p.li_cover(canvas, g - 300, 995, g - 130, 1325)
    p.li_cover(canvas, slave["rise"][0], 1075, g - 130, 1245)

    # Q
    p.li_cover(canvas, g + 800, 305, g + 1130, 815)
    p.li_cover(canvas, g + 880, 1630, g + 1180, 2300)
    pin = (g + 1010, 305, g + 1180, 1710)
    p.li_cover(canvas, *pin)
    return {"Q": pin, "right": g + 1180}


# CELL

def ge_wdff_1():
    """Warning flip-flop: Q = D at the rising CLK, and WARN as ge_wdet_1 on D delayed by t_buf."""
    canvas = p.new_canvas("ge_wdff_1")
    found = detector.draw(canvas, DETECTOR_LEFT, clock_via=True)

    # The clock strip keeps CLK's pad the li1 spacing from the detector's DD tail.
    clocks = clock_strip(canvas, DETECTOR_LEFT + detector.length() + 150)
    buffer = buffer_strip(canvas, clocks["end"] + GAP)
    main = main_strip(canvas, buffer["origin"])
    # SI's pad keeps the poly spacing from the slave keeper's n-gate, which rises past it.
    output = output_strip(canvas, main["end"] + 300, main["slave"])
    width = -(-(output["right"] + 85) // p.SITE_WIDTH) * p.SITE_WIDTH
    p.row_template(canvas, width)

    # CLOCK LINES
    master, slave = main["master"], main["slave"]
    for net, row, start in (("CLK_N", CLOCK_N_ROW, clocks["clock_n"]), ("CLK_P", CLOCK_P_ROW, clocks["clock_p"])):
        points = [start, (master[net], row), (slave[net], row)]
        p.met1_jumper(canvas, points, points)

    # CLK TO THE DETECTOR
    x, y = clocks["clock_mcon"]
    p.li_met1_stack(canvas, x, y)
    p.via_stack(canvas, *clocks["clock_via"])
    left, row = found["CLK_VIA"]
    half = p.nm("met2.width") // 2
    canvas.box("met2", left, row - half, clocks["clock_via"][0], row + half)

    # DD
    tail = detector.columns(DETECTOR_LEFT + GAP // 2)["i1_pad"]
    first, second = buffer["dd"]
    p.met1_jumper(canvas, [(tail, t.N_LANDING), (first, t.N_LANDING), (second, t.N_LANDING)],
                  [(first, t.N_LANDING), (second, t.N_LANDING)])

    # PINS
    p.pin(canvas, "CLK", clocks["CLK"])
    p.pin(canvas, "D", buffer["D"])
    p.pin(canvas, "Q", output["Q"])
    p.pin(canvas, "WIN", found["WIN"])
    p.pin(canvas, "WARN", found["WARN"])

    p.close(canvas)
    return canvas
