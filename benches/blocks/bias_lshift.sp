* fq_lshift transient into the swap switch gates
* ----------------------------------------------------------------------------
* bias_lshift.sp -- level shifter into the swap-switch gates
* ----------------------------------------------------------------------------
.option warn=1 method=gear

* ---------------------------------------------------------------- supplies
vdd    vcc    0 {vdd}
vddl   vdl    0 {vddl}
vhold  held   0 {vdd - 0.45}

* ---------------------------------------------------------------- stimulus
* 100 ps edges through a 50 ohm port into a kit buffer
vin    src    0 pwl(0 0 20n 0 20.1n {vddl} 60n {vddl} 60.1n 0)
rport  src    ain 50
xbuf   a ain vdl 0 sg13g2_buf_1

* ---------------------------------------------------------------- shifter and load
xls    a y yb vcc vdl 0 fq_lshift
xload  held held held held y yb held held held held vcc 0 fq_swap

.control
set num_threads=1
tran 10p 100n
let half_lo = v(vdl)[0] / 2
let half_hi = v(vcc)[0] / 2
let tenth = v(vcc)[0] / 10
let ninetenth = 0.9 * v(vcc)[0]
meas tran tr_y  trig v(a) val=$&half_lo rise=1 targ v(y)  val=$&half_hi rise=1
meas tran tf_yb trig v(a) val=$&half_lo rise=1 targ v(yb) val=$&half_hi fall=1
meas tran tf_y  trig v(a) val=$&half_lo fall=1 targ v(y)  val=$&half_hi fall=1
meas tran tr_yb trig v(a) val=$&half_lo fall=1 targ v(yb) val=$&half_hi rise=1
meas tran slew_y trig v(y) val=$&tenth rise=1 targ v(y) val=$&ninetenth rise=1
meas tran y_high  find v(y)  at=55n
meas tran yb_low  find v(yb) at=55n
meas tran y_low   find v(y)  at=95n
meas tran yb_high find v(yb) at=95n
meas tran idd_on  avg i(vdd)  from=50n to=58n
meas tran idd_off avg i(vdd)  from=90n to=98n
meas tran iddl_on  avg i(vddl) from=50n to=58n
meas tran iddl_off avg i(vddl) from=90n to=98n
let tpd_max_ns = 1e9 * max(max(tr_y, tf_yb), max(tf_y, tr_yb))
let slew_y_ns = 1e9 * slew_y
let high_min_v = min(y_high, yb_high)
let low_max_v = max(y_low, yb_low)
let vcc_static_na = 1e9 * max(abs(idd_on), abs(idd_off))
let vddl_static_na = 1e9 * max(abs(iddl_on), abs(iddl_off))
print tpd_max_ns slew_y_ns high_min_v low_max_v vcc_static_na vddl_static_na
.endc
.end
