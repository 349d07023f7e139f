from .. import primitives as p

# COLUMNS

PITCH = p.contacted_pitch()
HALF_PITCH = PITCH // 2
LI_HALF = p.nm("li.width") // 2
PAD_HALF = p.nm("licon.size") // 2 + p.nm("li.licon_enclosure_one")

# li1 track clear of a gate's pad
BESIDE = LI_HALF + p.nm("li.spacing")

# first gate, its diffusion half the diffusion spacing in from the edge
FIRST_GATE = p.nm("diff.spacing") // 2 + p.diffusion_end() + p.nm("poly.width") // 2

# The p-row of a shared block widens this far past its last narrow gate, well clear of that
# gate's poly contact by the p-diffusion spacing.
P_STEP = 470


# DIFFUSION ROWS

# n-diffusion starts where the kit's cells start theirs, so that a mirrored neighbour, ours or
# the kit's, faces it across VGND at the spacing the kit itself was checked with.
N_BOTTOM = 235
P_TOP = p.ROW_HEIGHT - N_BOTTOM

# nfet_01v8 floor
NARROW = 420


def n_row(w):
    return N_BOTTOM, N_BOTTOM + w


def p_row(w):
    return P_TOP - w, P_TOP


def cut(row):
    """Lower and upper edge of the one diffusion contact centred in a row."""
    low, high = row
    size = p.nm("licon.size")
    [bottom] = p.cut_positions(low, high, size, p.nm("licon.spacing"), p.nm("licon.diff_enclosure_one"), 1)
    return bottom, bottom + size


def cover(row):
    """li1 over the one contact of a row, kept the li1 enclosure beyond it."""
    bottom, top = cut(row)
    enclosure = p.nm("li.licon_enclosure_one")
    return bottom - enclosure, top + enclosure


N_CUT = cut(n_row(NARROW))
P_CUT = cut(p_row(NARROW))
N_CONTACT = cover(n_row(NARROW))
P_CONTACT = cover(p_row(NARROW))


# POLY CONTACT ROWS

def pad(y):
    """li1 pad over a poly contact at y."""
    return y - PAD_HALF, y + PAD_HALF


def above_n(w):
    """Lowest poly contact row over an n-row of width w."""
    return N_BOTTOM + w + p.nm("licon.poly_diff_spacing") + p.nm("licon.size") // 2


def below_p(w):
    """Highest poly contact row under a p-row of width w."""
    return P_TOP - w - p.nm("licon.poly_pdiff_spacing") - p.nm("licon.size") // 2


# LI1 RUNS

def run_above(edge):
    low = edge + p.nm("li.spacing")
    return low, low + p.nm("li.width")


def run_below(edge):
    high = edge - p.nm("li.spacing")
    return high - p.nm("li.width"), high


# Wide supply straps end at the top of their n cuts and enclose them at the sides instead,
# so that a run one li1 spacing higher can pass over them.
LOW_RUN = run_above(N_CUT[1])
INPUT_ROW = LOW_RUN[1] + p.nm("li.spacing") + PAD_HALF
INPUT_PAD = pad(INPUT_ROW)
HIGH_RUN = run_above(INPUT_PAD[1])

# A second contact row one poly pad and the poly spacing above the input row lets gates a
# contacted pitch apart both reach li1.
UPPER_ROW = INPUT_ROW + p.nm("licon.size") + 2 * p.nm("licon.poly_enclosure_one") + p.nm("poly.spacing")
UPPER_PAD = pad(UPPER_ROW)
TOP_RUN = run_above(UPPER_PAD[1])

# Lowest poly contact row, its li1 one spacing above the VGND strip
FLOOR_ROW = LI_HALF + p.nm("li.spacing") + p.nm("licon.size") // 2

# Output pins start this high so that they clear the poly contact pads below by more than the
# li1 spacing and stay taller than a router's via landing.
OUTPUT_BOTTOM = 1695


# METAL 1

# Lowest and highest mcon rows in the diffusion contacts whose met1 landings keep the met1
# spacing from the rails.
N_LANDING = p.RAIL_WIDTH // 2 + p.nm("met1.spacing") + p.nm("mcon.size") // 2 + p.nm("met1.mcon_enclosure_one")
P_LANDING = p.ROW_HEIGHT - N_LANDING

# Jumpers run along the input row and along this row above it, apart by more than the met1
# spacing, with the upper one's mcon still inside a pad that reaches the upper contact row.
JUMPER_ROW = 1700
