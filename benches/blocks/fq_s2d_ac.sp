fq_s2d output path, gain, common mode and polarity
* ----------------------------------------------------------------------------
* fq_s2d_ac.sp -- two S2D stages on one balun, small signal
* ----------------------------------------------------------------------------
.option warn=1

* -------- supply, bias and controls -----------------------------------------
vcc     VCC   0     {vdd}
ibti    VCC   IBTI  100u                         $ stand-in for fq_bias
ibtq    VCC   IBTQ  100u
vpoli   POLI  0     0
vpolib  POLIB 0     {vdd}
vpolq   POLQ  0     0
vpolqb  POLQB 0     {vdd}

* -------- VGA output stand-ins ----------------------------------------------
* Each VIN is driven from the 120 ohm of a VGA load at its DC level.
vsi     srci  0     dc {vdd-0.25} ac 1
rsi     srci  OUTI  120
vsq     srcq  0     dc {vdd-0.25} ac 0
rsq     srcq  OUTQ  120
xwoi    OUTI  0     cparasitic c=20f
xwoq    OUTQ  0     cparasitic c=20f

* -------- devices -----------------------------------------------------------
* The 0 V sources read the I stage's output currents.
xs2di   OUTI  POLI  POLIB opi   oni   IBTI  VCC 0  fq_s2d
xs2dq   OUTQ  POLQ  POLQB OUTP  OUTN  IBTQ  VCC 0  fq_s2d
vmpi    opi   OUTP  0
vmni    oni   OUTN  0
xwop    OUTP  0     cparasitic c=25f
xwon    OUTN  0     cparasitic c=25f
xbal    OUTP  OUTN  RFOUT VCC  0    fq_balun
rload   RFOUT 0     50

.control
set noaskquit
save VCC OUTI RFOUT OUTP OUTN IBTI vmpi#branch vmni#branch vcc#branch
save xs2di.tail xs2di.emit1 xs2di.base1 xs2di.coll1 xs2di.basea xs2di.baseb

* -------- operating point ---------------------------------------------------
op
let isup   = -1000*i(vcc)
let iside  = -1000*i(vmni)
let vibt   = v(IBTI)
let vtail  = v(xs2di.tail)
let vemit  = v(xs2di.emit1)
let vbase  = v(xs2di.base1)
let vcoll  = v(xs2di.coll1)
let vqon   = v(xs2di.basea)
let vqoff  = v(xs2di.baseb)
let voutp  = v(OUTP)
let voutn  = v(OUTN)
let vcepair = vcoll - vemit
let vcequad = voutp - vcoll
let vsup   = v(VCC)
set vsupply = $&vsup
echo "s2d_supply_ma = $&isup"
echo "s2d_side_ma = $&iside"
echo "s2d_ibt_v = $&vibt"
echo "s2d_tail_v = $&vtail"
echo "s2d_emitter_v = $&vemit"
echo "s2d_base_v = $&vbase"
echo "s2d_collector_v = $&vcoll"
echo "s2d_quad_base_on_v = $&vqon"
echo "s2d_quad_base_off_v = $&vqoff"
echo "s2d_outp_v = $&voutp"
echo "s2d_outn_v = $&voutn"
echo "s2d_vce_pair_v = $&vcepair"
echo "s2d_vce_quad_outp_v = $&vcequad"

* -------- POL low -----------------------------------------------------------
ac lin 3 13.5e9 15.5e9
let gain0  = v(RFOUT)/v(OUTI)
let ip     = i(vmpi)
let in     = i(vmni)
let cmr    = db((ip + in)/2/(ip - in))
let reff   = mag(v(OUTI)/(in - ip))

* -------- POL high ----------------------------------------------------------
alter vpoli dc = $vsupply
alter vpolib dc = 0
ac lin 3 13.5e9 15.5e9
let gain1  = v(RFOUT)/v(OUTI)
let dgain  = db(gain1/ac1.gain0)
let dphase = 180/pi*ph(gain1/ac1.gain0)
let dperr  = abs(dphase) - 180
let cmr1   = db((i(vmpi) + i(vmni))/2/(i(vmpi) - i(vmni)))

set freqs = ( f13p5 f14p5 f15p5 )
let k = 0
foreach tag $freqs
  let g    = db(ac1.gain0[k])
  let p    = 180/pi*ph(ac1.gain0[k])
  let c0   = ac1.cmr[k]
  let c1   = cmr1[k]
  let re   = ac1.reff[k]
  let dg   = dgain[k]
  let dp   = abs(dphase[k])
  echo "s2d_gain_db_$tag = $&g"
  echo "s2d_phase_deg_$tag = $&p"
  echo "s2d_side_re_ohm_$tag = $&re"
  echo "s2d_cm_ratio_db_pol0_$tag = $&c0"
  echo "s2d_cm_ratio_db_pol1_$tag = $&c1"
  echo "s2d_pol_gain_diff_db_$tag = $&dg"
  echo "s2d_pol_phase_diff_deg_$tag = $&dp"
  let k = k + 1
end
.endc
.end
