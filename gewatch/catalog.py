from dataclasses import dataclass, field

from .liberty import Register, StateTable

# A register's output settles within 0.5 ns of its clock edge at ss into the constraint load, so a
# register's lead waits 0.8 ns after each setting edge, not the detector's 1.5 ns
REGISTER_SETTLE = 8e-10


@dataclass(frozen=True)
class Lead:
    """Input levels at the start of a transient and the edges that follow, one after another."""
    start: dict
    steps: tuple = ()          # (pin, level) pairs
    sets: tuple = ()           # pins, or (pin, level) steps, after which the cell needs time to settle
    settle: float | None = None   # seconds after a setting step, where it differs from the detector's
    stored: int | None = None  # a register's value at the start, set on its loops rather than by clock edges


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    when: str | None
    side: dict
    kind: str = "combinational"
    leads: tuple = ()          # sequential arcs: states set before the judged edge; the slowest is kept
    slew_points: tuple = ()    # points of the kit's slew index, where they differ from the cell's
    gives: str = "both"        # the output edges that the arc makes: "rise", "fall" or both
    load_points: tuple = ()    # points of the kit's load index, where they differ from the cell's


@dataclass(frozen=True)
class Check:
    """A setup or hold of pin against an edge of related, judged at output."""
    pin: str
    related: str
    kind: str                  # "setup_falling", "hold_falling"
    output: str
    lead: Lead                 # sets the state in which an edge of pin moves output to its other level


@dataclass(frozen=True)
class Capture:
    """A setup or hold of pin against the rising edge of clock, judged by output taking the value that the edge
    stores: the pin's new value for a setup, its old one for a hold."""
    pin: str
    clock: str
    kind: str                  # "setup_rising", "hold_rising"
    output: str
    quiet: dict                # levels of the other inputs, which keep the rest of the cell still


@dataclass(frozen=True)
class Phase:
    """The shortest high (level 1) or low (level 0) phase of clock after which output still takes the value of pin
    on time, for either value."""
    clock: str
    level: int
    pin: str
    output: str
    quiet: dict


@dataclass(frozen=True)
class Pulse:
    """The shortest high phase of pin for which output, set by an edge of data at its setup against the
    window that generator makes, stays high for the flag register's minimum pulse width."""
    pin: str
    output: str
    data: str
    window: str
    generator: str
    flag_cell: str
    flag_pin: str
    clock_at: float | None = None   # when the clock rises, in seconds, where data come before it


@dataclass(frozen=True)
class Opening:
    """How long before the window that generator makes opens an edge of data may come and still set
    output, and how long before it shuts one must come, with the clock high throughout."""
    clock: str
    output: str
    data: str
    window: str
    generator: str
    driver: str      # the kit cell that drives data, whose slew moves both borders


@dataclass(frozen=True)
class CellSpec:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    kit_cell: str
    attributes: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)
    load_points: tuple = (0, 2, 3, 4, 6)
    checks: tuple = ()
    pulses: tuple = ()
    captures: tuple = ()
    phases: tuple = ()
    statetable: StateTable | None = None
    register: Register | None = None
    capacitance_sides: dict = field(default_factory=dict)   # levels of the other inputs while a pin swings
    kept_nodes: dict = field(default_factory=dict)   # inner nodes of a register's loops while every output is low
    master_nodes: tuple = ()   # those of kept_nodes that the master holds, the rest being the slave's
    delay_line: float = 0.0    # seconds that an output may lag an input edge through a delay line, beyond a gate's
    delayed: tuple = ()        # the inputs behind the delay line
    largest_step: float = 2e-12   # seconds, the longest time step of a sequential transient
    max_capacitance: dict = field(default_factory=dict)   # pF at every corner, where an output's load ends before its tables do
    openings: tuple = ()


# WARNING CELLS
# WARN is set by either edge of the watched data while CLK and WIN are high and cleared while CLK
# is low, in ge_wdet_1 and ge_wdff_1 alike.

WARNING_ROWS = (
    "L - - : - : L",
    "H L - : - : N",
    "H H R : - : H",
    "H H F : - : H",
    "H H L : - : N",
    "H H H : - : N",
)


def window_checks(pin):
    """The setup and hold of the watched data against WIN falling, judged at WARN."""
    return tuple(Check(pin, "WIN", kind, "WARN", Lead({"CLK": 0, "WIN": 0}, (("CLK", 1), ("WIN", 1))))
                 for kind in ("setup_falling", "hold_falling"))


# OUR CELLS

CELLS = {
    "ge_isolo_1": CellSpec(
        name="ge_isolo_1",
        inputs=("A", "ISO"),
        outputs={"X": "(A&!ISO)"},
        arcs=(
            Arc("A", "X", "positive_unate", "!ISO", {"ISO": 0}),
            Arc("ISO", "X", "negative_unate", "A", {"A": 1}),
        ),
        kit_cell="sky130_fd_sc_hd__lpflow_inputiso0p_1",
        attributes={"is_isolation_cell": "true"},
        pin_attributes={"A": {"isolation_cell_data_pin": "true"},
                        "ISO": {"isolation_cell_enable_pin": "true"}},
    ),
    # No kit cell makes a window, so the inverter's index values serve. A pulse of a few
    # hundred picoseconds no longer swings fully into the kit's larger loads, so the loads stop
    # at the inverter's fourth point, with one more point halfway to the third. WIN may carry
    # far less than the tables reach. Each femtofarad on it opens the window later and costs a
    # warning flop about 160 ps of its lead at ss, 1.20 V and -40 C.
    "ge_wwgen_1": CellSpec(
        name="ge_wwgen_1",
        inputs=("CLK",),
        outputs={"WIN": None},
        arcs=(Arc("CLK", "WIN", "non_unate", None, {}, "rising_edge"),),
        kit_cell="sky130_fd_sc_hd__inv_1",
        pin_attributes={"CLK": {"clock": "true"}},
        load_points=(0, 1, 2, 2.5, 3),
        max_capacitance={"WIN": 0.003},
    ),
    # WARN is set by either edge of DD while CLK and WIN are high and cleared while CLK is low.
    # A slow rising DD makes too short an edge pulse to discharge the warning node, so DD stops
    # at the inverter's fifth slew point, 0.28 ns at tt, and WARN's loads at the window
    # generator's. The clear bends where a slow CLK opens the precharge device before
    # its midpoint, so its slews skip the third point for the sixth.
    "ge_wdet_1": CellSpec(
        name="ge_wdet_1",
        inputs=("CLK", "DD", "WIN"),
        outputs={"WARN": None},
        arcs=(
            Arc("DD", "WARN", "non_unate", None, {"CLK": 1, "WIN": 1}, "rising_edge",
                (Lead({"CLK": 0, "WIN": 0, "DD": 0}, (("CLK", 1), ("WIN", 1))),), (0, 1, 2, 3, 4), "rise"),
            Arc("DD", "WARN", "non_unate", None, {"CLK": 1, "WIN": 1}, "falling_edge",
                (Lead({"CLK": 0, "WIN": 0, "DD": 1}, (("CLK", 1), ("WIN", 1))),), (0, 1, 2, 3, 4), "rise"),
            Arc("CLK", "WARN", "positive_unate", None, {"DD": 0, "WIN": 0}, "clear",
                tuple(Lead({"CLK": 0, "WIN": 0, "DD": 1 - dd}, (("CLK", 1), ("WIN", 1), ("DD", dd), ("WIN", win)),
                           ("DD",))
                      for dd in (0, 1) for win in (0, 1)), (0, 2, 4, 5, 6), "fall"),
        ),
        kit_cell="sky130_fd_sc_hd__inv_1",
        pin_attributes={"CLK": {"clock": "true"}, "WIN": {"clock": "true"}},
        load_points=(0, 1, 2, 2.5, 3),
        checks=window_checks("DD"),
        pulses=(Pulse("CLK", "WARN", "DD", "WIN", "ge_wwgen_1", "sky130_fd_sc_hd__dfrtp_1", "CLK"),),
        openings=(Opening("CLK", "WARN", "DD", "WIN", "ge_wwgen_1", "sky130_fd_sc_hd__buf_4"),),
        statetable=StateTable(("CLK", "WIN", "DD"), "IQ", WARNING_ROWS),
        capacitance_sides={"CLK": {"DD": 0, "WIN": 0}, "DD": {"CLK": 1, "WIN": 1}, "WIN": {"CLK": 1, "DD": 0}},
    ),
    # Q is a plain register beside the detector's statetable, so that static timing and synthesis
    # see a flip-flop clocked by CLK. The detector watches D through t_buf, and its arcs and
    # checks are taken at D. t_buf's pre-driver slows with D's slew, and past 0.2 ns at tt a
    # rising D at the clock edge no longer warns with three sigma of the window to spare, so D
    # stops at the fourth slew point, 0.12 ns. A clock arc starts from the operating point with
    # the old value in the slave and D's new level in the master, so that no lead pulse and
    # settling, however long for a heavy load, come before the judged edge.
    "ge_wdff_1": CellSpec(
        name="ge_wdff_1",
        inputs=("CLK", "D", "WIN"),
        outputs={"Q": "IQ", "WARN": None},
        arcs=(
            *(Arc("CLK", "Q", "non_unate", None, {"D": level, "WIN": 0}, "rising_edge",
                  (Lead({"CLK": 0, "WIN": 0, "D": level}, stored=1 - level),), gives=edge)
              for level, edge in ((1, "rise"), (0, "fall"))),
            Arc("D", "WARN", "non_unate", None, {"CLK": 1, "WIN": 1}, "rising_edge",
                (Lead({"CLK": 0, "WIN": 0, "D": 0}, (("CLK", 1), ("WIN", 1))),), (0, 1, 2, 3), "rise", (0, 1, 2, 2.5, 3)),
            Arc("D", "WARN", "non_unate", None, {"CLK": 1, "WIN": 1}, "falling_edge",
                (Lead({"CLK": 0, "WIN": 0, "D": 1}, (("CLK", 1), ("WIN", 1))),), (0, 1, 2, 3), "rise", (0, 1, 2, 2.5, 3)),
            Arc("CLK", "WARN", "positive_unate", None, {"D": 0, "WIN": 0}, "clear",
                tuple(Lead({"CLK": 0, "WIN": 0, "D": 1 - level}, (("CLK", 1), ("WIN", 1), ("D", level), ("WIN", win)),
                           ("D",))
                      for level in (0, 1) for win in (0, 1)), (0, 2, 4, 5, 6), "fall", (0, 1, 2, 2.5, 3)),
        ),
        kit_cell="sky130_fd_sc_hd__dfxtp_1",
        pin_attributes={"CLK": {"clock": "true"}, "WIN": {"clock": "true"}},
        checks=window_checks("D"),
        # D reaches the detector t_buf after it changes, so the pulse's data edges may come a
        # nanosecond before the clock rises
        pulses=(Pulse("CLK", "WARN", "D", "WIN", "ge_wwgen_1", "sky130_fd_sc_hd__dfrtp_1", "CLK", 1e-9),),
        openings=(Opening("CLK", "WARN", "D", "WIN", "ge_wwgen_1", "sky130_fd_sc_hd__buf_1"),),
        captures=tuple(Capture("D", "CLK", kind, "Q", {"WIN": 0}) for kind in ("setup_rising", "hold_rising")),
        phases=tuple(Phase("CLK", level, "D", "Q", {"WIN": 0}) for level in (1, 0)),
        statetable=StateTable(("CLK", "WIN", "D"), "IW", WARNING_ROWS),
        register=Register("IQ", "IQ_N", "CLK", "D"),
        capacitance_sides={"CLK": {"D": 0, "WIN": 0}, "D": {"CLK": 0, "WIN": 0}, "WIN": {"CLK": 1, "D": 0}},
        kept_nodes={"master": 1, "master_n": 0, "slave": 0, "slave_n": 1},
        master_nodes=("master", "master_n"),
        # t_buf on the extracted netlist is 0.36 ns for a rising D at ss at the largest slew
        delay_line=1e-9,
        delayed=("D",),
        # Its transients run two to three times as long as the detector's. A 5 ps step moved the
        # clock arcs by under 1 ps and a setup table by under one bisection step at ss.
        largest_step=5e-12,
    ),
}


# KIT CELLS THAT CHECK THE CHARACTERISER

KIT_CELLS = {
    "sky130_fd_sc_hd__inv_1": CellSpec(
        name="sky130_fd_sc_hd__inv_1",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "negative_unate", None, {}),),
        kit_cell="sky130_fd_sc_hd__inv_1",
    ),
    "sky130_fd_sc_hd__lpflow_inputiso0p_1": CellSpec(
        name="sky130_fd_sc_hd__lpflow_inputiso0p_1",
        inputs=("A", "SLEEP"),
        outputs={"X": "(!SLEEP&A)"},
        arcs=(
            Arc("A", "X", "positive_unate", "!SLEEP", {"SLEEP": 0}),
            Arc("SLEEP", "X", "negative_unate", "A", {"A": 1}),
        ),
        kit_cell="sky130_fd_sc_hd__lpflow_inputiso0p_1",
    ),
}


def spec(name):
    for table in (CELLS, KIT_CELLS):
        if name in table:
            return table[name]
    raise KeyError(f"no cell description for {name!r}")
