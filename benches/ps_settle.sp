ps_settle -- impulse response of every quadrant's extreme states, no RF drive
* ----------------------------------------------------------------------------
* ps_settle.sp -- ringing after a kick at RFIN
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* supplies and reference
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8

* static controls at the level-shifter inputs, set per state below
vc0    c0    0  dc 0
vc1    c1    0  dc 0
vc2    c2    0  dc 0
vc3    c3    0  dc 0
vc4    c4    0  dc 0
vc5    c5    0  dc 0
vc6    c6    0  dc 0
vc7    c7    0  dc 0
vsw    swap  0  dc 0
vpi    poli  0  dc 0
vpq    polq  0  dc 0
vmonen monen 0  dc 0
vmoni  moni  0  dc 0
vmonq  monq  0  dc 0


* 30 ps kick of 0.2 V through the 50 ohm port at 100 ps
vkick  rfsrc 0  pulse(0 0.2 100p 10p 10p 10p 100n)
rsrc   rfsrc rfin  50
rload  rfout 0     50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
op
let level = v(vddl)
set high = $&level
shell rm -f settle.txt

* the first and last state of each half quadrant
foreach n 00 07 08 15 16 23 24 31 32 39 40 47 48 55 56 63
  let word = $n
  let k = word - 8*floor(word/8)
  let h = floor(word/8) - 2*floor(word/16)
  let q0 = floor(word/16) - 2*floor(word/32)
  let q1 = floor(word/32)
  let pick = k + h*(7 - 2*k)
  let wsw = (h + q0 - 2*h*q0)*$high
  let wpi = (q1 + q0 - 2*q1*q0)*$high
  let wpq = q1*$high
  let c0 = (pick = 0)*$high
  let c1 = (pick = 1)*$high
  let c2 = (pick = 2)*$high
  let c3 = (pick = 3)*$high
  let c4 = (pick = 4)*$high
  let c5 = (pick = 5)*$high
  let c6 = (pick = 6)*$high
  let c7 = (pick = 7)*$high
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  alter vc5 dc = $&c5
  alter vc6 dc = $&c6
  alter vc7 dc = $&c7
  alter vsw dc = $&wsw
  alter vpi dc = $&wpi
  alter vpq dc = $&wpq
  save v(rfout) v(xdut.xcore.ctrli) v(xdut.xcore.ctrlq)
  tran 1p 3n 0 2p
  let out = abs(v(rfout))
  let early = -1
  let late = -1
  let b1 = -1
  meas tran early max out from=0.1n to=1.1n
  meas tran late max out from=2n to=3n
  meas tran b1 pp v(xdut.xcore.ctrli) from=2n to=3n
  echo "response_$n = $&early" >> settle.txt
  echo "residual_$n = $&late" >> settle.txt
  echo "b1_ripple_$n = $&b1" >> settle.txt
  destroy all
end
.endc
.end
