* isolation cells with ISO asserted and A swept across the rails

* SUPPLIES
vpwr vpwr 0 dc {vdd}
viso iso 0 dc {vdd}

* A follows a share of the rail, so one sweep of the share serves every corner
vshare share 0 dc 0.5
ea a 0 share 0 {vdd}

* CELLS
xisolo_1 a iso 0 0 vpwr vpwr x_isolo_1 ge_isolo_1

.control
set num_threads=1

* SUPPLY CURRENT, A AT MID-RAIL
op
let float_isolo_1 = abs(i(vpwr)) * 1e6
echo "float_isolo_1_ua = $&float_isolo_1"

* CLAMP ERROR OVER THE SWEEP
dc vshare 0 1 0.002
let clamp_isolo_1 = 100 * vecmax(abs(v(x_isolo_1) / v(vpwr)))
echo "clamp_err_isolo_1_pct = $&clamp_isolo_1"
.endc

.end
