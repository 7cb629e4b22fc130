VGA pair alone, phase spread over the 16 control currents at 14.5 GHz
* ----------------------------------------------------------------------------
* vgalay_spread.sp -- VGA phase spread and I/Q match at 14.5 GHz
* ----------------------------------------------------------------------------
.option warn=1
.include $ROOT/spice/fq_ind.sp
.include $ROOT/spice/fq_vga_lc.sp
.include $ROOT/spice/fq_s2d.sp
.include $ROOT/spice/fq_balun.sp

* ------------------------------------------------------------------ supplies
vccd  vcc  0 {vdd}
vccb  vccb 0 {vdd}
vccl  vccl 0 {vdd}

* ------------------------------------------------------------------ block
xpair ini inq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xlc   ini inq outi outq vcc 0 fq_vga_lc

* ------------------------------------------------------------------ bias and control
* Mirror outputs of about 10 Mohm, as from the bias block and the swap switch.
ibvi   vccb ibvi  100u
rbvi   vccb ibvi  10meg
ibvq   vccb ibvq  100u
rbvq   vccb ibvq  10meg
ictli  vccb ctrli 199.76u
rctli  vccb ctrli 10meg
ictlq  vccb ctrlq 9.814u
rctlq  vccb ctrlq 10meg

* ------------------------------------------------------------------ ports
vpi  pi  0 dc 0 ac 1
rpi  pi  pi1 50
cpi  pi1 ini 100p
vpq  pq  0 dc 0 ac 1
rpq  pq  pq1 50
cpq  pq1 inq 100p

* ------------------------------------------------------------------ load
* Each output drives its own S2D stage into a balun of its own, so neither
* path reaches the other through the load.
ibti   vccl ibti 100u
ibtq   vccl ibtq 100u
vpol   pol  0 0
vpolb  polb 0 {vdd}
xs2di  outi pol polb opi oni ibti vccl 0 fq_s2d
xs2dq  outq pol polb opq onq ibtq vccl 0 fq_s2d
xbali  opi oni rfi vccl 0 fq_balun
xbalq  opq onq rfq vccl 0 fq_balun
rloadi rfi 0 50
rloadq rfq 0 50

* ------------------------------------------------------------------ sweep
.control
set num_threads=1
set units=degrees

* Every vector is made before the first analysis, because one made while an
* analysis plot is current is lost when the next one starts.
setplot const
compose thk start=2.8125 step=5.625 lin=8
let cosk = cos(thk)
let sink = sin(thk)
let seti = vector(16)
let setq = vector(16)
let ire = vector(16)
let iim = vector(16)
let qre = vector(16)
let qim = vector(16)
let phi = vector(16)
let phq = vector(16)
let j = 0
let k = 0
let ai = 0
let aq = 0

* codes 0 to 7 with the cosine current on I, 8 to 15 with it on Q
while j lt 16
  let k = j - 8 * (j gt 7)
  if j lt 8
    let seti[j] = 200e-6 * cosk[k]
    let setq[j] = 200e-6 * sink[k]
  else
    let seti[j] = 200e-6 * sink[k]
    let setq[j] = 200e-6 * cosk[k]
  end
  let ai = seti[j]
  let aq = setq[j]
  alter ictli dc = ai
  alter ictlq dc = aq
  op
  alter vpq acmag = 0
  ac lin 1 14.5e9 14.5e9
  set pli = $curplot
  alter vpq acmag = 1
  alter vpi acmag = 0
  ac lin 1 14.5e9 14.5e9
  set plq = $curplot
  alter vpi acmag = 1
  setplot const
  let ire[j] = real({$pli}.outi / {$pli}.ini)
  let iim[j] = imag({$pli}.outi / {$pli}.ini)
  let qre[j] = real({$plq}.outq / {$plq}.inq)
  let qim[j] = imag({$plq}.outq / {$plq}.inq)
  let j = j + 1
end

* Phases are taken against the largest current of each path (code 0 for I,
* code 8 for Q), so none wraps.
let zi0 = ire[0] + j(iim[0])
let zq0 = qre[8] + j(qim[8])
let j = 0
while j lt 16
  let phi[j] = phase((ire[j] + j(iim[j])) / zi0)
  let phq[j] = phase((qre[j] + j(qim[j])) / zq0)
  let j = j + 1
end

* figures
let spread_i = maximum(phi) - minimum(phi)
let spread_q = maximum(phq) - minimum(phq)
let phase_spread_deg = spread_i
if spread_q gt spread_i
  let phase_spread_deg = spread_q
end
let gain_max_i_db = db(mag(zi0))
let gain_max_q_db = db(mag(zq0))
let iq_gain_diff_db = abs(gain_max_i_db - gain_max_q_db)
let iq_phase_diff_deg = abs(phase(zi0 / zq0))
echo "phase_spread_deg = $&phase_spread_deg"
echo "phase_spread_i_deg = $&spread_i"
echo "phase_spread_q_deg = $&spread_q"
echo "iq_gain_diff_db = $&iq_gain_diff_db"
echo "iq_phase_diff_deg = $&iq_phase_diff_deg"
echo "gain_max_i_db = $&gain_max_i_db"
echo "gain_max_q_db = $&gain_max_q_db"
.endc
.end
