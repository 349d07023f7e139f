from dataclasses import dataclass, field

from .liberty import StateTable


@dataclass(frozen=True)
class Lead:
    """Input levels at the start of a transient and the edges that follow, one after another."""
    start: dict
    steps: tuple = ()          # (pin, level) pairs
    sets: tuple = ()           # pins whose step moves the output, which then needs time to settle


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


@dataclass(frozen=True)
class Check:
    """A setup or hold of pin against an edge of related, judged at output."""
    pin: str
    related: str
    kind: str                  # "setup_falling", "hold_falling"
    output: str
    lead: Lead                 # sets the state in which an edge of pin moves output to its other level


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
    statetable: StateTable | None = None
    capacitance_sides: dict = field(default_factory=dict)   # levels of the other inputs while a pin swings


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
    # at the inverter's fourth point, with one more point halfway to the third.
    "ge_wwgen_1": CellSpec(
        name="ge_wwgen_1",
        inputs=("CLK",),
        outputs={"WIN": None},
        arcs=(Arc("CLK", "WIN", "non_unate", None, {}, "rising_edge"),),
        kit_cell="sky130_fd_sc_hd__inv_1",
        pin_attributes={"CLK": {"clock": "true"}},
        load_points=(0, 1, 2, 2.5, 3),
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
        checks=tuple(Check("DD", "WIN", kind, "WARN", Lead({"CLK": 0, "WIN": 0}, (("CLK", 1), ("WIN", 1))))
                     for kind in ("setup_falling", "hold_falling")),
        pulses=(Pulse("CLK", "WARN", "DD", "WIN", "ge_wwgen_1", "sky130_fd_sc_hd__dfrtp_1", "CLK"),),
        statetable=StateTable(("CLK", "WIN", "DD"), "IQ", (
            "L - - : - : L",
            "H L - : - : N",
            "H H R : - : H",
            "H H F : - : H",
            "H H L : - : N",
            "H H H : - : N",
        )),
        capacitance_sides={"CLK": {"DD": 0, "WIN": 0}, "DD": {"CLK": 1, "WIN": 1}, "WIN": {"CLK": 1, "DD": 0}},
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
