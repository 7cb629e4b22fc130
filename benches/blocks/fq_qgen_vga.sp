fq_qgen driving the VGA pair inputs, quadrature balance and match
* ----------------------------------------------------------------------------
* fq_qgen_vga.sp -- quadrature generator into its VGA load
* ----------------------------------------------------------------------------
.option warn=1

* ------------------------------------------------------------------ supplies
vccd  vcc  0 {vdd}
vccb  vccb 0 {vdd}
vccl  vccl 0 {vdd}

* ------------------------------------------------------------------ source
vsrc  src  0 dc 0 ac 1
rsrc  src  rfin 50
xwin  rfin 0 cparasitic c=15f
xqgen rfin ini inq 0 fq_qgen

* ------------------------------------------------------------------ VGA load
xpair ini inq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xlc   ini inq outi outq vcc 0 fq_vga_lc
xwqi  ini   0 cparasitic c=15f
xwqq  inq   0 cparasitic c=15f
xwoi  outi  0 cparasitic c=20f
xwoq  outq  0 cparasitic c=20f
xwci  ctrli 0 cparasitic c=10f
xwcq  ctrlq 0 cparasitic c=10f

* equal controls, the 45 deg state, from mirror outputs of about 10 Mohm
* as from the bias block and the swap switch
ibvi   vccb ibvi  100u
rbvi   vccb ibvi  10meg
ibvq   vccb ibvq  100u
rbvq   vccb ibvq  10meg
ictli  vccb ctrli 141.3u
rctli  vccb ctrli 10meg
ictlq  vccb ctrlq 141.3u
rctlq  vccb ctrlq 10meg

* each output into its S2D stage and the balun, as in the core
ibti   vccl ibti 100u
ibtq   vccl ibtq 100u
vpol   pol  0 0
vpolb  polb 0 {vdd}
xs2di  outi pol polb outp outn ibti vccl 0 fq_s2d
xs2dq  outq pol polb outp outn ibtq vccl 0 fq_s2d
xwop   outp 0 cparasitic c=25f
xwon   outn 0 cparasitic c=25f
xbal   outp outn rfout vccl 0 fq_balun
rload  rfout 0 50

* ------------------------------------------------------------------ sweep
.control
set units=degrees
op
ac lin 41 13.5e9 15.5e9
let ratio   = v(inq)/v(ini)
let amp     = db(ratio)
let quad    = cph(ratio) - 90
let s11     = db(2*v(rfin) - 1)
let ampmax  = vecmax(abs(amp))
let quadmax = vecmax(abs(quad))
let rlmin   = -vecmax(s11)
let ampmid  = amp[20]
let quadmid = quad[20]
let gi      = db(v(ini)/v(rfin))
let gimid   = gi[20]
echo "qgen_amp_imb_db = $&ampmax"
echo "qgen_quad_err_deg = $&quadmax"
echo "qgen_return_loss_db = $&rlmin"
echo "qgen_amp_14g5_db = $&ampmid"
echo "qgen_quad_14g5_deg = $&quadmid"
echo "qgen_gain_i_14g5_db = $&gimid"
.endc
.end
