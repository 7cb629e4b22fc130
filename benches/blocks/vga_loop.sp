VGA input-bias loop, step response of the base helper
* ----------------------------------------------------------------------------
* vga_loop.sp -- input-bias loop settling after a bias step
* ----------------------------------------------------------------------------
.option warn=1

* ------------------------------------------------------------------ supplies
vccd  vcc  0 {vdd}
vccb  vccb 0 {vdd}

* ------------------------------------------------------------------ device
xpair ini inq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xlc   ini inq outi outq vcc 0 fq_vga_lc
xwqi  ini   0 cparasitic c=15f
xwqq  inq   0 cparasitic c=15f

* Q path at rest, I path stepped from 100 to 105 uA with a 100 ps edge
ibvi   vccb ibvi pwl(0 100u 20n 100u 20.1n 105u)
ibvq   vccb ibvq 100u
ictli  vccb ctrli 199.76u
ictlq  vccb ctrlq 9.814u

* 50 ohm ports at rest
rpi   ini 0 50
rpq   inq 0 50

* quiet loads in place of the S2D stages
rloi  outi vccl 1k
rloq  outq vccl 1k
vccl  vccl 0 {vdd}

* ------------------------------------------------------------------ run
* Overshoot is the peak excursion of the base node past its final value, in
* percent of the step. A loop near instability rings and reads large.
.control
tran 10p 60n 0 50p
let vb = v(xpair.vbi)
meas tran vb_before  avg vb from=15n to=20n
meas tran vb_after   avg vb from=55n to=60n
meas tran vb_peak    max vb from=20n to=60n
let step = vb_after - vb_before
let over = 100*(vb_peak - vb_after)/step
meas tran t_settle when vb=vb_after-0.02*step rise=1 from=20n
let settle = (t_settle - 20.1e-9)*1e9
let stepmv = step*1e3
echo "vb_step_mv = $&stepmv"
echo "vb_overshoot_pct = $&over"
echo "vb_rise_98pct_ns = $&settle"
.endc
.end
