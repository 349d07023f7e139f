* ge_wdff_1 driven by ge_wwgen_1, setup border and warned arrivals for rising and falling D

* TIMING
* Each transient has one rising CLK and, a high phase later, one falling CLK. The control
* block places it so that it starts settled just before the earlier of the CLK and D edges.
.param edge=50p
.param clock_at=1n data_at=1n high=2n
.param d_from=0 d_to=1 old=0
* D's own ramp, centred where the 50 ps ramp is, set with --at dedge=...
.param dedge=50p
* Delay of the generator's CLK behind the flop's, set with --at skew=...
.param skew=0

* SUPPLIES
vpwr vpwr 0 dc {vdd}

* STIMULI
vclk clk 0 pwl(0 0 {clock_at} 0 {clock_at + edge} {vdd}
+ {clock_at + high} {vdd} {clock_at + high + edge} 0)
vclkgen clkgen 0 pwl(0 0 {clock_at + skew} 0 {clock_at + skew + edge} {vdd}
+ {clock_at + skew + high} {vdd} {clock_at + skew + high + edge} 0)
vdata d 0 pwl(0 {d_from} {data_at + edge/2 - dedge/2} {d_from} {data_at + edge/2 + dedge/2} {d_to})
bcelsius celsius 0 v=temper

* The slave holds the old Q while CLK is low, so the operating point is bistable. It is
* pinned here and released when the transient starts.
.ic v(xdut.slave)={old}

* Gear integration, as in the detector bench, for the cold low-supply runs
.options method=gear

* CELLS UNDER TEST
xgen clkgen 0 0 vpwr vpwr win ge_wwgen_1
xdut clk d q 0 0 vpwr vpwr warn win ge_wdff_1
cq q 0 5f
cwarn warn 0 5f

.control
set num_threads=1

* The schedule lives in the constant plot, which every run sees. Values measured in a run
* are carried back to it as variables.
let rail = @vpwr[dc]
let half = rail / 2
let set_level = 0.9 * rail
let edge = 50p
* Room before the data edge for a D ramp of up to 0.8 ns
let settle = 400p
let period = 4n
if rail < 1.4
  let period = 20n
end
let high = period / 2
let early = period / 4
let late = period / 8
let steps = 14
let transients = 0
alterparam high = $&high

foreach rising 1 0

  * D EDGE
  setplot const
  if $rising = 1
    let from = 0
    let to = rail
    set name = rise
  else
    let from = rail
    let to = 0
    set name = fall
  end
  alterparam d_from = $&from
  alterparam d_to = $&to
  alterparam old = $&from

  * REFERENCE RUN
  * D settles a quarter period before the edge. The run gives the nominal clock to Q, the
  * window, t_buf and the temperature.
  let arrival = -early
  let clock_at = settle - arrival
  let data_at = settle
  let clock_mid = clock_at + edge / 2
  let stop = clock_mid + high
  alterparam clock_at = $&clock_at
  alterparam data_at = $&data_at
  reset
  tran 1p $&stop 0 5p
  let transients = transients + 1
  let q_mid = -1
  let gen_mid = -1
  let open_at = -1
  let shut_at = -1
  let dd_mid = -1
  meas tran q_mid when v(q)=$&half cross=1
  meas tran gen_mid when v(clkgen)=$&half rise=1
  meas tran open_at when v(win)=$&half rise=1
  meas tran shut_at when v(win)=$&half fall=1
  meas tran dd_mid when v(xdut.dd)=$&half cross=1
  let q_end = v(q)[length(v(q)) - 1]
  if q_mid < 0
    echo "error: Q does not follow D settled a quarter period early"
    quit 1
  end
  if abs(q_end - to) > 0.1 * rail
    echo "error: Q does not reach the new rail for D settled a quarter period early"
    quit 1
  end
  if shut_at < 0
    echo "error: the window does not close before CLK falls"
    quit 1
  end
  let nominal = q_mid - clock_mid
  if nominal <= 0
    echo "error: Q changes before CLK rises"
    quit 1
  end
  let skew = gen_mid - clock_mid
  let open = open_at - gen_mid
  let window = shut_at - open_at
  let buffer = dd_mid - (data_at + edge / 2)
  let celsius = v(celsius)[0]
  set nominal = $&nominal
  set skew = $&skew
  set open = $&open
  set window = $&window
  set buffer = $&buffer
  set celsius = $&celsius
  setplot const
  let nominal = $nominal
  let limit = 1.1 * nominal
  let skew = $skew
  let open = $open
  let window = $window
  let buffer = $buffer
  let celsius = $celsius

  * t_flag is the minimum CLK pulse of sky130_fd_sc_hd__dfrtp_1 in the kit's Liberty, 154 ps
  * at tt and 326 ps at ss 1.60 V 100 C. The kit has no 1.20 V table, so the ss 1.60 V value
  * is scaled by the FO4 stage delay to 733 ps at 100 C and 1961 ps at -40 C.
  let flag = 154p
  if rail < 1.7
    let flag = 326p
  end
  if rail < 1.4
    let flag = 733p
    if celsius < 30
      let flag = 1961p
    end
  end

  * WARNING DELAY
  * DD crosses 50 % in the middle of the window
  let arrival = skew + open + window / 2 - buffer
  let clock_at = settle
  if arrival < 0
    let clock_at = settle - arrival
  end
  let data_at = clock_at + arrival
  let clock_mid = clock_at + edge / 2
  let stop = clock_mid + high
  alterparam clock_at = $&clock_at
  alterparam data_at = $&data_at
  reset
  tran 1p $&stop 0 5p
  let transients = transients + 1
  let dd_mid = -1
  let warn_mid = -1
  meas tran dd_mid when v(xdut.dd)=$&half cross=1
  meas tran warn_mid when v(warn)=$&half rise=1
  if warn_mid < 0
    echo "error: DD in the middle of the window sets no warning"
    quit 1
  end
  let detector = warn_mid - dd_mid
  set detector = $&detector
  setplot const
  let detector = $detector

  * SETUP BORDER
  * The capture is correct when Q crosses 50 % within 110 % of the nominal delay and is within
  * 10 % of the new rail after twice the nominal delay.
  let correct_at = -early
  let wrong_at = late
  let step = 0
  while step < steps
    setplot const
    let arrival = (correct_at + wrong_at) / 2
    let clock_at = settle
    if arrival < 0
      let clock_at = settle - arrival
    end
    let data_at = clock_at + arrival
    let clock_mid = clock_at + edge / 2
    let stop = clock_mid + 2 * nominal
    alterparam clock_at = $&clock_at
    alterparam data_at = $&data_at
    reset
    tran 1p $&stop 0 5p
    let transients = transients + 1
    let q_mid = -1
    meas tran q_mid when v(q)=$&half cross=1
    let q_end = v(q)[length(v(q)) - 1]
    let good = 0
    if q_mid > 0
      if q_mid - clock_mid <= limit
        if abs(q_end - to) <= 0.1 * rail
          let good = 1
        end
      end
    end
    set good = $&good
    setplot const
    if $good = 1
      let correct_at = arrival
    else
      let wrong_at = arrival
    end
    let step = step + 1
  end
  if wrong_at = late
    echo "error: the capture is still correct an eighth of a period after the edge"
    quit 1
  end
  let border = correct_at

  * WARNED ARRIVALS
  * A warning is WARN above 90 % of the rail from at least t_flag before CLK falls until it
  * falls. The first search runs from half a period before the edge to the edge, the second
  * from the edge to half a period after it. An end of the span that still warns is reported
  * as it is, and the lead or the warning's end is then a bound.
  foreach search 1 2
    setplot const
    if $search = 1
      let quiet_at = -high
      let warned_at = 0
    else
      let quiet_at = high
      let warned_at = 0
    end
    let probe = 0
    let step = 0
    while step < steps + 2
      setplot const
      * The first two runs try both ends of the span
      if step = 0
        let arrival = warned_at
      else
        if step = 1
          let arrival = quiet_at
        else
          let arrival = (quiet_at + warned_at) / 2
        end
      end
      let clock_at = settle
      if arrival < 0
        let clock_at = settle - arrival
      end
      let data_at = clock_at + arrival
      let clock_mid = clock_at + edge / 2
      let fall_mid = clock_mid + high
      let stop = fall_mid
      alterparam clock_at = $&clock_at
      alterparam data_at = $&data_at
      reset
      tran 1p $&stop 0 5p
      let transients = transients + 1
      let set_at = -1
      let held = -1
      meas tran set_at when v(warn)=$&set_level rise=1
      let good = 0
      if set_at > 0
        if set_at <= fall_mid - flag
          meas tran held min v(warn) from=$&set_at to=$&fall_mid
          if held >= set_level * 0.999
            let good = 1
          end
        end
      end
      set good = $&good
      setplot const
      if step = 0
        if $good = 0
          echo "error: D at the clock edge sets no warning"
          quit 1
        end
      end
      if step = 1
        if $good = 1
          let warned_at = quiet_at
          let step = steps + 2
        end
      end
      if step > 1
        if $good = 1
          let warned_at = arrival
        else
          let quiet_at = arrival
        end
      end
      let step = step + 1
    end
    if $search = 1
      let first = warned_at
    else
      let last = warned_at
    end
  end

  * FIGURES FOR THIS EDGE
  setplot const
  let clock_q_ps = nominal * 1e12
  let setup_ps = -border * 1e12
  let first_ps = first * 1e12
  let lead_ps = (border - first) * 1e12
  let warn_end_ps = last * 1e12
  let tbuf_ps = buffer * 1e12
  let twd_ps = detector * 1e12
  let tail_ps = (skew + open - first - buffer) * 1e12
  echo "clock_q_{$name}_ps = $&clock_q_ps"
  echo "setup_{$name}_ps = $&setup_ps"
  echo "first_{$name}_ps = $&first_ps"
  echo "lead_{$name}_ps = $&lead_ps"
  echo "warn_end_{$name}_ps = $&warn_end_ps"
  echo "tbuf_{$name}_ps = $&tbuf_ps"
  echo "twd_{$name}_ps = $&twd_ps"
  echo "tail_{$name}_ps = $&tail_ps"
  if $rising = 1
    let lead_rise = lead_ps
    let end_rise = warn_end_ps
  else
    let lead = lead_ps
    if lead_rise < lead
      let lead = lead_rise
    end
    let warn_end = warn_end_ps
    if end_rise > warn_end
      let warn_end = end_rise
    end
  end
end

setplot const
let open_ps = open * 1e12
let window_ps = window * 1e12
let skew_ps = skew * 1e12
let flag_ps = flag * 1e12
echo "open_ps = $&open_ps"
echo "window_ps = $&window_ps"
echo "skew_ps = $&skew_ps"
echo "flag_ps = $&flag_ps"
echo "lead_ps = $&lead"
echo "warn_end_ps = $&warn_end"
echo "transients = $&transients"
.endc

.end
