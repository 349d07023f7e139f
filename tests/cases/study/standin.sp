* Behavioural ge_wdff_1 and ge_wwgen_1 for the study benches. They read the bench's own schedule
* (clock_at, data_at, edge, skew, d_from, d_to) and the test's times, and place each output
* edge where a cell with those times would, so every border that a bench bisects is known.

* SCHEDULE
.param clock_mid = {clock_at + edge / 2}
.param data_mid = {data_at + edge / 2}
.param arrival = {data_mid - clock_mid}
.param rising = {d_from < vdd / 2 ? 1 : 0}
.param never = 1

.subckt ge_wdff_1 CLK D Q VGND VNB VPB VPWR WARN WIN

* CAPTURE
* D one setup before the edge is caught at the nominal clock to Q, D one late setup before it
* late_factor times later, and later D not at all. Q swings q_swing of the way to the new level.
.param setup = {rising ? setup_rise : setup_fall}
.param caught_at = {arrival + setup <= 0 ? clock_mid + clock_q
+ : arrival + setup_late <= 0 ? clock_mid + clock_q * late_factor : never}
.param caught_level = {d_from + (d_to - d_from) * q_swing}
* A late capture swings back through 50 % late_return after the CLK edge
.param late = {arrival + setup > 0 && arrival + setup_late <= 0 ? 1 : 0}
.param returned_at = {late ? clock_mid + late_return : 2 * never}
vq Q 0 pwl(0 {d_from} {caught_at - 10p} {d_from} {caught_at + 10p} {caught_level}
+ {returned_at - 10p} {caught_level} {returned_at + 10p} {d_from})
* The bench pins the slave's old state, which is Q's at the start
rslave Q slave 1k
cslave slave 0 1f

* DELAYED DATA
.param buffer = {rising ? buffer_rise : buffer_fall}
.param dd_mid = {data_mid + buffer}
vdd dd 0 pwl(0 {d_from} {dd_mid - edge / 2} {d_from} {dd_mid + edge / 2} {d_to})

* WARNING
* A DD edge warns while its tail overlaps the window. The bench judges WARN only until CLK
* falls, so WARN here stays at warn_swing of the rail until it swings back through 50 %
* warn_drop after the CLK edge.
.param tail = {rising ? tail_rise : tail_fall}
.param window_mid_open = {clock_mid + skew + window_open}
.param window_mid_shut = {window_mid_open + window_width}
.param warned = {dd_mid + tail > window_mid_open && dd_mid < window_mid_shut ? 1 : 0}
.param set_at = {warned ? max(dd_mid, window_mid_open) + warn_delay : never}
.param dropped_at = {warned ? clock_mid + warn_drop : 2 * never}
vwarn WARN 0 pwl(0 0 {set_at - 10p} 0 {set_at + 10p} {vdd * warn_swing}
+ {dropped_at - 10p} {vdd * warn_swing} {dropped_at + 10p} 0)
.ends

.subckt ge_wwgen_1 CLK VGND VNB VPB VPWR WIN
.param window_mid_open = {clock_mid + skew + window_open}
vwin WIN 0 pwl(0 0 {window_mid_open - 10p} 0 {window_mid_open + 10p} {vdd}
+ {window_mid_open + window_width - 10p} {vdd} {window_mid_open + window_width + 10p} 0)
.ends
