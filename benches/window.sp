* ge_wwgen_1 window width at a 4 ns and a 40 ns clock period

* SUPPLIES
vpwr vpwr 0 dc {vdd}
vhalf half 0 dc {vdd/2}

* CLOCKS
* Both clocks start low and rise first at 1 ns, with 50 ps edges.
vclk_4ns clk_4ns 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vclk_40ns clk_40ns 0 pulse(0 {vdd} 1n 50p 50p 19.95n 40n)

* CELLS
xwwgen_1_4ns clk_4ns 0 0 vpwr vpwr win_1_4ns ge_wwgen_1
xwwgen_1_40ns clk_40ns 0 0 vpwr vpwr win_1_40ns ge_wwgen_1
cwin_1_4ns win_1_4ns 0 5f
cwin_1_40ns win_1_40ns 0 5f

.control
set num_threads=1

* Both clocks rise together at 121 ns, the 40 ns clock for the fourth time and the
* 4 ns clock for the 31st. The two judged pulses then share one time grid, so their
* difference is the circuit's alone. The run lasts until the 40 ns clock has fallen
* again, so that a window as long as the clock's high phase is still measured.
tran 5p 142n 0 5p

* WIDTH AT 50 % OF THE RAIL
meas tran open_1_4ns when v(win_1_4ns)=v(half) rise=31
meas tran shut_1_4ns when v(win_1_4ns)=v(half) fall=31
meas tran open_1_40ns when v(win_1_40ns)=v(half) rise=4
meas tran shut_1_40ns when v(win_1_40ns)=v(half) fall=4

let width_4ns = (shut_1_4ns - open_1_4ns) * 1e12
let width_40ns = (shut_1_40ns - open_1_40ns) * 1e12
let match = 100 * abs(width_4ns - width_40ns) / width_40ns
echo "width_1_4ns_ps = $&width_4ns"
echo "width_1_40ns_ps = $&width_40ns"
echo "match_1_pct = $&match"
.endc

.end
