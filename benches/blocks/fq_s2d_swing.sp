fq_s2d output path, swing and compression at -10 dBm input
* ----------------------------------------------------------------------------
* fq_s2d_swing.sp -- large-signal transient of the output path
* ----------------------------------------------------------------------------
.option warn=1
.param ampl = 0.107
.param fin  = 14.5e9

* -------- supply, bias and controls -----------------------------------------
vcc     VCC   0     {vdd}
ibti    VCC   IBTI  100u                         $ stand-in for fq_bias
ibtq    VCC   IBTQ  100u
vpoli   POLI  0     0
vpolib  POLIB 0     {vdd}
vpolq   POLQ  0     0
vpolqb  POLQB 0     {vdd}

* -------- VGA output stand-ins ----------------------------------------------
* 0.107 V at the source gives about 0.1 V peak at VIN, what -10 dBm at RFIN
* makes at the VGA output of the largest state.
vsi     srci  0     dc {vdd-0.25} sin({vdd-0.25} {ampl} {fin})
rsi     srci  OUTI  120
vsq     srcq  0     dc {vdd-0.25}
rsq     srcq  OUTQ  120
xwoi    OUTI  0     cparasitic c=20f
xwoq    OUTQ  0     cparasitic c=20f

* -------- devices -----------------------------------------------------------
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
save OUTI RFOUT OUTP OUTN vmni#branch vcc#branch
save xs2di.tail xs2di.emit1 xs2di.coll1 xs2di.coll2

* -------- fundamental by correlation over the last ten periods --------------

let pass = 0
foreach run large small
  tran 0.25p 2.069n 0 0.5p
  let wt    = 2*pi*14.5e9*time
  let oc    = v(RFOUT)*cos(wt)
  let os    = v(RFOUT)*sin(wt)
  let ic    = v(OUTI)*cos(wt)
  let is    = v(OUTI)*sin(wt)
  meas tran occ integ oc from=1.379n to=2.069n
  meas tran oss integ os from=1.379n to=2.069n
  meas tran icc integ ic from=1.379n to=2.069n
  meas tran iss integ is from=1.379n to=2.069n
  let aout  = 2/0.69e-9*sqrt(occ^2 + oss^2)
  let ain   = 2/0.69e-9*sqrt(icc^2 + iss^2)
  let gain  = aout/ain
  set aout_$run = "$&aout"
  set ain_$run = "$&ain"
  set gain_$run = "$&gain"
  if pass = 0
    meas tran imax max vmni#branch from=1.379n to=2.069n
    meas tran imin min vmni#branch from=1.379n to=2.069n
    meas tran tmax max xs2di.tail from=1.379n to=2.069n
    meas tran tmin min xs2di.tail from=1.379n to=2.069n
    meas tran pmax max OUTP from=1.379n to=2.069n
    meas tran pmin min OUTP from=1.379n to=2.069n
    let vcq    = v(OUTN) - v(xs2di.coll1)
    let vcp    = v(xs2di.coll1) - v(xs2di.emit1)
    meas tran vcqmax max vcq from=1.379n to=2.069n
    meas tran vcqmin min vcq from=1.379n to=2.069n
    meas tran vcpmax max vcp from=1.379n to=2.069n
    meas tran isupavg avg vcc#branch from=1.379n to=2.069n
    let iswing = 1000*(imax - imin)/2
    let ilow   = -1000*imax
    let tswing = 1000*(tmax - tmin)/2
    let pswing = 1000*(pmax - pmin)/2
    let isup   = -1000*isupavg
    let ainmv  = 1000*ain
    let aoutmv = 1000*aout
    echo "s2d_vin_peak_mv = $&ainmv"
    echo "s2d_rfout_peak_mv = $&aoutmv"
    echo "s2d_side_swing_ma = $&iswing"
    echo "s2d_side_min_ma = $&ilow"
    echo "s2d_tail_swing_mv = $&tswing"
    echo "s2d_outp_swing_mv = $&pswing"
    echo "s2d_vce_quad_max_v = $&vcqmax"
    echo "s2d_vce_quad_min_v = $&vcqmin"
    echo "s2d_vce_pair_max_v = $&vcpmax"
    echo "s2d_supply_large_ma = $&isup"
  end
  alterparam ampl = 0.0107
  reset
  let pass = pass + 1
end

let comp = 20*log10($gain_large/$gain_small)
echo "s2d_compression_db = $&comp"
.endc
.end
