Design review findings
======================

gewatch implements the warning flip-flop of the paper "Frequency-Independent Warning Detection
Sequential for Dynamic Voltage and Frequency Scaling in ASICs" (Sections II and III) with its window
generators, delay select, level shifters and isolation cells. This note lists the findings R1 to R10
of the design review of the architecture, five cases that a second reading of the plan raised, and
the findings of the review of the revised plan whose parts are built. For each we give the failing case, the fix in the plan and in our design, and the test, signoff check or
run that covers it. Where that check belongs to a part that is not built yet, we say so and name
what will cover it.

Four cells are drawn today, ge_isolo_1 (6 sites), ge_wwgen_1 (10 sites), ge_wdet_1 (12 sites) and
ge_wdff_1 (35 sites), with their gates at a contacted pitch of 0.42 µm, and signoff's drc, abutment,
lvs, pex, lef and original checks pass for each. Our own tests of the layout are these.

- tests/test_rules.py reads each rule's cited line from the kit file. A wrong line, a value 0.005 µm
  off and a missing kit file fail.
- tests/test_primitives.py checks finger and contact counts and refuses garbled arguments.
- tests/test_devices.py simulates an ngspice operating point of every device size that the
  generator emits, at tt and ss.
- tests/test_lef.py covers the LEF writer.
- tests/test_access.py finds, for every signal pin, room for an mcon and its met1 landing clear of
  the cell's own met1, and room for a via1 whose met1 landing joins the mcon's over free met1 inside
  the cell. ge_wwgen_1's CLK has no mcon room and ge_wdet_1's CLK no via room, both listed misses.
- gewatch/implants.py holds nsdm and psdm to 0.125 µm past every diffusion and tap that they dope
  (nsd.5a and psd.5a), save a side that butts a tap or diffusion of the other implant. The kit's
  KLayout deck has no such rule and Magic derives the implants itself, so signoff's drc and
  abutment leave it out. ``make`` runs the check on each cell alone and in rows that abut every pair
  of drawn cells and the kit's tapvpwrvgnd_1, inv_1 and dfxtp_1, in both flips and with the mirrored
  row above. tests/test_implants.py gives it cases 5 nm short on each side, a butted tap, a
  neighbour's implant over a diffusion and unreadable files, and the fault driver_implant_short
  lowers the implant over t_buf's driver in ge_wdff_1 for it to catch.

Each cell's area is judged by signoff's goals check on its LEF outline, against the binding areas
of the specification, which are exactly the site counts of the plan.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1. A single-height shifter has no legal VDDH island
     - The row above puts VDDL n-well 0.19 µm into the cell, so the island must end below
       y = 1.26 µm. The same shifter mirrored below needs 1.27 µm across VGND, so the island must
       start above 0.635 µm and is 0.625 µm tall, under the 0.84 µm minimum n-well width.
     - critical
     - The shifters are double height on the unithddbl site, with the island in the middle band
       and bounded on all four sides (the architecture, section Dual-supply cells). An island
       that merges with its mirror across VGND was not taken, because it fails Magic's diff/tap.9
       against the kit's n-diffusion under VGND.
     - Not built yet. Signoff drc and abutment on ge_lsup_1, ge_lsup_2 and ge_lsiso_1, which
       pair each double-height cell with every single-height cell in every flip. Their rows are
       open in signoff/pending.
   * - R2. Long-channel PMOS sizes stop ngspice at ss
     - pfet_01v8_hvt at W = 0.42 µm and L from 0.45 to 0.6 µm gives a fatal BSIM4 parameter
       error with the ss models, while L = 0.35 and 0.8 µm run. A keeper, delay stage or shifter
       load of such a size would crash every ss check of its cell.
     - major
     - The rule table (gewatch/rules.py) lists the refused sizes and the generator never emits
       them. A sweep of 1366 sizes per corner by ``python3 -m gewatch.devices --sweep`` found the
       refused region wider than the finding says. At ss it starts at L = 0.425 µm for W = 0.42 µm,
       reaches W = 0.455 µm, and appears again for W from 1.0 to 1.025 µm near L = 0.48 µm. The ff
       models refuse W from 0.945 to 0.995 µm at L = 0.5 µm. Every refusal is a pfet_01v8_hvt.
       The refusal is only reported while ng_nomodcheck is unset. The kit's spinit and signoff's
       own start-up set it, and a refused size then simulates without a message and with wrong
       currents, so our checks unset it. The kit's dlygate4sd3_1 holds such a device, so the
       comparison quotes its Liberty at ss and says why.
     - tests/test_devices.py. It simulates every emitted size at tt, at ss at 100 °C and at ss at
       −40 °C, fails on any refusal, and requires a planted 0.42/0.5 µm pfet_01v8_hvt at ss to be
       reported as refused. The comparison is not built yet.
   * - R3. The warning flip-flops' setup and hold went unjudged
     - Under ``vectors`` signoff simulates no constraint, and the sweep ended at the clock edge.
       A characteriser that wrote the capture hold (−28 ps at tt) instead of the short-path hold
       (−70 ps) would pass, and static timing would pass a 20 ps path that warns falsely.
     - major
     - WARN is modelled by a statetable without ``vectors``. The short-path relation is a hold
       of D against WIN falling. The sweep runs to T/4 after the edge and reports warn_end_ps.
     - For ge_wdet_1, signoff's arcs check simulates the setup and hold of DD against WIN
       falling at a grid point of each table, at both corners, and passes.
       tests/test_characterise.py puts DD at the bisected setup and hold and 30 % inside each in
       a deck of its own and finds WARN set and not set. ge_wdff_1 and the test that compares its
       Liberty setup and hold with the sweep's bisected borders are not built yet.
   * - R4. The sweep's step was as large as the lead it judges
     - 200 steps over T/2 at a 4 ns period give a 10 ps step against the 10 ps lead bound. A
       true lead of 1 ps reads 0 or 10 ps, and a 6 ps band of unwarned corruption is missed for
       40 % of grid offsets.
     - major
     - A coarse grid of at least 50 points per data edge finds the warning regions. The three
       borders are then bisected to 0.5 ps in the same ngspice session, and a negative lead
       counts as unwarned.
     - Not built yet. Rows sweep_lead and sweep_unwarned, open in signoff/pending. A test of the
       sweep's counting with a lead just under 10 ps and an unwarned band narrower than one grid
       step.
   * - R5. Other cells came before the central cells and the block
     - The plan built ge_isohi_1, ge_wwgen_2, ge_lsup_2 and ge_lsiso_1 before the routed block,
       and the block waited for ge_dlysel_4, while the requirements put the central cells and the
       block first.
     - major
     - The five central cells come first, then the block with those five (a kit delay cell
       stands in for ge_dlysel_4), then the rest of the core (the architecture, section Order of
       work).
     - The issue order, and signoff's routed check. Its uses row for each cell that the block
       does not use yet stays open in signoff/pending.
   * - R6. The warning relations fail at the lowest VDDL
     - From tt to ss, 1.20 V, −40 °C an inverter chain slows 9 times and the falling setup of a
       flop of the permitted devices 21 times. A delay sized at ss_100C_1v60 for a 10 ps lead
       leaves a lead of −1.23 ns there, and falling data corrupts Q with no warning. Relation 3
       also fails there at a 4 ns period.
     - critical
     - One VDDL floor of 1.20 V for every cell. t_buf and t_win are sized at ss, 1.20 V, −40 °C,
       and the period at that supply is 20 ns. A stretch row bounds the lead at 60 ps to reward a
       delay line that tracks the setup. ge_wwgen_1 sets its width with a long inverter
       (L = 0.5 µm), and the window bench on its extracted netlist gives t_win = 323.5 ps at
       tt_025C_1v80, 541.6 ps at ss_100C_1v60, and 1.72 ns and 7.45 ns at ss and 1.20 V at
       100 °C and −40 °C, which covers the two four-inverter chains of t_buf there.
     - Not built yet for the flip-flop. Rows sweep_*_low_vddl and discrete_*_11_low_vddl,
       judged at the slow corner at −40 °C and 100 °C and open in signoff/pending. The window
       widths come from ``signoff sim signoff/gewatch.toml window`` at those points.
   * - R7. A warning could be too short to set the always-on flag
     - At the limit of relation 3 WARN lasts about t_WD, 70 ps at tt. The flag register
       sky130_fd_sc_hd__dfrtp_1 needs a clock pulse of 154 ps at tt and 326 ps at ss_100C_1v60,
       and the shifter before it loses part of the pulse.
     - major
     - Relation 3 adds t_flag. The sweep counts a warning only when WARN lasts t_flag, and it
       judges the warning at the flag register behind ge_lsup_1 once that exists.
     - Not built yet. The sweep's warning criterion and the flag path of the routed block.
   * - R8. The shifter's worst temperature was not simulated
     - A plain cross-coupled shifter at ss flips down to 1.04 V at −40 °C and 0.94 V at 100 °C,
       with a falling delay at 1.20 V of 960 ps and 477 ps. Benches at the corner temperatures
       alone would report a margin of 0.26 V where the worst is 0.16 V.
     - major
     - The shifter rows are judged at −40 °C and 100 °C, and the datasheet gives the margin at
       the worse temperature.
     - Not built yet. Rows shifter_delay_* and shifter_static_*, open in signoff/pending, and
       the stretch rows shifter_lowest_*.
   * - R9. CI would take about 130 minutes on two cores
     - Loading the models takes 6 s per ngspice process, an arc point 0.75 s and a sweep step
       about 3 s. Tables of 7 × 7, 12-step constraints at every point and 200-step sweeps come to
       about 93 core-minutes of characterisation and 123 of sweeps, before signoff's own runs.
     - critical
     - One process serves all points of an arc. Tables are 5 × 5 on the kit's index values and
       constraints 3 × 3 with 10 bisection steps. The sweeps bisect their borders, the low-VDDL
       rows run at the slow corner only, and the budget is kept in processes and runs.
     - The CI stage times reported in each closing note, with the run held to two cores. With
       ge_isolo_1, ge_wwgen_1 and ge_wdet_1 characterised (34 ngspice processes for both
       corners, 20 of them for ge_wdet_1 with 1452 transients and 509 CPU seconds), the
       isolation and window benches and two faults, a clean clone's .ci/run held to two cores
       took 759 s, 388 s of it for the views and 306 s for the tests.
   * - R10. Area bounds did not match the gate pitch or the kit
     - With gates at the 0.46 µm site pitch the eight transistors of ge_isolo_1 need 2.80 µm
       against the kit's 2.76 µm and miss the 7.51 µm² bound. The plan also gave ge_lsup_2
       37.54 µm² against the kit's 35.03 µm², and ge_lsiso_1 40.04 µm² against 42.54 µm².
     - minor
     - Gates sit at the smallest contacted pitch of the rule table. licon.gate_spacing is
       0.05 µm for standard-cell gates in the Magic tech file, which with the 0.17 µm contact and
       0.15 µm poly gives 0.42 µm. The specification carries the corrected bounds.
     - tests/test_primitives.py for the pitch and tests/test_rules.py for the citation. The
       area bounds were first spec rows, rounded below the site counts and measured on the
       bounding box of every layer. They are now goals on the LEF outline at exactly the site
       counts, and signoff's goals check passes for ge_isolo_1 (6 sites) and ge_wwgen_1
       (10 sites). The goals of the cells not drawn yet are open in signoff/pending.

Cases from the second review
----------------------------

A second reading of the plan and the specification raised five further cases. All five concern
parts that are not built yet (the sweep benches, ge_wdff_1, ge_wdet_1 and the routed block), and no
simulation was run for them. Each entry gives the rule that the later part must follow and what will
cover it.

Arrivals after the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep counts every arrival after the window closes as unwarned corruption. At tt and a 4 ns
period the grid runs to T/4, 1000 ps after the edge. Data arriving 600 ps after the edge is rightly
not captured, so a correct cell would fail sweep_unwarned, whose bound is 0.

The sweep bench counts unwarned corruption only over arrivals up to and including the rising clock
edge, and it requires the last warning to lie at or after the edge. Later grid points feed
warn_regions and warn_end_ps only.

Covered by the rows sweep_unwarned, sweep_unwarned_low_vddl and discrete_unwarned_*, open in
signoff/pending, and by a test of the sweep's counting with an arrival after the edge, which is not
built yet.

Skew between CLK and WIN
~~~~~~~~~~~~~~~~~~~~~~~~

Nothing limits how late WIN opens after the flip-flop's own clock in a routed block. At ss, 1.20 V
and −40 °C one FO4 stage takes 734 ps, and a skew of 50 ps on WIN, far less than one stage, is
enough to lose the 10 ps lead.

The window generator and the flip-flop it serves take their clock from the same clock-tree leaf. A
permitted CLK-to-WIN skew is budgeted in relation 1 and applied in the sweep, and the Liberty of the
detector cells carries a limit on WIN rising after CLK rising.

doc/cells/ge_wdff_1.rst gives the permitted skew, 50 ps at the CLK pins, with WIN at the 3.0 fF
max_capacitance of ge_wwgen_1 (R22). signoff's rows skew_lead, skew_lead_mismatch and
skew_lead_low_vddl hold the lead there among kit drivers and loads. The sweep rows and the routed
block's timing, which will apply and report the skew, are not built yet.

Lead measured to gross failure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep judges a capture at the next falling clock edge, so its lead runs to gross capture
failure. The Liberty setup is the latest arrival at which Q still settles within 10 % of its nominal
delay, and that border comes before gross failure. The sweep's lead therefore includes a span that
static timing does not allow.

In both sweeps a capture counts as correct only if Q reaches its value and settles within 110 % of
its nominal clock-to-Q delay, the same criterion as the Liberty setup.

The Liberty setup of ge_wdff_1 and the study bench of its sizing (benches/wdff_border.sp) both
use this criterion. At tt the bench bisects the border of a rising D at 55.8 ps with 30 ps slews, and
the Liberty gives 61.4 ps at 53 ps slews. Covered by the sweep_lead rows, open in signoff/pending, and
by a test that compares the sweep's bisected capture border with the Liberty setup, which comes with
the sweep.

Minimum clock high time
~~~~~~~~~~~~~~~~~~~~~~~

Relation 3 sets the shortest CLK high time for which a warning still reaches the flag register,
with the pulse lost up to that register. No timing view carries it, so static timing would accept a
clock whose high phase drops the warning.

The Liberty of ge_wdff_1 and ge_wdet_1 characterises relation 3 as a minimum high pulse width on
CLK.

For ge_wdet_1 the pulse width is characterised with t_flag taken from the kit's
sky130_fd_sc_hd__dfrtp_1. Signoff's arcs check notes it as not simulated, because no input sequence
that it allows shows it. tests/test_characterise.py stands in: a scan of the DD edge with the window
generator shows that the characterised high phase keeps WARN high for t_flag and that a phase 30 %
shorter does not. OpenSTA 3.1 does not check the pulse width on the detector's CLK, so a probe with a
short high phase is a listed miss in tests/test_static_timing.py. The pulse lost in the shifter is
not in t_flag yet, since the shifter does not exist.

ge_wdff_1 carries the same high pulse, the larger of the warning's and the flop's, and the flop's
low pulse. Signoff's arcs check judges the high pulse on Q and finds the flop still working 30 %
short of it, so that item stands in signoff/pending as a 'tool:' row, and the same scan in
tests/test_characterise.py stands in for it.

Sweep and constraint run time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planned sweeps and constraint tables exceed the 60-minute CI limit. The two sweeps need about
1492 transients at 3 s each, or 37 minutes on two cores, and the constraint tables of ge_wdff_1
another 1080 transients.

Each CI stage is budgeted by its count of transients. Each transient starts from a settled state
just before the clock edge and stops once its outputs are judged. The time is proven on ge_wdff_1
before the other cells follow.

Covered by the CI stage times in each closing note. CI has no sweep yet. The characterisation of
every drawn cell at both corners takes 68 ngspice processes and 4277 transients, 2669 of them for
ge_wdff_1, and each deck moves its sources without reparsing the models. In a clean clone's run held
to two cores it took about 1060 s of a 1130 s views stage, over the 15 minutes that the budget gives
it, and the whole run took 1668 s.

Review of the revised plan
--------------------------

One fresh reviewer read the revised plan and found five faults, R16 to R20. Two concern ge_wdet_1
and one ge_wdff_1, and they enter here. The other two belong to the sweep and enter with it.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R16. Relation 1 left out the window's opening delay
     - WIN rises about 120 ps after CLK at tt. A t_buf sized as setup plus 10 ps would put the
       first warned arrival near −28 ps while capture fails from −120 ps, a lead of −92 ps.
     - critical
     - Relation 1 carries t_open and t_skew and relation 2 carries t_open. t_buf of ge_wdff_1 is
       sized on the extracted netlists at four points, and the first warned arrival and the setup
       border are bisected on flop, detector and generator together.
     - The relation table of doc/cells/ge_wdff_1.rst, from ``signoff sim signoff/study.toml
       wdff_border`` at tt, at ss 1.60 V 100 °C and at ss 1.20 V at 100 °C and −40 °C. The
       smallest lead is 197.4 ps, for falling D at tt. The sweep rows will judge it in CI once
       the sweep bench exists.
   * - R17. Static timing never checked the short-path hold
     - The CLK to WIN arc is a rising_edge arc, so OpenSTA carries no clock onto WIN, and a hold
       of D against WIN falling reports "No paths found".
     - major
     - doc/cells/ge_wdet_1.rst gives the generated-clock line for the generator's WIN pin
       (edges 1 1 3). The skew between CLK pins and the monitor block's report come with
       ge_wdff_1 and the block.
     - tests/test_static_timing.py. With the line, OpenSTA reports the hold of DD against WIN
       falling on a kit flop, ge_wwgen_1 and ge_wdet_1 with its path. Without it, the same probe
       finds no path.
   * - R19. The precharge key would have hidden the detector's constraints
     - signoff's precharge = "!CLK" lets inputs only rise while CLK is high, but WIN and a falling
       DD fall then, so the constraints against WIN falling would go unsimulated.
     - major
     - signoff/gewatch.toml gives ge_wdet_1 no precharge key and no vectors. WARN is a
       statetable with rising and falling DD entries. The keeper is judged by our detector
       bench.
     - signoff's logic, liberty and arcs checks of ge_wdet_1 at both corners, which simulate
       the setup and hold against WIN falling. The keeper by tests/test_detector.py.

Review of the change to t_buf
-----------------------------

The plan builds t_buf of ge_wdff_1 like the window generator's long-channel inverter. On the
extracted netlist a t_buf with a long PMOS stage took 274 to 293 ps at tt and broke relation 2 for a
falling D by 136 ps, because the schematic carries no junction capacitance and had shown 188 ps. We
therefore built t_buf as two short stages, with a stacked pull-down in the pre-driver on the rising
path (doc/cells/ge_wdff_1.rst, Circuit and Sizing). One fresh reviewer read the requirements, the
plan and that change and found six faults, R21 to R26.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R21. t_buf slows with D's slew
     - At tt a D ramp of 833 ps (500 ps slew) moves the last warned rising arrival to 27 ps
       before the edge, past the setup border of 138 ps, so arrivals between them corrupt Q with
       no warning. The sizing had used 50 ps edges only, and D's Liberty allowed 1.5 ns.
     - critical
     - D's max_transition is the kit's fourth slew point, 0.12 ns at tt and 0.22 ns at ss, and
       the D to WARN tables stop there. At those slews the last warned arrival keeps more than
       3σ of the window after the edge at tt and at ss 1.60 V.
     - ``signoff sim signoff/study.toml wdff_border`` with ``--at dedge=204p`` at tt and
       ``--at dedge=373p`` at ss_100C_1v60 (Permitted skew in the cell's note), and signoff's
       liberty check, which reads the max_transition.
   * - R22. The permitted skew left nothing for mismatch
     - At 194 ps of skew the lead at tt is 10.5 ps, while over 30 mismatch samples the lead
       spreads with σ of 10.3 ps.
     - major
     - The generator's CLK pin may trail the flop's by 50 ps, and WIN may carry 3.0 fF. Among kit
       drivers and loads the lead is then at least 38.1 ps at the specification's points, and at
       tt it keeps 10 ps and 3σ of its spread over mismatch.
     - signoff's rows skew_lead, skew_lead_mismatch and skew_lead_low_vddl, and ``signoff sim
       signoff/study.toml wdff_skew`` over tt, ss and ff at 1.20 to 1.80 V and −40 to 100 °C
       (Permitted skew and slew in the cell's note).
   * - R23. The stacked t_buf tracks the setup less closely than the plan says
     - From tt to ss 1.20 V −40 °C t_buf grows 5.4 times for rising D and 8.3 times for falling
       D, while the setup grows 13.9 and 34 times. The lead holds because tt has surplus, not
       by tracking.
     - major
     - The cell's note says so and no longer claims that the rising path grows with the setup.
       The plan's sentence on a long-channel t_buf stays as written, and this table records
       the departure.
     - The relation table at the four points. An intermediate point and the sweep's low-VDDL
       rows are not run yet.
   * - R24. The cold falling-D figures are search bounds
     - At ss 1.20 V −40 °C a falling D warns from the start of the bisection, half a period
       before the edge, so its first warned arrival, lead and t_tail are bounds.
     - major
     - The note marks them as bounds and names the detector's falling-DD pulse of 12.2 ns there
       as the cause, a known shortfall of ge_wdet_1.
     - The sweep's stretch lead row at low VDDL, not built yet.
   * - R25. The area goal fails
     - The cell is 35 sites against 32.
     - major
     - Open. The driver that DD's 15.1 fF needs and the break in t_buf's n-row take most of the
       excess.
     - signoff's goals check, open in signoff/pending with the site count.
   * - R26. Relation 2 as written does not match the bisection
     - At tt the formula leaves 22.7 ps, while the bisected last warned arrival lies 155 ps after
       the edge, since t_WD runs to WARN at 50 % and the node needs only the overlap.
     - minor
     - The note gives both. The last warned arrival over 30 mismatch samples at tt is at least
       113.4 ps after the edge.
     - ``signoff sim signoff/study.toml wdff_border`` at the four points and the mismatch run
       at tt.

Faults reported later
---------------------

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R27. The 160 ps permit ignored WIN's load
     - At tt, kit-driven clocks, 160 ps skew and 9.5 fF on WIN left arrivals 11.7 to 52.3 ps
       after the edge corrupting the capture unwarned.
     - critical
     - See R22.
     - Study row study_skew_lead_former_permit.
   * - R28. The warning models ignored the window's borders
     - At tt, 15 of 18 D and 5 of 14 DD arrivals warned otherwise than the transistors.
     - major
     - Borders characterised behind kit drivers, carried into the models by the Liberty.
     - tests/test_warning_models.py.

Keeping the rows
----------------

A finding whose test or check is not built yet stays open in signoff/pending with the row of the
part that will cover it. We drop or narrow a row only when that part and its test exist and pass,
and we add no row there unless its reason starts with 'tool:'.
