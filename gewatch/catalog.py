from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    pin: str
    output: str
    sense: str
    when: str | None
    side: dict
    kind: str = "combinational"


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
