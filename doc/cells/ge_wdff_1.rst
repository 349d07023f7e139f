ge_wdff_1
=========

ge_wdff_1 is the library's warning flip-flop. Q takes D at each rising CLK, and WARN rises when D
changes so late before the edge that the capture is near its setup border, while Q is still
correct. It is the warning flip-flop of the paper "Frequency-Independent Warning Detection
Sequential for Dynamic Voltage and Frequency Scaling in ASICs" (Sections II and III): a main
flip-flop, a delay t_buf from D to the detector, and the detector of ge_wdet_1, which watches the
delayed data inside a window that a generator such as ge_wwgen_1 opens at the same rising edge.
The cell is 35 sites, 16.10 × 2.72 µm or 43.792 µm², 2.19 times the kit's sky130_fd_sc_hd__dfxtp_1
(20.0192 µm²) and three sites over its bound of 32.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - D
     - input
     - data
   * - CLK
     - input
     - clock, Q takes D at its rising edge, WARN is cleared while it is low
   * - WIN
     - input
     - warning window from a generator on the same clock leaf
   * - Q
     - output
     - registered data
   * - WARN
     - output
     - set by a D edge whose delayed copy falls inside the window, held until CLK falls
   * - VPWR, VGND, VPB, VNB
     - supply
     - the row's supply (VDDL), ground and wells

Circuit
-------

The main flip-flop is our own master-slave design in the topology of the kit's dfxtp_1. CLK is
buffered twice into CLK_N and CLK_P. D is inverted into D_N, which passes into the master through a
transmission gate while CLK is low. The master and the slave each hold their node with an inverter
and a clocked inverter, and Q is the slave's inverted node buffered once more. Every pass device
is nfet_01v8 at 0.42 µm, where the kit uses special_nfet_01v8 at 0.36 µm.

t_buf is two stages from D. The pre-driver's pull-down is a stack of two nfet_01v8 gated by D, and
its pull-up two 1 µm pfet_01v8_hvt fingers. The driver into DD has four 1 µm PMOS fingers and three
0.7 µm NMOS fingers, because DD carries the detector's 15.1 fF and a slow rising DD makes too short
an edge pulse on P at ss, 1.20 V and −40 °C. A falling D passes one PMOS and then the driver's
NMOS, the shortest path that the cell has, since the detector answers a falling DD slowly and
the window at tt leaves it little room. A rising D passes the stack, which slows the rising path
at low supply enough to keep the lead of a rising D at ss, 1.20 V and −40 °C.

A t_buf built like the window generator's long-channel inverter would grow with the flop's
setup. On the extracted netlist such a t_buf, with a long PMOS stage, took 274 to 293 ps at tt,
too long for relation 2 by 136 ps, so we took the two short stages instead. They do not track the
setup. From tt to ss, 1.20 V and −40 °C t_buf grows 5.4 times for a rising D and 8.3 times for a
falling D, while the setup grows 13.9 and 34 times, and the lead at the cold point rests on what
the stack and the detector's long falling-DD pulse give (design review R23).

The detector is the edge detector and warning node of ge_wdet_1, drawn by the same generator
function and described in that cell's note.

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices, W/L in µm
     - Role
   * - CLK to CLK_N to CLK_P
     - pfet_01v8_hvt 0.64/0.15, nfet_01v8 0.42/0.15, twice
     - local clocks
   * - D to D_N
     - pfet_01v8_hvt 0.84/0.15, nfet_01v8 0.64/0.15
     - input inverter
   * - D_N to MASTER
     - pfet_01v8_hvt 0.42/0.15 (gate CLK_P), nfet_01v8 0.42/0.15 (gate CLK_N)
     - master pass gate, open while CLK is low
   * - MASTER to MASTER_N
     - pfet_01v8_hvt 0.75/0.15, nfet_01v8 0.64/0.15
     - master inverter
   * - MASTER_N to MASTER
     - pfet_01v8_hvt and nfet_01v8 0.42/0.15, two in series each side
     - master keeper, clocked on while CLK is high
   * - MASTER_N to SLAVE
     - pfet_01v8_hvt 0.42/0.15 (gate CLK_N), nfet_01v8 0.42/0.15 (gate CLK_P)
     - slave pass gate, open while CLK is high
   * - SLAVE to SLAVE_N, SLAVE_N to Q
     - pfet_01v8_hvt 1.0/0.15, nfet_01v8 0.65/0.15, twice
     - slave inverter and output
   * - SLAVE_N to SLAVE
     - pfet_01v8_hvt and nfet_01v8 0.42/0.15, two in series each side
     - slave keeper, clocked on while CLK is low
   * - D to DD_N
     - pfet_01v8_hvt 2 × 1.0/0.15, nfet_01v8 0.42/0.15 twice in series
     - t_buf pre-driver
   * - DD_N to DD
     - pfet_01v8_hvt 4 × 1.0/0.15, nfet_01v8 3 × 0.7/0.15
     - t_buf driver
   * - DD to WARN
     - the fourteen devices of ge_wdet_1
     - edge detector and warning node

Every size was simulated at tt, at ss at 100 °C and at ss at −40 °C by tests/test_devices.py,
and none is refused by the models. D drives the input inverter and the pre-driver, so its input
capacitance is several times that of dfxtp_1 (Timing views).

Sizing
------

t_buf is sized against the four relations of the warning flip-flop, with times from the rising
CLK at the flop and WIN rising t_open after the generator's CLK.

1. t_buf + t_tail ≥ t_setup + 10 ps + t_open + t_skew, so that data that misses setup reaches the
   open window with a lead of at least 10 ps.
2. t_buf + t_WD ≤ t_open + t_win − 3σ, so that data at the clock edge still warns before the
   window closes.
3. t_buf + t_WD + t_flag ≤ t_CLKhigh, so that such a warning lasts t_flag before CLK falls.
4. The short-path hold t_open + t_win − t_buf, as small as the others allow.

Each figure below comes from signoff's simulator on the extracted netlists of ge_wdff_1 and
ge_wwgen_1 with signoff/study.toml, which includes the locked specification and adds the study's
benches, so that ``signoff run signoff/gewatch.toml`` does not pay for them. The four points are
these options.

.. list-table::
   :header-rows: 1

   * - Point
     - Options
   * - tt, 1.80 V, 25 °C
     - ``--corner tt_025C_1v80``
   * - ss, 1.60 V, 100 °C
     - ``--corner ss_100C_1v60``
   * - ss, 1.20 V, 100 °C
     - ``--corner ss_100C_1v60 --at vdd=1.2 --at temp=100``
   * - ss, 1.20 V, −40 °C
     - ``--corner ss_100C_1v60 --at vdd=1.2 --at temp=-40``

- The flop's setup and clock-to-Q come from ``signoff sim signoff/study.toml wdff_setup`` with
  each point's options (benches/wdff_setup.sp, the flop alone with WIN low). CLK and D are 50 ps
  ramps and Q drives 5 fF. Each edge is bisected in 14 steps. A capture is correct when Q crosses
  50 % within 110 % of its clock-to-Q for D settled a quarter period early.
- t_open, t_buf (D to DD at 50 %), t_WD (DD to WARN at 50 %) and the bisected borders come from
  ``signoff sim signoff/study.toml wdff_border`` with each point's options (benches/wdff_border.sp),
  flop and generator together with the generator's CLK on the flop's. The clock is 4 ns, and 20 ns
  at 1.20 V. A warning is WARN above 90 % of the rail from at least t_flag before CLK falls.
  t_tail is what the first warned arrival implies, t_open + t_skew − (first warned arrival + t_buf),
  so relation 1 follows from the bisection and the lead is its check.
- t_win is ge_wwgen_1's window into 5 fF from the window bench. σ is its spread over 30 mismatch
  samples from ``signoff sim signoff/study.toml window --samples 30`` with each point's options.
  The spread grows faster than the window, from 4.3 % of it at tt to 12.7 % at ss, 1.20 V and
  −40 °C, so each point takes its own σ.
- t_flag is the minimum CLK pulse of sky130_fd_sc_hd__dfrtp_1 in the kit's Liberty, 154 ps at tt
  and 326 ps at ss_100C_1v60. The kit has no 1.20 V table, so at 1.20 V we scale 326 ps by the
  architecture's FO4 stage delays (274/122 and 734/122 ps), which gives 733 and 1961 ps. It is not
  simulated, and it is longer than the kit's nearest tables (484 ps at ss, 1.40 V, 100 °C and
  1158 ps at ss, 1.28 V, −40 °C).

Terms of the relations, in ps, for rising and falling D:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 °C
     - ss, 1.60 V, 100 °C
     - ss, 1.20 V, 100 °C
     - ss, 1.20 V, −40 °C
   * - t_setup, rising / falling D
     - 55.8 / 31.3
     - 95.9 / 44.6
     - 251.2 / 172.9
     - 773.5 / 1074.2
   * - clock-to-Q, rising / falling D
     - 337.3 / 340.5
     - 555.3 / 550.5
     - 1368 / 1279
     - 3348 / 3184
   * - t_open
     - 88.2
     - 146.0
     - 319.8
     - 532.0
   * - t_win, σ, 3σ
     - 323.5, 13.9, 41.8
     - 541.6, 28.5, 85.5
     - 1713, 112.8, 338.4
     - 7447, 943.9, 2832
   * - t_buf, rising / falling D
     - 186.1 / 89.5
     - 318.8 / 126.2
     - 699.5 / 272.9
     - 1002 / 746.6
   * - t_WD, rising / falling D
     - 161.1 / 229.5
     - 259.1 / 331.0
     - 630.5 / 741.4
     - 1917 / 1988
   * - t_tail, rising / falling D
     - 270.2 / 227.3
     - 462.2 / 362.3
     - 800.2 / 1388
     - 625.6 / 9786
   * - t_flag
     - 154
     - 326
     - 733
     - 1961

The relations, left side against right side, in ps:

.. list-table::
   :header-rows: 1

   * - Relation
     - tt, 1.80 V, 25 °C
     - ss, 1.60 V, 100 °C
     - ss, 1.20 V, 100 °C
     - ss, 1.20 V, −40 °C
   * - 1, rising D
     - 456.2 ≥ 154.0
     - 780.9 ≥ 251.9
     - 1500 ≥ 580.9
     - 1628 ≥ 1316
   * - 1, falling D
     - 316.8 ≥ 129.5
     - 488.5 ≥ 200.6
     - 1661 ≥ 502.6
     - 10532 ≥ 1616
   * - 2, rising D
     - 347.2 ≤ 369.9
     - 577.9 ≤ 602.1
     - 1330 ≤ 1694
     - 2919 ≤ 5147
   * - 2, falling D
     - 319.0 ≤ 369.9
     - 457.2 ≤ 602.1
     - 1014 ≤ 1694
     - 2734 ≤ 5147
   * - 3, rising D
     - 501.2 ≤ 2000
     - 903.9 ≤ 2000
     - 2063 ≤ 10000
     - 4880 ≤ 10000
   * - 3, falling D
     - 473.0 ≤ 2000
     - 783.2 ≤ 2000
     - 1747 ≤ 10000
     - 4695 ≤ 10000
   * - 4, rising / falling D
     - 225.6 / 322.2
     - 368.8 / 561.4
     - 1333 / 1760
     - 6977 / 7232

Every relation holds at every point. The tightest is relation 2 for rising D, with 22.7 ps to spare
at tt and 24.1 ps at ss, 1.60 V, 100 °C.

The bisections on flop, t_buf, detector and generator together give these arrivals of D, in ps
from the flop's rising CLK. The lead is the span from the first warned arrival to the setup border.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.80 V, 25 °C
     - ss, 1.60 V, 100 °C
     - ss, 1.20 V, 100 °C
     - ss, 1.20 V, −40 °C
   * - Setup border, rising / falling D
     - −55.5 / −31.3
     - −95.8 / −44.6
     - −251.2 / −173.3
     - −773.9 / −1074
   * - First warned arrival, rising / falling D
     - −368.0 / −228.6
     - −634.8 / −342.5
     - −1180 / −1341
     - −1096 / −10000
   * - Lead, rising / falling D
     - 312.5 / 197.4
     - 538.9 / 298.0
     - 928.7 / 1168
     - 321.7 / 8926
   * - Last warned arrival after the edge, rising / falling D
     - 155.0 / 192.0
     - 234.7 / 358.2
     - 1016 / 1329
     - 3898 / 4554

The setup borders of the combined runs agree with the flop alone within 0.5 ps. The smallest lead
is 197.4 ps, for falling D at tt, so no arrival up to the setup border goes unwarned at any point
in a nominal cell. At ss, 1.20 V and −40 °C a falling D warns from the start of the bisection, half
a period before the edge, because the detector's falling-DD pulse there lasts 12 ns.

Our flop needs 31 to 56 ps of setup at tt and 773 to 1074 ps at ss, 1.20 V, −40 °C. The stand-in flop
of the architecture, the kit's dfxtp_1 with 0.42 µm pass gates, needed 120 and 2584 ps for falling D.

Permitted skew and slew
~~~~~~~~~~~~~~~~~~~~~~~

The generator's CLK pin may arrive up to 50 ps after the flop's CLK pin, and WIN may carry 3.0 fF
in all, the max_capacitance of ge_wwgen_1. The flop's WIN pin takes 1.2 fF of that, which leaves
1.8 fF for the wire. Both a later CLK at the generator and a heavier WIN open the window later and
move the first warned arrival with it, while the setup border stays. A femtofarad on WIN costs about
10 ps of lead at tt and about 160 ps at ss, 1.20 V and −40 °C, where the detector's rising-DD
discharge only just wins against its keeper. That point sets the load, and tt with mismatch sets the
skew.

These figures come from ``signoff sim signoff/study.toml wdff_skew`` (benches/wdff_skew.sp) on the
extracted cells among kit cells. Each CLK comes from a sky130_fd_sc_hd__clkbuf_1 with 10 fF of wire
beside its pin, the generator's source 50 ps after the flop's. D comes from a buf_1, Q drives an
inv_1, WARN drives an or2_1, and WIN carries 1.83 fF beside the flop's pin (``--at skew=50p --at
cwin=1.83f``), the larger of what 3.0 fF leaves at tt and at ss. An arrival is D's pin at 50 %
against the flop's CLK pin at 50 %. A capture is correct when Q crosses 50 % within 110 % of its
nominal clock-to-Q and is still on the new side when CLK falls, and a warning is judged as in the
border bench. The skew between the two pins comes out at 51.8 ps at tt and up to 72.7 ps at ss,
1.20 V and −40 °C.

The cost of the load comes from the same bench. At tt with no skew, ``--at cwin=1a,4.6f`` gives a
falling D's lead of 200.0 and 151.5 ps. At ss, 1.20 V and −40 °C with a 40 ns clock and 50 ps of
skew, ``--at cwin=1.3f,1.8f,2.1f`` gives a rising D's lead of 139.8, 58.7 and 9.8 ps.

.. list-table::
   :header-rows: 1

   * - Point
     - Options besides skew and load
     - Lead, rising / falling D
   * - tt, 1.80 V, 25 °C
     - ``--corner tt_025C_1v80``
     - 249.0 / 130.8 ps
   * - tt, 30 mismatch samples
     - ``--corner tt_025C_1v80 --samples 30``
     - mean 248.2 / 128.1 ps, σ 25.3 / 19.1 ps, smallest 202.6 / 86.4 ps
   * - ss, 1.60 V, 100 °C
     - ``--corner ss_100C_1v60``
     - 464.2 / 219.4 ps
   * - ss, 1.20 V, 100 °C
     - ``--corner ss_100C_1v60 --at vdd=1.2 --at temp=100 --at period=24n``
     - 793.3 / 1026 ps
   * - ss, 1.20 V, −40 °C
     - ``--corner ss_100C_1v60 --at vdd=1.2 --at temp=-40 --at period=24n``
     - 38.1 / 9924 ps

The lead keeps 10 ps at every point of the specification, and at tt it keeps 10 ps and 3σ of its
mismatch spread, since the mean less 3σ is 70.6 ps for a falling D. At ss, 1.20 V and −40 °C
a falling D warns from the start of the search, so its lead there is a bound. At 1.20 V the clock
period is 24 ns, because at −40 °C the window outlasts the high phase of a 20 ns clock at the
flop's pin once CLK comes through a kit buffer.

The same bench ran over tt, ss and the study's own fast corner (``--corner ff_025C_1v80``), at VDDL
of 1.20, 1.50 and 1.80 V and at −40, 25 and 100 °C, 27 points with the skew and load above and a
period of 24 ns at 1.20 V and 8 ns at 1.50 V. No arrival corrupts the capture unwarned at any of
them. The smallest lead is the rising D's 38.1 ps at ss, 1.20 V and −40 °C, and the next smallest
the falling D's 89.7 ps at ff, 1.80 V and 100 °C.

t_buf slows with D's slew, so D's max_transition is the fourth slew point of the kit's index, 0.12 ns
at tt and 0.22 ns at ss. With D ramps of 204 ps at tt and 373 ps at ss 1.60 V 100 °C, which give those
slews (``signoff sim signoff/study.toml wdff_border`` with ``--at dedge=204p`` and
``--at dedge=373p``), the figures are these. The border bench drives CLK and D by ideal ramps and
leaves WIN at the flop's pin. The last warned arrival stays beyond 3σ of the window (41.8 and
85.5 ps) after the edge.

.. list-table::
   :header-rows: 1

   * - Run
     - Lead, rising / falling D
     - Last warned arrival, rising / falling D
   * - tt, largest slew
     - 322.0 / 198.1 ps
     - 118.9 / 149.5 ps
   * - ss, 1.60 V, 100 °C, largest slew
     - 558.0 / 300.7 ps
     - 150.5 / 262.5 ps
   * - tt, largest slew, 50 ps skew
     - 273.4 / 148.4 ps
     - 169.2 / 199.5 ps
   * - ss, 1.60 V, 100 °C, largest slew, 50 ps skew
     - 510.6 / 250.9 ps
     - 199.8 / 312.1 ps

A generator whose CLK arrives early eats the margin of relation 2 instead, so the monitor block
keeps generator and flop on one clock leaf.

Layout
------

The cell holds four groups of diffusion, left to right. The detector is the one that ge_wdet_1
draws, placed by the same function 0.115 µm in from the left side as in ge_wdet_1.

.. list-table::
   :header-rows: 1

   * - Group
     - Diffusion from and to, µm
     - Devices
   * - detector
     - 0.25 to 5.27
     - the fourteen of ge_wdet_1
   * - clock strip
     - 5.555 to 6.645
     - the two clock inverters
   * - main strip
     - 6.915 to 14.33
     - t_buf, the input inverter, both latches and the master inverter
   * - output strip
     - 14.63 to 15.72
     - the slave inverter and the output inverter

Each row of a strip follows one Euler path, written here left to right with gate nets in
brackets.

- Clock strip, both rows: CLK_N [CLK] supply [CLK_N] CLK_P.
- Main strip, p-row: VPWR [DD_N] DD [DD_N] VPWR [DD_N] DD [DD_N] VPWR [D] DD_N [D] VPWR [D] D_N
  [CLK_P] MASTER [CLK_N] KEEP_MP [MASTER_N] VPWR [MASTER] MASTER_N [CLK_N] SLAVE [CLK_P] KEEP_SP
  [SLAVE_N] VPWR.
- Main strip, n-row: DD [DD_N] VGND [DD_N] DD [DD_N] VGND, a break, then DD_N [D] BUFFER_STACK
  [D] VGND [D] D_N [CLK_N] MASTER [CLK_P] KEEP_MN [MASTER_N] VGND [MASTER] MASTER_N [CLK_P] SLAVE
  [CLK_N] KEEP_SN [SLAVE_N] VGND.
- Output strip, both rows: SLAVE_N [SLAVE] supply [SLAVE_N] Q.

The driver's rows leave too little height between them for a poly contact, so DD_N's pad stands in
the break of the n-row, under the driver's fourth p-finger. The three gate columns on D join on one
poly bar between the rows, and D's pad and pin stand on it. In both latches the pass gate and the
clocked keeper take opposite clocks in the two rows, so CLK_P crosses between the rows on poly.

CLK_N and CLK_P run on metal 1 from the clock strip over t_buf into both latches, and DD runs on
metal 1 along the n-row's landing row from the driver to the detector's own DD run. CLK cannot
cross the edge detector on metal 1, so it runs on metal 2 for 3.81 µm at y = 1.745 µm from a via
beside the detector's precharge pad to a via on the clock strip's CLK pin. The LEF carries that bar
as a metal 2 obstruction.

The detector takes 5.405 µm and the flop with t_buf 10.695 µm, 23.25 sites against the 20 that the
bound leaves. The break in t_buf's n-row costs 0.19 µm over the contacted pitch and the input
inverter 0.055 µm, and most of the rest lies in the latches, whose clock pads stand 0.615 µm apart
so that the poly between them can step.

Operation
---------

While CLK is low the master follows D and the warning node is precharged, so WARN is low. At the
rising edge the master closes, the slave opens and Q takes the stored value. WIN opens t_open after
the generator's CLK and closes t_win later. A D edge that arrives early enough reaches DD before the
window opens, its edge pulse has ended when WIN rises, and WARN stays low. A D edge later than the
first warned arrival reaches DD while the edge pulse still overlaps the window and sets WARN, which
then stays high until CLK falls. Such a late D is still captured correctly as long as it comes before
the setup border, which is the lead. A D edge after the last warned arrival, launched by the same
clock edge along a short path, reaches DD after the window has closed and sets nothing. This is the
short-path hold of D against WIN falling in the Liberty.

Timing views
------------

Q is a plain register (an ff group clocked on CLK with next state D) and WARN a statetable on CLK,
WIN and D with rising and falling D entries, as in ge_wdet_1. The Verilog model holds both, with
delays and timing checks from the typical Liberty. The tables come from our characteriser on the
extracted netlist (``make lib``).

.. list-table::
   :header-rows: 1

   * - Arc or constraint
     - Liberty form
     - tt_025C_1v80
     - ss_100C_1v60
   * - CLK rising to Q rising
     - rising_edge, cell_rise
     - 400.5 ps
     - 721.0 ps
   * - CLK rising to Q falling
     - rising_edge, cell_fall
     - 389.5 ps
     - 677.2 ps
   * - Setup of D rising against CLK rising
     - setup_rising, rise_constraint
     - 61.4 ps
     - 100.0 ps
   * - Setup of D falling against CLK rising
     - setup_rising, fall_constraint
     - 39.6 ps
     - 55.1 ps
   * - Hold of D rising against CLK rising
     - hold_rising, rise_constraint
     - −25.9 ps
     - −44.9 ps
   * - Hold of D falling against CLK rising
     - hold_rising, fall_constraint
     - 10.9 ps
     - 27.5 ps
   * - D rising to WARN rising
     - rising_edge, cell_rise
     - 343.0 ps
     - 592.2 ps
   * - D falling to WARN rising
     - falling_edge, cell_rise
     - 308.7 ps
     - 475.0 ps
   * - CLK falling to WARN falling
     - clear, positive_unate, cell_fall
     - 282.7 ps
     - 589.4 ps
   * - Setup of D rising against WIN falling
     - setup_falling, rise_constraint
     - 295.7 ps
     - 514.3 ps
   * - Setup of D falling against WIN falling
     - setup_falling, fall_constraint
     - 263.2 ps
     - 402.6 ps
   * - Hold of D rising against WIN falling
     - hold_falling, rise_constraint
     - −273.1 ps
     - −481.2 ps
   * - Hold of D falling against WIN falling
     - hold_falling, fall_constraint
     - −240.7 ps
     - −367.1 ps
   * - Minimum CLK high pulse (the warning's)
     - min_pulse_width, rise_constraint
     - 676.3 ps
     - 1196 ps
   * - Minimum CLK low pulse (the flop's)
     - min_pulse_width, fall_constraint
     - 226.8 ps
     - 363.5 ps

Each figure is the middle point of its table. The clock arcs are at a CLK slew of 122 ps at tt and
224 ps at ss into 9.0 fF and 13.2 fF, the D arcs at a D slew of 53 ps and 79 ps into 3.4 fF and
4.4 fF, the clear at a CLK slew of 282 ps and 630 ps. The constraints and pulse widths are at the
middle of their 3 × 3 grids, 53 ps at tt and 79 ps at ss.

- The setup and hold against CLK are judged on Q, which must reach its value within 110 % of its
  nominal delay. The hold of D against WIN falling is the earliest D edge after WIN falls that sets
  no warning, the short-path rule of the warning (relation 4).
- The CLK high pulse is the larger of the flop's and the warning's, and the warning's always wins:
  the shortest high phase for which a warning raised at the setup border of the window still lasts
  t_flag before CLK falls. The low pulse is the flop's.
- The setup of D against WIN falling is the latest D edge that still gives a full warning within
  110 % of its nominal delay, as in ge_wdet_1. It lies after the clock edge, so static timing
  meets it wherever it meets the flop's own setup.

D's input capacitance is 6.1 fF at tt, about three times the kit's dfxtp_1, because D drives t_buf's
pre-driver beside the input inverter. CLK's is 3.6 fF and WIN's 1.2 fF. Leakage is 29 to 34 pW at tt
and 60 to 73 pW at ss over the eight input states, with Q at the value the state keeps.

The Liberty's hold of D against WIN falling agrees with the study's bisection. At tt WIN falls
t_open + t_win = 88.2 + 336.9 = 425.1 ps after CLK in the combined bench, so a hold of −273.1 ps
puts the last warned rising arrival 152.0 ps after the edge, where the bench bisects 155.0 ps; for
falling D the figures are 184.4 and 192.0 ps. The Liberty setup of a rising D, 61.4 ps at a 53 ps
slew, lies beside the bench's border of 55.8 ps at a 30 ps slew.

Window borders
~~~~~~~~~~~~~~

A D edge reaches the detector t_buf later and then through the edge pulse, so an edge well before
WIN rises still warns, and one too near WIN's fall does not. The characteriser finds both borders as
for ge_wdet_1, with D driven by the kit's sky130_fd_sc_hd__buf_1, since t_buf slows with D's slew.
The Liberty carries them on D in the same four attributes, and the Verilog model uses them as the
detector's does.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Meaning
     - tt_025C_1v80
     - ss_100C_1v60
   * - warns_before_window_opens_rise
     - earliest rising D that warns, before WIN rises
     - 496.1 ps
     - 847.7 ps
   * - warns_before_window_opens_fall
     - earliest falling D that warns, before WIN rises
     - 328.1 ps
     - 515.6 ps
   * - warns_before_window_shuts_rise
     - latest rising D that warns, before WIN falls
     - 301.9 ps
     - 521.3 ps
   * - warns_before_window_shuts_fall
     - latest falling D that warns, before WIN falls
     - 238.3 ps
     - 362.6 ps

Static timing
~~~~~~~~~~~~~

Q is a plain register in Liberty, so static timing checks D against CLK like any flop. WIN is a
clock only where the SDC defines one, since the generator's CLK to WIN arc is a rising_edge arc.
Every design that uses ge_wdff_1 needs one line for each generator, here an instance named
``generator``::

   create_generated_clock -name win -source [get_pins generator/CLK] -edges {1 1 3} [get_pins generator/WIN]

With it, static timing reports the short-path hold of D against WIN falling. The generator's CLK pin
may arrive at most 50 ps after the flop's CLK pin, which a clock report of the two pins shows, and
WIN may carry at most 3.0 fF, the max_capacitance of ge_wwgen_1 that static timing checks (Permitted
skew and slew). A buffer on WIN delays the window as skew does, so WIN is left unbuffered.

Verification
------------

- signoff's drc, abutment, lvs, pex, lef and original checks pass. Its goals check fails on the
  area, 35 sites against 32, which stays open in signoff/pending.
- Our implant check, ``make implants``, finds nsdm and psdm wide enough (nsd.5a, psd.5a) in the
  cell alone and abutted, which signoff's drc does not check.
- signoff's logic, liberty and arcs checks pass at tt_025C_1v80 and ss_100C_1v60, with the inputs
  limited to ``CLK | !WIN`` (signoff/gewatch.toml): WIN comes from a generator on the same clock
  and is high only while CLK is high. Held high through a rising CLK instead, it lets D's delayed
  copy set WARN after the edge, which the statetable does not describe. The arcs check simulates
  the delays, slews, capacitances, leakage, the setup and hold of D against CLK and against WIN
  falling, each at its value and 30 % inside it.
- The arcs check judges the CLK high pulse on Q and finds the flop still working 30 % short of it,
  since its input sequences never make a window. That item stands in signoff/pending as a 'tool:'
  row, and tests/test_characterise.py stands in: a scan of the D edge behind ge_wwgen_1 at tt finds
  the latest warning at 90 % 498 ps after CLK, which the high pulse characterised at a 10 ps clock slew, 663.3 ps, covers with t_flag,
  and a high phase 30 % shorter loses the warning.
- tests/test_characterise.py puts D at the Liberty setup against CLK and 30 % inside it at the middle
  grid point at each corner, in a deck of its own, and finds Q on time and Q late or wrong. The
  Liberty table and the deck's own bisection agree within one bisection step.
- signoff's rows skew_lead (tt and ss, 1.60 V, 100 °C), skew_lead_mismatch (tt, 30 samples) and
  skew_lead_low_vddl (ss, 1.20 V, −40 °C) run benches/wdff_skew.sp at the permitted skew and WIN
  load and hold the lead to 10 ps, at tt less 3σ of its mismatch spread.
- tests/test_study_benches.py runs the three study benches with stand-in cells whose borders are
  known, just inside and past each limit, with either edge the worse, and with a broken input.
- tests/test_access.py finds room for a router's via on D, CLK, WIN, Q and WARN.
- tests/test_warning_models.py runs the extracted ge_wwgen_1 and ge_wdff_1 at tt with CLK from a
  kit clkbuf_1 and D from a buf_1, walks D's arrival across the warned span and 150 ps beyond it on a
  50 ps grid, and bisects each border. The Verilog models of both cells give the same verdict at
  every arrival more than 20 ps from a border.

Known shortfalls
----------------

- The cell is 35 sites, three over its bound of 32. The driver that DD's 15.1 fF needs, the
  pre-driver and the break in t_buf's n-row take most of the excess.
- t_buf does not track the flop's setup (design review R23). With the generator's CLK on the
  flop's and WIN at the flop's pin the lead is at least 197 ps at every point of the sizing study,
  far over the stretch target of 60 ps, and the short-path hold is 155 to 192 ps at tt, over the
  stretch target of 100 ps.
- At ss, 1.20 V and −40 °C a falling D warns from half a period before the edge, because the
  detector's falling-DD pulse lasts 12.2 ns there. The lead, first warned arrival and t_tail of a
  falling D at that point are bounds of the search.
- t_flag at 1.20 V is scaled from the kit's 1.60 V figure, not simulated, and it lacks the pulse
  lost in a level shifter.
- At ss, 1.20 V and −40 °C a rising D that misses setup corrupts the capture with no warning in some
  mismatch samples, because the detector's rising-DD discharge fails there. The mismatch spread of
  the lead was run at tt only. The sizing at 1.20 V rests on the window's spread and on
  nominal t_buf and setup.
- With CLK through a kit clkbuf_1 at ss, 1.20 V and −40 °C, WIN is still high when the flop's CLK
  falls at a 20 ns period, the period of the specification's low-VDDL sweep rows.
- The Verilog model's window borders hold for D driven by a kit buf_1. Both borders move with D's
  slew, so a weaker or stronger driver moves the transistors' borders away from the model's.
- WARN and Q have no internal_power group, so power analysis sees the cell's leakage only.
- The characterisation of both corners exceeds its CI budget of 15 minutes on two cores. In a
  clean clone's ``.ci/run`` held to two cores (``taskset -c 0,1``) the views stage took 1130 s, of
  which about 1060 s were the 68 ngspice processes, 4277 transients and 2174 CPU s of
  characterisation. ge_wdff_1 alone takes 34 processes, 2669 transients and 1580 CPU s.
