* ge_wdff_1 and ge_wwgen_1 among kit cells, lead with the generator's CLK late and WIN loaded

* TIMING
* Each transient has one rising CLK and, a high phase later, one falling CLK. The control
* block places it so that it starts settled just before the earlier of the CLK and D edges.
* Times here are those of the ideal sources in front of the kit's buffers.
.param edge=50p
.param clock_at=1n data_at=1n high=2n
.param d_from=0 d_to=1 old=0
* Delay of the generator's clock source behind the flop's, set with --at skew=...
.param skew=0
* Wire on WIN beside the flop's pin, set with --at cwin=...
.param cwin=1a
* Wire beside each clock pin
.param cclock=10f
* Load on D beside the flop's pin, which slows D's edge, set with --at cdata=...
.param cdata=1a
* Clock period, set with --at period=... At 0 the bench takes 4 ns, or 20 ns below 1.55 V.
.param period=0

* SUPPLIES
vpwr vpwr 0 dc {vdd}
* The control block reads the period from this source's value
vperiod period_given 0 dc {period}

* STIMULI
vclk clk_source 0 pwl(0 0 {clock_at} 0 {clock_at + edge} {vdd}
+ {clock_at + high} {vdd} {clock_at + high + edge} 0)
vclkgen clkgen_source 0 pwl(0 0 {clock_at + skew} 0 {clock_at + skew + edge} {vdd}
+ {clock_at + skew + high} {vdd} {clock_at + skew + high + edge} 0)
vdata d_source 0 pwl(0 {d_from} {data_at} {d_from} {data_at + edge} {d_to})
bcelsius celsius 0 v=temper

* The slave holds the old Q while CLK is low, so the operating point is bistable. It is
* pinned here and released when the transient starts.
.ic v(xdut.slave)={old}

* Gear integration, as in the border bench, for the cold low-supply runs
.options method=gear

* KIT DRIVERS AND LOADS
xclock clk_source 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_1
xclockgen clkgen_source 0 0 vpwr vpwr clkgen sky130_fd_sc_hd__clkbuf_1
xdata d_source 0 0 vpwr vpwr d sky130_fd_sc_hd__buf_1
xqload q 0 0 vpwr vpwr q_n sky130_fd_sc_hd__inv_1
xwarnload warn 0 0 0 vpwr vpwr warn_tree sky130_fd_sc_hd__or2_1
cclk clk 0 {cclock}
cclkgen clkgen 0 {cclock}
cwin win 0 {cwin}
cdata d 0 {cdata}

* CELLS UNDER TEST
xgen clkgen 0 0 vpwr vpwr win ge_wwgen_1
xdut clk d q 0 0 vpwr vpwr warn win ge_wdff_1

.control
set num_threads=1

* The schedule lives in the constant plot, which every run sees. Values measured in a run
* are carried back to it as variables. Arrivals are D's pin against the flop's CLK pin, both
* at 50 %, and the sources are moved by the offsets that the reference run measures.
let rail = @vpwr[dc]
let half = rail / 2
let set_level = 0.9 * rail
let low_level = 0.2 * rail
let high_level = 0.8 * rail
let edge = 50p
let settle = 600p
let period = @vperiod[dc]
if period = 0
  let period = 4n
  if rail < 1.55
    let period = 20n
  end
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
  * D settles a quarter period before the edge. The run gives the drivers' delays, the nominal
  * clock to Q, the skew between the two CLK pins, the window and the temperature.
  let clock_at = settle + early
  let data_at = settle
  let stop = clock_at + high + edge + early
  alterparam clock_at = $&clock_at
  alterparam data_at = $&data_at
  reset
  tran 1p $&stop 0 5p
  let transients = transients + 1
  let clock_pin = -1
  let clock_pin_fall = -1
  let gen_pin = -1
  let data_pin = -1
  let q_mid = -1
  let open_at = -1
  let shut_at = -1
  let dd_mid = -1
  let data_low = -1
  let data_high = -1
  meas tran clock_pin when v(clk)=$&half rise=1
  meas tran clock_pin_fall when v(clk)=$&half fall=1
  meas tran gen_pin when v(clkgen)=$&half rise=1
  meas tran data_pin when v(d)=$&half cross=1
  meas tran q_mid when v(q)=$&half cross=1
  meas tran open_at when v(win)=$&half rise=1
  meas tran shut_at when v(win)=$&half fall=1
  meas tran dd_mid when v(xdut.dd)=$&half cross=1
  meas tran data_low when v(d)=$&low_level cross=1
  meas tran data_high when v(d)=$&high_level cross=1
  let q_end = v(q)[length(v(q)) - 1]
  if q_mid < 0
    echo "error: Q does not follow D settled a quarter period early"
    quit 1
  end
  if abs(q_end - to) > 0.1 * rail
    echo "error: Q does not reach the new rail for D settled a quarter period early"
    quit 1
  end
  if clock_pin_fall < 0
    echo "error: CLK does not fall at the flop's pin"
    quit 1
  end
  if shut_at < 0
    echo "error: the window does not close before CLK falls"
    quit 1
  end
  if shut_at > clock_pin_fall
    echo "error: the window does not close before CLK falls"
    quit 1
  end
  let nominal = q_mid - clock_pin
  if nominal <= 0
    echo "error: Q changes before CLK rises"
    quit 1
  end
  let clock_delay = clock_pin - (clock_at + edge / 2)
  let fall_delay = clock_pin_fall - (clock_at + high + edge / 2)
  let data_delay = data_pin - (data_at + edge / 2)
  let pin_skew = gen_pin - clock_pin
  let open = open_at - gen_pin
  let window = shut_at - open_at
  let buffer = dd_mid - data_pin
  let slew = abs(data_high - data_low)
  let celsius = v(celsius)[0]
  set nominal = $&nominal
  set clock_delay = $&clock_delay
  set fall_delay = $&fall_delay
  set data_delay = $&data_delay
  set pin_skew = $&pin_skew
  set open = $&open
  set window = $&window
  set buffer = $&buffer
  set slew = $&slew
  set celsius = $&celsius
  setplot const
  let nominal = $nominal
  let limit = 1.1 * nominal
  let clock_delay = $clock_delay
  let fall_delay = $fall_delay
  let data_delay = $data_delay
  let pin_skew = $pin_skew
  let open = $open
  let window = $window
  let buffer = $buffer
  let slew = $slew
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

  * SETUP BORDER AND WARNED ARRIVALS
  * A capture is correct when Q crosses 50 % within 110 % of the nominal delay and is still on
  * the new side when CLK falls. A warning is WARN above 90 % of the rail from at least t_flag
  * before CLK falls until it falls. Both searches start from one arrival that passes and one
  * that fails. The warning's runs from the arrival whose DD crosses 50 % as WIN opens, which
  * must warn, to half a period before the edge. A late WIN can leave the edge itself unwarned,
  * and a falling DD in the middle of the window warns no more, so neither is the anchor. An
  * end of the span that still warns is reported as it is, and the lead is then a bound.
  foreach search 1 2
    setplot const
    if $search = 1
      let pass_at = -early
      let fail_at = late
      let count = steps
    else
      let pass_at = pin_skew + open - buffer
      let fail_at = -high
      let count = steps + 2
    end
    let step = 0
    while step < count
      setplot const
      if $search = 2
        if step = 0
          let arrival = pass_at
        end
        if step = 1
          let arrival = fail_at
        end
        if step > 1
          let arrival = (pass_at + fail_at) / 2
        end
      else
        let arrival = (pass_at + fail_at) / 2
      end
      let clock_at = settle
      if arrival < 0
        let clock_at = settle - arrival
      end
      let data_at = clock_at + clock_delay + arrival - data_delay
      let clock_pin_at = clock_at + edge / 2 + clock_delay
      let fall_at = clock_at + high + edge / 2 + fall_delay
      let stop = fall_at + edge
      alterparam clock_at = $&clock_at
      alterparam data_at = $&data_at
      reset
      tran 1p $&stop 0 5p
      let transients = transients + 1
      let good = 0
      if $search = 1
        let q_mid = -1
        let q_fall = -1
        meas tran q_mid when v(q)=$&half cross=1
        meas tran q_fall find v(q) at=$&fall_at
        if q_mid > 0
          if q_mid - clock_pin_at <= limit
            if abs(q_fall - to) < half
              let good = 1
            end
          end
        end
      else
        let set_at = -1
        let held = -1
        let warn_fall = -1
        meas tran set_at when v(warn)=$&set_level rise=1
        meas tran warn_fall find v(warn) at=$&fall_at
        * The minimum sees only the time points inside its span, so WARN at CLK's fall is
        * judged on its own as well.
        if set_at > 0
          if set_at <= fall_at - flag
            meas tran held min v(warn) from=$&set_at to=$&fall_at
            if held >= set_level * 0.999
              if warn_fall >= set_level * 0.999
                let good = 1
              end
            end
          end
        end
      end
      set good = $&good
      setplot const
      if $search = 2
        if step = 0
          if $good = 0
            echo "error: DD as the window opens sets no warning"
            quit 1
          end
        end
        if step = 1
          if $good = 1
            let pass_at = fail_at
            let step = count
          end
        end
        if step > 1
          if $good = 1
            let pass_at = arrival
          else
            let fail_at = arrival
          end
        end
      else
        if $good = 1
          let pass_at = arrival
        else
          let fail_at = arrival
        end
      end
      let step = step + 1
    end
    if $search = 1
      if fail_at = late
        echo "error: the capture is still correct an eighth of a period after the edge"
        quit 1
      end
      if pass_at = -early
        echo "error: the capture fails a quarter period before the edge"
        quit 1
      end
      let border = pass_at
    else
      let first = pass_at
    end
  end

  * FIGURES FOR THIS EDGE
  setplot const
  let clock_q_ps = nominal * 1e12
  let slew_ps = slew * 1e12
  let border_ps = border * 1e12
  let first_ps = first * 1e12
  let lead_ps = (border - first) * 1e12
  echo "clock_q_{$name}_ps = $&clock_q_ps"
  echo "data_slew_{$name}_ps = $&slew_ps"
  echo "border_{$name}_ps = $&border_ps"
  echo "first_{$name}_ps = $&first_ps"
  echo "lead_{$name}_ps = $&lead_ps"
  if $rising = 1
    let lead_rise = lead_ps
  else
    let lead = lead_ps
    if lead_rise < lead
      let lead = lead_rise
    end
  end
end

setplot const
let open_ps = open * 1e12
let window_ps = window * 1e12
let skew_ps = pin_skew * 1e12
let flag_ps = flag * 1e12
echo "open_ps = $&open_ps"
echo "window_ps = $&window_ps"
echo "skew_ps = $&skew_ps"
echo "flag_ps = $&flag_ps"
echo "lead_ps = $&lead"
echo "transients = $&transients"
.endc

.end
