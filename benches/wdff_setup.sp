* ge_wdff_1 flop setup for rising and falling D, bisected at one corner

* TIMING
* The clock rises once and stays high. Each transient is placed by the control block so that
* it starts settled just before the earlier of the two edges and stops once Q is judged.
.param edge=50p
.param clock_at=1n data_at=1n
.param d_from=0 d_to=1 old=0

* SUPPLIES
vpwr vpwr 0 dc {vdd}

* STIMULI
vclk clk 0 pwl(0 0 {clock_at} 0 {clock_at + edge} {vdd})
vdata d 0 pwl(0 {d_from} {data_at} {d_from} {data_at + edge} {d_to})
vwin win 0 dc 0

* The slave holds the old Q while CLK is low, so the operating point is bistable. It is
* pinned here and released when the transient starts.
.ic v(xdut.slave)={old}

* CELL UNDER TEST
xdut clk d q 0 0 vpwr vpwr warn win ge_wdff_1
cq q 0 5f
cwarn warn 0 5f

.control
set num_threads=1

* The schedule lives in the constant plot, which every run sees
let rail = @vpwr[dc]
let half = rail / 2
let edge = 50p
let settle = 20p
let period = 4n
if rail < 1.4
  let period = 20n
end
let early = period / 4
let late = period / 8
let steps = 14
let transients = 0

foreach rising 1 0

  * D EDGE
  setplot const
  if $rising = 1
    let from = 0
    let to = rail
  else
    let from = rail
    let to = 0
  end
  alterparam d_from = $&from
  alterparam d_to = $&to
  alterparam old = $&from

  * NOMINAL CLOCK TO Q
  * D settles a quarter period before the edge
  let arrival = -early
  let clock_at = settle - arrival
  let data_at = settle
  let clock_mid = clock_at + edge / 2
  let stop = clock_mid + early
  alterparam clock_at = $&clock_at
  alterparam data_at = $&data_at
  reset
  tran 1p $&stop 0 5p
  let transients = transients + 1
  let q_mid = -1
  meas tran q_mid when v(q)=$&half cross=1
  let q_end = v(q)[length(v(q)) - 1]
  if q_mid < 0
    echo "error: Q does not follow D settled a quarter period early"
    quit 1
  end
  if abs(q_end - to) > 0.1 * rail
    echo "error: Q does not reach the new rail for D settled a quarter period early"
    quit 1
  end
  let nominal = q_mid - clock_mid
  if nominal <= 0
    echo "error: Q changes before CLK rises"
    quit 1
  end
  set nominal = $&nominal
  setplot const
  let nominal = $nominal
  let limit = 1.1 * nominal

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

  setplot const
  let setup_ps = -correct_at * 1e12
  let nominal_ps = nominal * 1e12
  if $rising = 1
    echo "setup_rise_ps = $&setup_ps"
    echo "clock_q_rise_ps = $&nominal_ps"
  else
    echo "setup_fall_ps = $&setup_ps"
    echo "clock_q_fall_ps = $&nominal_ps"
  end
end

echo "transients = $&transients"
.endc

.end
