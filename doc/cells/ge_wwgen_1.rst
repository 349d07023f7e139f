ge_wwgen_1
==========

ge_wwgen_1 opens a window on WIN at each rising CLK and closes it a fixed delay later. WIN is CLK
AND the clock delayed and inverted by three inverters, as in the window generator of the paper
"Frequency-Independent Warning Detection Sequential for Dynamic Voltage and Frequency Scaling in
ASICs" (Section III-B, Case II). The width is set by the chain and not by the clock period.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - Stage
     - Devices
     - Role
   * - CLK to C1
     - nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.55/0.15
     - first inversion
   * - C1 to C2
     - nfet_01v8 0.42/0.5, pfet_01v8_hvt 0.55/0.5
     - the delay, its slow pull-up sets the width
   * - C2 to C3
     - nfet_01v8 0.42/0.15, pfet_01v8_hvt 0.42/0.15
     - third inversion, sharpens the slow edge
   * - NAND of CLK and C3, then an inverter to WIN
     - nfet_01v8 0.42/0.15 in series, pfet_01v8_hvt 0.42/0.15 in parallel, output 0.65 and 1.0
     - the AND, with the drive of an inverter

The long inverter slows down with cold and low supply about as fast as the setup of a flip-flop
built from the permitted devices grows. From tt to ss at 1.20 V and −40 °C the window below widens
23 times, and the setup in the architecture's delay table 21.5 times.

Window width
------------

Widths are at 50 % of the supply, into 5 fF, from the window bench on the extracted netlist
(`signoff run` and `signoff sim signoff/gewatch.toml window`).

.. list-table::
   :header-rows: 1

   * - Point
     - Width at a 4 ns period
     - Width at a 40 ns period
   * - tt, 1.80 V, 25 °C
     - 323.5 ps
     - 323.5 ps
   * - ss, 1.60 V, 100 °C
     - 541.6 ps
     - 541.6 ps
   * - ss, 1.20 V, 100 °C
     - 1713 ps
     - 1722 ps
   * - ss, 1.20 V, −40 °C
     - cut by the clock's fall
     - 7447 ps

At 1.20 V the period is 20 ns, so the 4 ns figure there only shows the NAND closing the window
when CLK falls. The budget asks for t_win ≥ t_buf + t_WD at ss, 1.20 V and −40 °C, where t_buf is
about two four-inverter chains (2.5 ns), and the 7.4 ns window leaves 2.5 ns of the 10 ns clock high
time for the detector's response and the flag register.

Loads
-----

A window of a few hundred picoseconds no longer swings fully into large loads. The Liberty tables
stop at the fourth load of the kit's inverter tables (9.5 fF at tt, 14.3 fF at ss).

WIN drives the detector of one warning flip-flop, and its max_capacitance is 3.0 fF at both corners,
far inside the tables. Each femtofarad on WIN opens the window later and takes lead from the flop.
The cost is about 10 ps for each femtofarad at tt and about 160 ps at ss, 1.20 V and −40 °C, the
point that sets the limit. The flop's WIN pin takes 1.2 fF, which leaves 1.8 fF for the wire. The
ge_wdff_1 note (Permitted skew and slew) gives the runs.

Area
----

The cell is 10 sites, 4.60 × 2.72 µm or 12.512 µm², which meets its binding area of 10 sites in
signoff's goals check. The chain, the NAND and the output inverter need two diffusion breaks in the
n-row, and with the long gate they need 4.43 µm, more than nine sites.
