* VGA pair complex gain of both paths over the 16 control currents
* ----------------------------------------------------------------------------
* mm_vga.sp -- VGA gains for mismatch runs, each path driven alone
* ----------------------------------------------------------------------------
.option warn=1

* ---------------------------------------------------------------- supplies
vccd   vcc    0      {vdd}
vccb   vccb   0      {vdd}
vccl   vccl   0      {vdd}

* ---------------------------------------------------------------- device
xpair  ini inq outi outq ctrli ctrlq ibvi ibvq vcc 0 fq_vga_pair
xlc    ini inq outi outq vcc 0 fq_vga_lc

* wire loads as in the core
xwqi   ini    0 cparasitic c=15f
xwqq   inq    0 cparasitic c=15f
xwoi   outi   0 cparasitic c=20f
xwoq   outq   0 cparasitic c=20f
xwci   ctrli  0 cparasitic c=10f
xwcq   ctrlq  0 cparasitic c=10f

* bias and control stand-ins
ibvi   vccb   ibvi   100u
ibvq   vccb   ibvq   100u
ictli  vccb   ctrli  200u
ictlq  vccb   ctrlq  200u

* ---------------------------------------------------------------- ports
vpi    pi     0      dc 0 ac 1
rpi    pi     pi1    50
cpi    pi1    ini    100p
vpq    pq     0      dc 0 ac 1
rpq    pq     pq1    50
cpq    pq1    inq    100p

* ---------------------------------------------------------------- load
ibti   vccl   ibti   100u
ibtq   vccl   ibtq   100u
vpol   pol    0      0
vpolb  polb   0      {vdd}
xs2di  outi pol polb outp outn ibti vccl 0 fq_s2d
xs2dq  outq pol polb outp outn ibtq vccl 0 fq_s2d
xwop   outp   0 cparasitic c=25f
xwon   outn   0 cparasitic c=25f
xbal   outp outn rfout vccl 0 fq_balun
rload  rfout  0      50

.control
set num_threads=1
setplot const

* Entry j = 8 swap + code: I takes the cosine current for swap 0, the sine
* current for swap 1, Q the other. Index 3 j + f is 13.5, 14.5, 15.5 GHz.
* giv is OUTI over INI, gis OUTI over the source, likewise for Q. alphai is
* the DC share of the steering pair's current that reaches OUTI.
let j = 0
let k = 0
let ai = 0
let aq = 0
let f = 0
let e = 0
let value = 0
while j < 16
  let k = j - 8 * floor(j / 8)
  let ai = 200e-6 * cos(pi / 64 * (2 * k + 1))
  let aq = 200e-6 * sin(pi / 64 * (2 * k + 1))
  if j > 7
    let value = ai
    let ai = aq
    let aq = value
  end
  alter ictli dc = $&ai
  alter ictlq dc = $&aq
  op
  set plo = $curplot
  setplot const
  let iout = 0
  let idump = 0
  let ioutq = 0
  let idumpq = 0
  let iout = iout + {$plo}.@q.xpair.xqouti1.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti2.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti3.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti4.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti5.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti6.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti7.qnpn13g2[ic]
  let iout = iout + {$plo}.@q.xpair.xqouti8.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi1.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi2.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi3.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi4.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi5.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi6.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi7.qnpn13g2[ic]
  let idump = idump + {$plo}.@q.xpair.xqdumpi8.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq1.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq2.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq3.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq4.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq5.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq6.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq7.qnpn13g2[ic]
  let ioutq = ioutq + {$plo}.@q.xpair.xqoutq8.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq1.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq2.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq3.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq4.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq5.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq6.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq7.qnpn13g2[ic]
  let idumpq = idumpq + {$plo}.@q.xpair.xqdumpq8.qnpn13g2[ic]
  let value = iout / (iout + idump)
  echo "alphai_$&j = $&value"
  let value = ioutq / (ioutq + idumpq)
  echo "alphaq_$&j = $&value"
  alter vpq acmag = 0
  alter vpi acmag = 1
  ac lin 3 13.5e9 15.5e9
  set pli = $curplot
  alter vpi acmag = 0
  alter vpq acmag = 1
  ac lin 3 13.5e9 15.5e9
  set plq = $curplot
  setplot const
  let giv = {$pli}.outi / {$pli}.ini
  let gis = {$pli}.outi
  let gqv = {$plq}.outq / {$plq}.inq
  let gqs = {$plq}.outq
  let f = 0
  while f < 3
    let e = 3 * j + f
    let value = real(giv[f])
    echo "givre_$&e = $&value"
    let value = imag(giv[f])
    echo "givim_$&e = $&value"
    let value = real(gis[f])
    echo "gisre_$&e = $&value"
    let value = imag(gis[f])
    echo "gisim_$&e = $&value"
    let value = real(gqv[f])
    echo "gqvre_$&e = $&value"
    let value = imag(gqv[f])
    echo "gqvim_$&e = $&value"
    let value = real(gqs[f])
    echo "gqsre_$&e = $&value"
    let value = imag(gqs[f])
    echo "gqsim_$&e = $&value"
    let f = f + 1
  end
  let j = j + 1
end
.endc
.end
