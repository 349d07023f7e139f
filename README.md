# gewatch

gewatch is a small standard-cell library for SKY130 built around the warning flip-flop of the paper
"Frequency-Independent Warning Detection Sequential for Dynamic Voltage and Frequency Scaling in
ASICs". A delayed copy of the data is watched inside a window that opens on the rising clock edge
and closes a fixed gate delay later, so a late arrival raises WARN while the main flip-flop still
captures correctly, at any clock period. A controller lowers the scaled supply until the first
warning. VDDL may range from 1.20 V to 1.80 V.

Beside the flip-flop the library holds its window generators, a selectable delay line, and the level
shifters and isolation cells that carry warnings to an always-on supply. Every layout is generated
by Python scripts on klayout.db from a rule table read out of the kit's own files, and every view is
derived from that layout or from our own simulations. The cells sit in the sky130_fd_sc_hd row and
abut the kit's cells.

## Set-up

Two commands do everything, and each sets itself up on first use.

```
make        # rebuild GDS, LEF, Liberty and Verilog, check the implants, then run signoff
make test   # the tests
```

They need the sky130A kit under `$PDK_ROOT`, ngspice, Magic, netgen, OpenROAD, Yosys, iverilog and
`signoff` on the machine, and a Python 3.10 or newer to make the project's environment in `.venv`
from `pyproject.toml`. `signoff` is the project's sign-off tool, and only a run whose last line is
SIGNOFF PASS is signed off. While `signoff/pending` holds rows, `make` ends with SIGNOFF OPEN.
Before signoff, `make` runs our check of the implants' enclosure of diffusion (`make implants`),
a rule that the kit's KLayout deck and Magic do not check.

## Views

| View | Made by | Committed |
|---|---|---|
| GDS | `gewatch/gds.py` from the generators in `gewatch/cells/` | no |
| LEF | `gewatch/lef.py`, read from the GDS | `lef/CELL.lef` |
| Liberty | `gewatch/characterise.py` and `gewatch/liberty.py` | `lib/gewatch__CORNER.lib` |
| Verilog | `gewatch/verilog.py`, path delays from the typical Liberty | `verilog/CELL.v` |

## Cells

| Cell | Function | Sites | State |
|---|---|---|---|
| ge_isolo_1 | X = A AND NOT ISO, clamped low while ISO is high | 6 | drawn |
| ge_isohi_1 | X = A OR ISO, clamped high | | not drawn yet |
| ge_wwgen_1 | window generator, a pulse on WIN after each rising CLK | 10 | drawn |
| ge_wwgen_2 | window generator with a wider window | | not drawn yet |
| ge_wdet_1 | warning detector, WARN set by a DD edge while WIN is high, cleared while CLK is low | 12 | drawn |
| ge_wdff_1 | warning flip-flop: Q = D at the rising CLK, with the detector of ge_wdet_1 on D delayed by t_buf | 35 | drawn |
| ge_dlysel_4 | four-tap delay select | | not drawn yet |
| ge_lsup_1, ge_lsup_2, ge_lsiso_1 | level shifters, double height | | not drawn yet |

Notes on each drawn cell are in `doc/cells/`. Those of ge_wdet_1 and ge_wdff_1 give the SDC line
that static timing needs to see WIN as a clock, and that of ge_wdff_1 the largest skew of the
generator's CLK behind the flop's and the largest load on WIN. The sizing study of ge_wdff_1 and
its skew and load runs come from `signoff/study.toml` with `signoff sim`. What is not met yet is listed in `signoff/pending`.
The design review table is in `doc/design_review.rst`.
