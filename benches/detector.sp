* ge_wdet_1 edge pulse, discharge, keeper and warning delay at one corner

* TIMING
* The first two runs use a 20 ns clock at every supply, so that CLK stays high for 10 ns. The
* control block then sets the run's own period.
.param clock=20n
.param edge=50p
.param start=1n
* DD edges, placed by the control block once the window is known
.param dd_rise=1 dd_fall=2 dd_late=3 dd_low=4

* SUPPLIES
vpwr vpwr 0 dc {vdd}

* STIMULI
vclk clk 0 pulse(0 {vdd} {start} {edge} {edge} {clock/2 - edge} {clock})
vdata dd 0 pwl(0 0 {dd_rise} 0 {dd_rise + edge} {vdd} {dd_fall} {vdd} {dd_fall + edge} 0
+ {dd_late} 0 {dd_late + edge} {vdd} {dd_low} {vdd} {dd_low + edge} 0)

* Gear integration: with the trapezoidal rule the cold, low-supply run stops on a data edge with
* "timestep too small", the detector's inputs ringing against their sources.
.options method=gear

* CELLS UNDER TEST
xwwgen clk 0 0 vpwr vpwr win ge_wwgen_1
xdet clk dd 0 0 vpwr vpwr warn win ge_wdet_1
cwarn warn 0 5f

.control
set num_threads=1

* A vector made with no run under way lands in the constant plot, which every later run sees.
* The schedule of each run is therefore made there, and values measured in one run are carried
* to the next as variables.
let rail = @vpwr[dc]
let half = rail / 2
let edge = @vclk[pulse][3]
let clock_at = @vclk[pulse][2] + edge / 2
let long = @vclk[pulse][6]
let period = 4n
if rail < 1.4
  let period = 20n
end

* QUIET DATA, 10 NS HIGH PHASE
* Three cycles with DD held low, in which the keeper alone holds the node against leakage
let stop = clock_at + 3 * long
tran 2p $&stop 0 5p
meas tran open_at when v(win)=$&half rise=1
meas tran shut_at when v(win)=$&half fall=1
meas tran quiet_warn max v(warn) from=$&clock_at to=$&stop
meas tran quiet_node min v(xdet.dynamic) from=$&clock_at to=$&stop
let open = open_at - clock_at
let shut = shut_at - clock_at
let mid = (open + shut) / 2
let open_ps = open * 1e12
let window_ps = (shut - open) * 1e12
let quiet_warn_pct = 100 * quiet_warn / rail
let quiet_node_pct = 100 * quiet_node / rail
echo "open_ps = $&open_ps"
echo "window_ps = $&window_ps"
echo "quiet_warn_pct = $&quiet_warn_pct"
echo "quiet_node_pct = $&quiet_node_pct"
set shut = $&shut
set mid = $&mid

* WARNING HELD FOR 10 NS
* DD rises in the middle of the second window. The keeper is then off, so the discharged node
* floats until CLK falls 10 ns later.
setplot const
let rise_at = clock_at + long + $mid - edge / 2
alterparam dd_rise = $&rise_at
reset
let stop = clock_at + 2 * long
tran 2p $&stop 0 5p

* A measure that finds nothing leaves the value set here, which fails every bound downstream
let held_from = -1
let held_warn = -1
let held_node = -1
let held_end = -1
let high_end = clock_at + long + long / 2
meas tran held_from when v(warn)=$&rail*0.9 rise=1
if held_from > 0
  meas tran held_warn min v(warn) from=$&held_from to=$&high_end
  let settled = held_from + 1n
  meas tran held_node max v(xdet.dynamic) from=$&settled to=$&high_end
  meas tran held_end find v(warn) at=$&high_end
end
let held_warn_pct = 100 * held_warn / rail
let held_end_pct = 100 * held_end / rail
let held_node_pct = 100 * held_node / rail
echo "held_warn_pct = $&held_warn_pct"
echo "held_end_pct = $&held_end_pct"
echo "held_node_pct = $&held_node_pct"

* EDGES AT THE RUN'S PERIOD
* Cycle 2 has a rising and cycle 3 a falling DD in the middle of the window. Cycle 4 has a
* rising DD after the window shuts while CLK is still high, and cycle 5 a falling DD while CLK
* is low. Neither may warn.
setplot const
let second = clock_at + period
let third = clock_at + 2 * period
let fourth = clock_at + 3 * period
let fifth = clock_at + 4 * period
let sixth = clock_at + 5 * period
let rise_at = second + $mid - edge / 2
let fall_at = third + $mid - edge / 2
let late_at = fourth + $shut + (period / 2 - $shut) / 2 - edge / 2
let low_at = fifth + 3 * period / 4 - edge / 2
let second_fall = second + period / 2
let third_fall = third + period / 2
alterparam clock = $&period
alterparam dd_rise = $&rise_at
alterparam dd_fall = $&fall_at
alterparam dd_late = $&late_at
alterparam dd_low = $&low_at
reset
tran 1p $&sixth 0 2p
let twd_rise = -1
let twd_fall = -1
let set_rise = -1
let set_fall = -1
let kept_rise = -1
let kept_fall = -1
let reset_rise = -1
let reset_fall = -1

* Warning delay and edge pulse width, both at 50 % of the rail
meas tran twd_rise trig v(dd) val=$&half rise=1 targ v(warn) val=$&half rise=1 td=$&rise_at
meas tran twd_fall trig v(dd) val=$&half fall=1 targ v(warn) val=$&half rise=1 td=$&fall_at
meas tran pulse_rise trig v(xdet.p) val=$&half rise=1 targ v(xdet.p) val=$&half fall=1
meas tran pulse_fall trig v(xdet.p) val=$&half rise=2 targ v(xdet.p) val=$&half fall=2

* Lowest node level before CLK falls
meas tran node_rise min v(xdet.dynamic) from=$&rise_at to=$&second_fall
meas tran node_fall min v(xdet.dynamic) from=$&fall_at to=$&third_fall

* WARN held to the falling CLK, and its reset
meas tran set_rise when v(warn)=$&rail*0.9 rise=1 from=$&rise_at to=$&second_fall
meas tran set_fall when v(warn)=$&rail*0.9 rise=1 from=$&fall_at to=$&third_fall
if set_rise > 0
  meas tran kept_rise min v(warn) from=$&set_rise to=$&second_fall
end
if set_fall > 0
  meas tran kept_fall min v(warn) from=$&set_fall to=$&third_fall
end
meas tran reset_rise trig v(clk) val=$&half fall=2 targ v(warn) val=$&half fall=1 td=$&second_fall
meas tran reset_fall trig v(clk) val=$&half fall=3 targ v(warn) val=$&half fall=1 td=$&third_fall

* Edges outside the window
meas tran outside_warn max v(warn) from=$&fourth to=$&sixth
meas tran outside_node min v(xdet.dynamic) from=$&fourth to=$&sixth

let period_ns = period * 1e9
let twd_rise_ps = twd_rise * 1e12
let twd_fall_ps = twd_fall * 1e12
let pulse_rise_ps = pulse_rise * 1e12
let pulse_fall_ps = pulse_fall * 1e12
let node_rise_pct = 100 * node_rise / rail
let node_fall_pct = 100 * node_fall / rail
let kept_rise_pct = 100 * kept_rise / rail
let kept_fall_pct = 100 * kept_fall / rail
let reset_rise_ps = reset_rise * 1e12
let reset_fall_ps = reset_fall * 1e12
let outside_warn_pct = 100 * outside_warn / rail
let outside_node_pct = 100 * outside_node / rail
echo "period_ns = $&period_ns"
echo "twd_rise_ps = $&twd_rise_ps"
echo "twd_fall_ps = $&twd_fall_ps"
echo "pulse_rise_ps = $&pulse_rise_ps"
echo "pulse_fall_ps = $&pulse_fall_ps"
echo "node_rise_pct = $&node_rise_pct"
echo "node_fall_pct = $&node_fall_pct"
echo "kept_rise_pct = $&kept_rise_pct"
echo "kept_fall_pct = $&kept_fall_pct"
echo "reset_rise_ps = $&reset_rise_ps"
echo "reset_fall_ps = $&reset_fall_ps"
echo "outside_warn_pct = $&outside_warn_pct"
echo "outside_node_pct = $&outside_node_pct"
.endc

.end
