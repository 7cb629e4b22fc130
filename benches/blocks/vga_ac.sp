VGA pair with tuned loads, gain and phase against control current
* ----------------------------------------------------------------------------
* vga_ac.sp -- VGA gain, phase and match over the 16 currents
* ----------------------------------------------------------------------------
.option warn=1

* ------------------------------------------------------------------ supplies
vccd  vcc  0 {vdd}
vccb  vccb 0 {vdd}
vccl  vccl 0 {vdd}

* ------------------------------------------------------------------ device
xpair ini inq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xlc   ini inq outi outq vcc 0 fq_vga_lc

* route loads as in the core
xwqi  ini   0 cparasitic c=15f
xwqq  inq   0 cparasitic c=15f
xwoi  outi  0 cparasitic c=20f
xwoq  outq  0 cparasitic c=20f
xwci  ctrli 0 cparasitic c=10f
xwcq  ctrlq 0 cparasitic c=10f

* bias and control stand-ins for fq_bias and fq_swap
ibvi   vccb ibvi 100u
ibvq   vccb ibvq 100u
ictli  vccb ctrli 199.76u
ictlq  vccb ctrlq 9.814u

* ------------------------------------------------------------------ ports
vpi  pi  0 dc 0 ac 1
rpi  pi  pi1 50
cpi  pi1 ini 100p
vpq  pq  0 dc 0 ac 1
rpq  pq  pq1 50
cpq  pq1 inq 100p

* ------------------------------------------------------------------ load
* Each output drives its own S2D stage, both into the balun, as in the core.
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
* Each path is driven alone, so the other path's output does not reach it
* through the S2D stages and the balun.
.control
set units=degrees
* trig functions below take degrees
setplot const
let cosk = vector(8)
let sink = vector(8)
compose thk start=2.8125 step=5.625 lin=8
let cosk = cos(thk)
let sink = sin(thk)
let iset_i = vector(16)
let iset_q = vector(16)
let theta = vector(16)
let gire = vector(48)
let giim = vector(48)
let gqre = vector(48)
let gqim = vector(48)
let idd  = vector(16)
let b1max = 0
let vcemax = 0
let vcedmax = 0
let vceimax = 0
let vb2min = 10
let vb2max = 0
let rinmin = 1e3
let rinmax = 0
let errv = vector(16)
let gabs = vector(16)
let rmsph = vector(3)
let rmsg = vector(3)

let j = 0
while j lt 16
  let k = j - 8*(j gt 7)
  if j lt 8
    let iset_i[j] = 200e-6*cosk[k]
    let iset_q[j] = 200e-6*sink[k]
    let theta[j] = thk[k]
  else
    let iset_i[j] = 200e-6*sink[k]
    let iset_q[j] = 200e-6*cosk[k]
    let theta[j] = 90 - thk[k]
  end
  let ai = iset_i[j]
  let aq = iset_q[j]
  alter ictli dc = ai
  alter ictlq dc = aq
  op
  set pl = $curplot
  setplot const
  let idd[j] = -{$pl}.vccd#branch
  let b1 = {$pl}.ctrli
  if b1 gt b1max
    let b1max = b1
  end
  let b2 = {$pl}.xpair.b2i
  if b2 gt vb2max
    let vb2max = b2
  end
  if b2 lt vb2min
    let vb2min = b2
  end
  let vce = {$pl}.outi - {$pl}.xpair.esti
  if vce gt vcemax
    let vcemax = vce
  end
  let vce = {$pl}.xpair.dci - {$pl}.xpair.esti
  if vce gt vcedmax
    let vcedmax = vce
  end
  let vce = {$pl}.xpair.esti - {$pl}.xpair.eini
  if vce gt vceimax
    let vceimax = vce
  end
  if j = 0
    let vb1 = {$pl}.ctrli
    let vb2 = {$pl}.xpair.b2i
    let vest = {$pl}.xpair.esti
    let vout = {$pl}.outi
    let vin = {$pl}.ini
    let vbin = {$pl}.xpair.vbi
    let vibv = {$pl}.ibvi
    let vcen = {$pl}.xpair.cei
    let vccv = {$pl}.vcc
    * Input current taken in the emitter choke, because the units of the
    * extracted pair carry no schematic names to probe. It exceeds the
    * collector current by the base current, under 0.3 %.
    let icin = {$pl}.l.xlc.xchi.l1#branch * 1e3
  end
  alter vpq acmag = 0
  ac lin 3 13.5e9 15.5e9
  set pl = $curplot
  alter vpq acmag = 1
  alter vpi acmag = 0
  ac lin 3 13.5e9 15.5e9
  set plq = $curplot
  alter vpi acmag = 1
  setplot const
  let gi = {$pl}.outi/{$pl}.ini
  let gq = {$plq}.outq/{$plq}.inq
  let f = 0
  while f lt 3
    let gire[3*j+f] = real(gi[f])
    let giim[3*j+f] = imag(gi[f])
    let gqre[3*j+f] = real(gq[f])
    let gqim[3*j+f] = imag(gq[f])
    let f = f + 1
  end
  let zin = {$pl}.ini/(-{$pl}.vpi#branch)
  let rj = real(zin[1])
  if rj lt rinmin
    let rinmin = rj
  end
  if rj gt rinmax
    let rinmax = rj
  end
  if j = 0
    let rin13 = real(zin[0])
    let rin14 = real(zin[1])
    let rin15 = real(zin[2])
    let gam = (zin - 50)/(zin + 50)
    let s11 = db(gam)
    let s11_13 = s11[0]
    let s11_14 = s11[1]
    let s11_15 = s11[2]
  end
  let j = j + 1
end


* ------------------------------------------------------------------ figures
* Gain ratio and phase are taken against the largest current of each path
* (cos 2.8125 deg, entry 0 for I and entry 8 for Q).
let ratio_err_i = 0
let ratio_err_q = 0
let spread_i = vector(3)
let spread_q = vector(3)
let f = 0
while f lt 3
  let zi0 = gire[f] + j(giim[f])
  let zq0 = gqre[24+f] + j(gqim[24+f])
  let phimin = 0
  let phimax = 0
  let phqmin = 0
  let phqmax = 0
  let n = 0
  while n lt 16
    let zi = (gire[3*n+f] + j(giim[3*n+f]))/zi0
    let zq = (gqre[3*n+f] + j(gqim[3*n+f]))/zq0
    let ei = abs(mag(zi) - iset_i[n]/iset_i[0])*100
    let eqq = abs(mag(zq) - iset_q[n]/iset_q[8])*100
    let pi_ = phase(zi)
    let pq_ = phase(zq)
    if f = 1
      if ei gt ratio_err_i
        let ratio_err_i = ei
      end
      if eqq gt ratio_err_q
        let ratio_err_q = eqq
      end
    end
    if pi_ gt phimax
      let phimax = pi_
    end
    if pi_ lt phimin
      let phimin = pi_
    end
    if pq_ gt phqmax
      let phqmax = pq_
    end
    if pq_ lt phqmin
      let phqmin = pq_
    end
    let n = n + 1
  end
  let spread_i[f] = phimax - phimin
  let spread_q[f] = phqmax - phqmin
  let f = f + 1
end

* States of the first two octants with ideal quadrature at the inputs: the
* I output plus j times the Q output, against (2k+1) x 2.8125 deg and its image.
let f = 0
while f lt 3
  let n = 0
  while n lt 16
    let zi = gire[3*n+f] + j(giim[3*n+f])
    let zq = gqre[3*n+f] + j(gqim[3*n+f])
    let zs = zi + j(1)*zq
    let errv[n] = phase(zs) - theta[n]
    let gabs[n] = db(mag(zs))
    let n = n + 1
  end
  let errv = errv - mean(errv)
  let gabs = gabs - mean(gabs)
  let rmsph[f] = sqrt(mean(errv*errv))
  let rmsg[f] = sqrt(mean(gabs*gabs))
  let f = f + 1
end

let gmax13_i = db(mag(gire[0] + j(giim[0])))
let gmax_i = db(mag(gire[1] + j(giim[1])))
let gmax15_i = db(mag(gire[2] + j(giim[2])))
let gmax13_q = db(mag(gqre[24] + j(gqim[24])))
let gmax_q = db(mag(gqre[25] + j(gqim[25])))
let gmax15_q = db(mag(gqre[26] + j(gqim[26])))
let ziq = (gire[1] + j(giim[1]))/(gqre[25] + j(gqim[25]))
let iqgain = db(mag(ziq))
let iqphase = phase(ziq)
let sp13i = spread_i[0]
let sp14i = spread_i[1]
let sp15i = spread_i[2]
let sp13q = spread_q[0]
let sp14q = spread_q[1]
let sp15q = spread_q[2]
let rmsph13 = rmsph[0]
let rmsph14 = rmsph[1]
let rmsph15 = rmsph[2]
let rmsg14 = rmsg[1]
let iddmin = minimum(idd)*1e3
let iddmax = maximum(idd)*1e3
let headroom = vccv - b1max
let b2move = (vb2max - vb2min)*1e3

echo "ratio_err_i_pct = $&ratio_err_i"
echo "ratio_err_q_pct = $&ratio_err_q"
echo "phase_spread_13g5_i_deg = $&sp13i"
echo "phase_spread_14g5_i_deg = $&sp14i"
echo "phase_spread_15g5_i_deg = $&sp15i"
echo "phase_spread_13g5_q_deg = $&sp13q"
echo "phase_spread_14g5_q_deg = $&sp14q"
echo "phase_spread_15g5_q_deg = $&sp15q"
echo "octant_rms_phase_13g5_deg = $&rmsph13"
echo "octant_rms_phase_14g5_deg = $&rmsph14"
echo "octant_rms_phase_15g5_deg = $&rmsph15"
echo "octant_rms_gain_14g5_db = $&rmsg14"
echo "iq_gain_ratio_db = $&iqgain"
echo "iq_phase_diff_deg = $&iqphase"
echo "gain_max_13g5_i_db = $&gmax13_i"
echo "gain_max_i_db = $&gmax_i"
echo "gain_max_15g5_i_db = $&gmax15_i"
echo "gain_max_13g5_q_db = $&gmax13_q"
echo "gain_max_q_db = $&gmax_q"
echo "gain_max_15g5_q_db = $&gmax15_q"
echo "vb1_max_code_v = $&vb1"
echo "vb2_max_code_v = $&vb2"
echo "vb2_move_mv = $&b2move"
echo "vest_v = $&vest"
echo "vout_max_code_v = $&vout"
echo "vin_v = $&vin"
echo "vbase_in_v = $&vbin"
echo "vibv_v = $&vibv"
echo "vcore_emitter_v = $&vcen"
echo "ctrl_headroom_v = $&headroom"
echo "vce_out_max_v = $&vcemax"
echo "vce_dump_max_v = $&vcedmax"
echo "vce_in_max_v = $&vceimax"
echo "ic_input_ma = $&icin"
echo "idd_min_ma = $&iddmin"
echo "idd_max_ma = $&iddmax"
echo "rin_13g5_ohm = $&rin13"
echo "rin_14g5_ohm = $&rin14"
echo "rin_15g5_ohm = $&rin15"
echo "rin_14g5_min_ohm = $&rinmin"
echo "rin_14g5_max_ohm = $&rinmax"
echo "s11_13g5_db = $&s11_13"
echo "s11_14g5_db = $&s11_14"
echo "s11_15g5_db = $&s11_15"
.endc
.end
