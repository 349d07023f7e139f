ge_wdet_1
=========

ge_wdet_1 raises WARN when its data input DD changes while the window input WIN is high, and holds
WARN until CLK falls. It is the edge detector and warning detector of the paper "Frequency-Independent
Warning Detection Sequential for Dynamic Voltage and Frequency Scaling in ASICs" (Section III-A and
the warning detector of Section III), drawn as one cell of 12 sites, 5.52 × 2.72 µm or 15.0144 µm².
WIN comes from a window generator such as ge_wwgen_1 on the same clock.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - DD
     - input
     - delayed data, watched for an edge of either polarity
   * - WIN
     - input
     - warning window, high for t_win after each rising CLK
   * - CLK
     - input
     - clock, precharges the warning node while low
   * - WARN
     - output
     - set by a DD edge inside the window, cleared while CLK is low
   * - VPWR, VGND, VPB, VNB
     - supply
     - the row's supply (VDDL), ground and wells

Circuit
-------

The edge detector is the pass-transistor detector of the paper. A transmission gate T passes DD to
the pulse node P while E2 is low, and a conditional inverter I3 drives P from DD with E2 and E1 as
its rails otherwise. E1 and E2 are DD delayed by one and two inversions, so P is DD XOR E2 and pulses
high on each DD edge until E2 follows. The paper sets the pulse width with a buffer B1 and the
inverter I1. We merge the two into one long-channel inverter I1, which saves the four transistors of
the buffer, the room that the cell needed to fit 12 sites.

The warning node DYNAMIC is precharged through MPPRE while CLK is low. MNEDGE and MNWIN in series
discharge it when P and WIN are both high, with P nearer the node so that WIN, which rises every
cycle, only charges and discharges the inner node STACK. A weak PMOS keeper holds the precharged
level against leakage, and WARN is DYNAMIC inverted. A discharged node has no keeper of its own; it
floats low until CLK falls, and the detector bench shows it holding for a 10 ns high phase at 100 °C.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices, W/L in µm
     - Role
   * - I1, DD to E1
     - pfet_01v8_hvt 0.9/0.5, nfet_01v8 0.42/1.0
     - the long stage that sets the pulse width
   * - I2, E1 to E2
     - pfet_01v8_hvt 0.96/0.15, nfet_01v8 0.42/0.15
     - second inversion
   * - I3, DD to P between E2 and E1
     - pfet_01v8_hvt 0.96/0.15, nfet_01v8 0.42/0.15
     - conditional inverter
   * - T, DD to P
     - pfet_01v8_hvt 0.94/0.15 (gate E2), nfet_01v8 0.42/0.15 (gate E1)
     - transmission gate
   * - MPPRE
     - pfet_01v8_hvt 0.42/0.15 (gate CLK)
     - precharge
   * - MPKEEP
     - pfet_01v8_hvt 0.42/0.65 (gate WARN)
     - keeper
   * - MNEDGE over MNWIN
     - nfet_01v8 0.7/0.15 each (gates P and WIN)
     - pull-down pair
   * - DYNAMIC to WARN
     - pfet_01v8_hvt 0.96/0.15, nfet_01v8 0.42/0.15
     - output inverter

Every size was simulated at tt, at ss at 100 °C and at ss at −40 °C by tests/test_devices.py, and
none is refused by the models. DD drives the long gate of I1 and the diffusions of T, so its input
capacitance is 15.1 fF for a rising edge at tt, six and a half times that of the kit's
sky130_fd_sc_hd__inv_1, and the edge detector that feeds it must be sized for that load.

I1's pull-down is long enough that E1 falls after P has risen through MPT on a rising DD, even at
ss, 1.20 V and −40 °C, where MPT's hvt threshold leaves it least drive. The pulse then lifts MNEDGE's
gate in time to discharge the node. At ss, 1.20 V and −40 °C this holds for the nominal cell only: the
pull-down pair barely overcomes the keeper, and with mismatch a rising DD inside the window leaves
some instances without a warning.

Layout
------

Both rows of the edge detector start from DD on the left and follow one Euler path each.

- The n-row runs DD, MNT, P, MNI3, E1, MNI1, VGND, MNI2, E2.
- The p-row runs DD, MPT, P, MPI3, E2, MPI2, VPWR, MPI1, E1. It stays 0.42 µm wide under DD's
  contact until it is clear of MNT's pad.

P_n and P_p are then 0.69 µm apart, next to MNEDGE, and P is drawn on li1 only. It runs from
MNEDGE's pad to P_n along the pad row, crosses to P_p one li1 spacing above E1's contact and meets
E1's wiring only where E1 and E2 cross it on metal 1. In the netlist that ``signoff sim`` extracts
for the detector bench, P's wiring capacitance is 0.98 fF, of which 0.18 fF is to E1.

MPI3's poly comes straight down onto MNI1's gate, and MNI3 reaches MNI1 by a poly bridge over E1_n,
so one pad on MPI3's poly serves all three. MPT's pad sits the poly spacing above the bridge, and MPT
is 0.94 µm wide so that the pad's contact keeps the contact spacing from its diffusion. I1 and I2 do not share
gate columns. MPI2's pad hangs under it on a poly strap and MNI2 reaches it by a jog over MNI1, and
MPI1's poly drops past the end of the n-row to a pad on the floor row.

E1 runs from E1_n along its own contact over MNI1 and rises to MPI2's pad. MNT's pad joins it on
metal 1 over P_p, which also drops onto E1_p. E2 leaves MPT's pad on metal 1 for E2_p, which runs
on li1 to E2_n. DD runs on metal 1 along the n-row's landing row from DD_n to MPI1's pad, with
branches up to DD_p and to the shared pad. The DD pin is the li1 above MPI1's pad at the right end
of the cell.

Operation
---------

While CLK is low the node is precharged and WARN is low, whatever DD and WIN do. After CLK rises,
WIN opens t_open later and closes t_win after that. A DD edge whose pulse on P overlaps the window
discharges the node and sets WARN, which then stays high until CLK falls and MPPRE precharges the
node again. A DD edge whose pulse has ended before WIN rises, one that comes too late in the window
for the node to discharge, and one after the window leave WARN low. The pulse lets an edge up to
the early border of Window borders before WIN rises warn, even one while CLK is still low.

Figures at the four points
--------------------------

Each figure below comes from our detector bench (benches/detector.sp) on the extracted netlists of
ge_wdet_1 and ge_wwgen_1, run as ``signoff sim signoff/gewatch.toml detector`` with
``--corner tt_025C_1v80``, ``--corner ss_100C_1v60``, and ``--corner ss_100C_1v60 --at vdd=1.2``
with ``--at temp=100`` and ``--at temp=-40``. The clock period is 4 ns, and 20 ns at 1.20 V. DD has
50 ps edges and crosses 50 % in the middle of the window, WARN drives 5 fF. Node levels are in
percent of the supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 °C
     - ss, 1.60 V, 100 °C
     - ss, 1.20 V, 100 °C
     - ss, 1.20 V, −40 °C
   * - Window at WIN
     - 336.9 ps
     - 559.2 ps
     - 1773 ps
     - 7750 ps
   * - t_WD, rising DD
     - 144.5 ps
     - 222.8 ps
     - 500.1 ps
     - 1269 ps
   * - t_WD, falling DD
     - 224.5 ps
     - 318.9 ps
     - 704.0 ps
     - 1889 ps
   * - Pulse on P, rising DD
     - 347.9 ps
     - 594.7 ps
     - 1082 ps
     - 1465 ps
   * - Pulse on P, falling DD
     - 229.2 ps
     - 385.8 ps
     - 1513 ps
     - 12196 ps
   * - Lowest node, rising DD
     - −19.1 %
     - −18.7 %
     - −18.9 %
     - −2.8 %
   * - Lowest node, falling DD
     - 1.6 %
     - −6.8 %
     - −18.3 %
     - −5.2 %
   * - Lowest precharged node, DD quiet through a 10 ns high phase
     - 96.7 %
     - 96.4 %
     - 96.5 %
     - 97.0 %
   * - Highest WARN, DD edges outside the window
     - 0.50 %
     - 0.66 %
     - 0.85 %
     - 0.70 %
   * - CLK falling to WARN falling
     - 159 to 183 ps
     - 279 to 302 ps
     - 725 to 727 ps
     - 1458 to 1802 ps

The keeper margin is the pair of node levels. In a discharge the pull-down pair takes the node to
1.6 % of the supply or lower against the keeper, and with DD quiet the keeper holds it above 96 %.
At tt and 100 °C, where the falling edge has least to spare, the node reaches 6.6 % (``--corner
tt_025C_1v80 --at temp=100``). With DD rising in the second window of a 20 ns clock, WARN is still
above 99 % of the supply when CLK falls 10 ns later at all four points.

Known shortfalls
~~~~~~~~~~~~~~~~

- t_WD for a falling DD at tt is 224 ps, over the 150 ps that we aimed for. A falling DD reaches P
  only once it has passed I3's threshold, and the pull-down pair and the output inverter add the
  rest.
- At ss, 1.20 V and −40 °C the falling-DD pulse lasts 12.2 ns, because E1 rises slowly through I1's
  long PMOS. A falling DD up to that long before the window still warns there.
- At ss, 1.20 V and −40 °C a rising DD inside the window fails to set WARN in some mismatch samples.
- WARN has no internal_power group in the Liberty, so power analysis sees only the cell's
  leakage. The characteriser measures the energy of combinational arcs and of the window
  generator's arc, but not yet of the DD and CLK arcs of a state table.
- The Verilog model's window borders hold for DD driven by a kit buf_4. Both borders move with DD's
  slew, so a weaker or stronger driver moves the transistors' borders away from the model's.
- CLK takes an mcon but no via1. The free met1 beside the precharge pad is 230 nm wide, 30 nm
  short of the via's 260 nm landing, and it is closed on every other side, so a router cannot take
  CLK up to met2 inside the cell.

Timing views
------------

WARN is modelled in Liberty by a statetable on CLK, WIN and DD with rising and falling DD entries, and
by a behavioural Verilog model whose delays and checks come from the typical Liberty. The tables
come from our characteriser on the extracted netlist (``make lib``).

.. list-table::
   :header-rows: 1

   * - Arc or constraint
     - Liberty form
     - tt_025C_1v80
     - ss_100C_1v60
   * - DD rising to WARN rising
     - rising_edge, cell_rise
     - 140.8 ps
     - 238.8 ps
   * - DD falling to WARN rising
     - falling_edge, cell_rise
     - 216.5 ps
     - 339.5 ps
   * - CLK falling to WARN falling
     - clear, positive_unate, cell_fall
     - 281.5 ps
     - 588.4 ps
   * - Setup of DD rising against WIN falling
     - setup_falling, rise_constraint
     - 99.1 ps
     - 170.6 ps
   * - Setup of DD falling against WIN falling
     - setup_falling, fall_constraint
     - 172.2 ps
     - 268.1 ps
   * - Hold of DD rising against WIN falling
     - hold_falling, rise_constraint
     - −73.0 ps
     - −130.5 ps
   * - Hold of DD falling against WIN falling
     - hold_falling, fall_constraint
     - −147.3 ps
     - −228.4 ps
   * - Minimum CLK high pulse
     - min_pulse_width, rise_constraint
     - 662.6 ps
     - 1166 ps

Each figure is the middle point of its table. The DD arcs are at a DD slew of 53 ps at tt and 79 ps
at ss, the clear at a CLK slew of 282 ps and 630 ps, all into 3.6 fF at tt and 4.7 fF at ss. The
constraints are at the middle of their 3 × 3 grids of DD and WIN slews. The setup is the latest DD edge before WIN falls that still gives a full WARN
within 110 % of its nominal delay, and the hold is the earliest DD edge after WIN falls that gives
none. The minimum high pulse is the shortest high phase for which a warning raised at the setup
border still lasts t_flag before CLK falls. t_flag is the minimum pulse width of the kit's
sky130_fd_sc_hd__dfrtp_1 at that corner, 154 ps at tt and 326 ps at ss. The pulse lost in a level
shifter is not in it yet.

DD accepts slews up to 0.28 ns at tt and 0.63 ns at ss (max_transition). A slower rising DD makes
too short a pulse on P to discharge the node.

Window borders
~~~~~~~~~~~~~~

A DD edge reaches the warning node through its pulse on P. An edge shortly before WIN rises still
warns once the window opens, and an edge shortly before WIN falls leaves the node too little time
to discharge. The characteriser finds both borders with ge_wwgen_1 driving WIN, CLK held high and
DD driven by the kit's sky130_fd_sc_hd__buf_4 from a 53 ps ramp, since both move with DD's slew and
DD's 15.1 fF wants a strong driver. It bisects the earliest DD edge before WIN's rise and the latest
before WIN's fall, at DD's 50 %, that still leave WARN at 90 % once the window has shut. The Liberty
carries them on DD in four attributes of our own, declared by define groups, because a setup against
WIN rising would make static timing flag every path that warns.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Meaning
     - tt_025C_1v80
     - ss_100C_1v60
   * - warns_before_window_opens_rise
     - earliest rising DD that warns, before WIN rises
     - 261.7 ps
     - 447.3 ps
   * - warns_before_window_opens_fall
     - earliest falling DD that warns, before WIN rises
     - 230.5 ps
     - 365.2 ps
   * - warns_before_window_shuts_rise
     - latest rising DD that warns, before WIN falls
     - 71.5 ps
     - 124.9 ps
   * - warns_before_window_shuts_fall
     - latest falling DD that warns, before WIN falls
     - 139.3 ps
     - 211.2 ps

The Verilog model warns for a DD edge at most the early border before WIN rises, and for a DD edge
inside the window that WIN outlasts by more than the late border. Its window comes from the model of
ge_wwgen_1, whose delays are taken at WIN's largest table load within its max_capacitance.

Static timing
~~~~~~~~~~~~~

The generator's CLK to WIN arc is a rising_edge arc, which carries no clock, so WIN is a clock for
static timing only where the SDC says so. Every design that uses ge_wdet_1 needs one line for each
generator, here an instance named ``generator``::

   create_generated_clock -name win -source [get_pins generator/CLK] -edges {1 1 3} [get_pins generator/WIN]

With it, OpenSTA 3.1 reports the hold of DD against WIN falling with its path, launched by a kit
flop on the same clock (tests/test_static_timing.py). Without it the same report finds no path.
OpenSTA does not check the minimum pulse width on CLK of this cell, since CLK is no register clock
in its view, so a clock whose high phase is too short for a warning passes static timing. That
test is a listed miss.

Verification
------------

- signoff's drc, abutment, lvs, pex, lef and original checks pass, and its goals check holds the
  outline to 12 sites.
- Our implant check, ``make implants``, finds nsdm and psdm wide enough (nsd.5a, psd.5a) in the
  cell alone and abutted, which signoff's drc does not check.
- signoff's logic, liberty and arcs checks pass at tt_025C_1v80 and ss_100C_1v60. The arcs check
  simulates the delays, slews, capacitances, leakage and each setup and hold (working at its value
  and disturbed 30 % inside it). It notes the CLK pulse width as not simulated, since no input
  sequence that it allows shows it. No precharge key and no vectors are given, so that the
  constraints against WIN falling are simulated.
- tests/test_characterise.py puts DD at the bisected setup and hold, and 30 % inside each, in a deck
  of its own and finds WARN set and not set, and scans the DD edge with the window generator to show
  that the characterised CLK high phase keeps WARN for t_flag while one 30 % shorter does not.
- tests/test_detector.py runs the detector bench at the four points and at tt and 100 °C and holds
  the node levels, WARN's hold to the falling clock and the keeper to their bounds.
- tests/test_access.py finds room for a router's mcon on DD, WIN, CLK and WARN, and for its via1
  on DD, WIN and WARN. CLK's via is a listed miss.
- tests/test_warning_models.py runs the extracted ge_wwgen_1 and ge_wdet_1 at tt with CLK from a
  kit clkbuf_1 and DD from a buf_4, walks DD's arrival across the warned span and 150 ps beyond it on
  a 50 ps grid, and bisects each border. The Verilog models of both cells give the same verdict at
  every arrival more than 20 ps from a border.
