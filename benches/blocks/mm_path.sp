* RF path of the 64 states with the control currents from the bench
* ----------------------------------------------------------------------------
* mm_path.sp -- RFIN to RFOUT of every state, bias block left out
* ----------------------------------------------------------------------------
.option warn=1

* ---------------------------------------------------------------- supplies
vcc    vcc    0      {vdd}
vccb   vccb   0      {vdd}

* ---------------------------------------------------------------- RF ports
vrf    rfsrc  0      dc 0 ac 1
rsrc   rfsrc  rfin   50
rload  rfout  0      50

* ---------------------------------------------------------------- bias stand-ins
* Control and bias currents at their ideal values, so only the RF blocks
* carry mismatch.
ictli  vccb   ctrli  200u
ictlq  vccb   ctrlq  200u
ibvi   vccb   ibvi   100u
ibvq   vccb   ibvq   100u
ibti   vccb   ibti   100u
ibtq   vccb   ibtq   100u

* ---------------------------------------------------------------- polarity
vpoli  spoli  0      0
vpolib spolib 0      {vdd}
vpolq  spolq  0      0
vpolqb spolqb 0      {vdd}
rpoli  spoli  poli   1k
rpolib spolib polib  1k
rpolq  spolq  polq   1k
rpolqb spolqb polqb  1k

* ---------------------------------------------------------------- blocks
xqgen  rfin qi qq 0                                fq_qgen
xvga   qi qq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xvlc   qi qq outi outq vcc 0                       fq_vga_lc
xs2di  outi poli polib outp outn ibti vcc 0        fq_s2d
xs2dq  outq polq polqb outp outn ibtq vcc 0        fq_s2d
xbal   outp outn rfout vcc 0                       fq_balun

* wire loads as in the core
xwqi   qi     0 cparasitic c=15f
xwqq   qq     0 cparasitic c=15f
xwoi   outi   0 cparasitic c=20f
xwoq   outq   0 cparasitic c=20f
xwop   outp   0 cparasitic c=25f
xwon   outn   0 cparasitic c=25f
xwci   ctrli  0 cparasitic c=10f
xwcq   ctrlq  0 cparasitic c=10f

.csparam vsupply = {vdd}

.control
set num_threads=1
setplot const

* State n: q = n / 16, h = bit 3, k = n mod 8, decoded as fq_ctrl does.
* Entry 3 n + f is S21 at 13.5, 14.5 and 15.5 GHz (f = 0, 1, 2).
let n = 0
let q = 0
let h = 0
let k = 0
let code = 0
let swap = 0
let ia = 0
let ib = 0
let level = 0
let value = 0
let e = 0
let f = 0
while n < 64
  let q = floor(n / 16)
  let h = floor(n / 8) - 2 * q
  let k = n - 8 * floor(n / 8)
  let code = k + h * (7 - 2 * k)
  let swap = h + (q - 2 * floor(q / 2)) - 2 * h * (q - 2 * floor(q / 2))
  let ia = 200e-6 * cos(pi / 64 * (2 * code + 1))
  let ib = 200e-6 * sin(pi / 64 * (2 * code + 1))
  if swap = 1
    let value = ia
    let ia = ib
    let ib = value
  end
  alter ictli dc = $&ia
  alter ictlq dc = $&ib
  let level = vsupply * ((floor(q / 2) + q - 2 * floor(q / 2)) - 2 * floor((floor(q / 2) + q - 2 * floor(q / 2)) / 2))
  alter vpoli dc = $&level
  let level = vsupply - level
  alter vpolib dc = $&level
  let level = vsupply * floor(q / 2)
  alter vpolq dc = $&level
  let level = vsupply - level
  alter vpolqb dc = $&level
  op
  ac lin 3 13.5e9 15.5e9
  set pl = $curplot
  setplot const
  let s21 = 2 * {$pl}.rfout
  let f = 0
  while f < 3
    let e = 3 * n + f
    let value = real(s21[f])
    echo "s21re_$&e = $&value"
    let value = imag(s21[f])
    echo "s21im_$&e = $&value"
    let f = f + 1
  end
  let n = n + 1
end
.endc
.end
