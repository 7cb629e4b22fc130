ps_p1db -- input 1 dB compression at 14.5 GHz, highest-gain state
* ----------------------------------------------------------------------------
* ps_p1db.sp -- stepped-amplitude compression bench
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* supplies and reference; iref_scale sets the IREF tolerance runs
.param iref_scale = 1
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc {100u*iref_scale}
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

* source EMF steps of -30 -20 -15 -12 -10 -8 -6 -4.5 -3 -1 0 dBm available,
* 1.5 ns each with 20 ps edges. The 0 dBm step is the overdrive at which
* every device must stay inside the kit's limits.
venv   env   0  pwl(0 0.02000 1.49n 0.02000 1.51n 0.06325 2.99n 0.06325 3.01n
+                 0.11247 4.49n 0.11247 4.51n 0.15887 5.99n 0.15887 6.01n
+                 0.20000 7.49n 0.20000 7.51n 0.25179 8.99n 0.25179 9.01n
+                 0.31698 10.49n 0.31698 10.51n 0.37673 11.99n 0.37673 12.01n
+                 0.44774 13.49n 0.44774 13.51n 0.56368 14.99n 0.56368
+                 15.01n 0.63246 16.5n 0.63246)
brf    rfsrc 0  v = v(env)*sin(2*3.14159265358979*14.5e9*time)
vac    rfmix rfsrc dc 0 ac 1
rport  rfmix rfin  50
rload  rfout 0     50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vddl)
set high = $&level

* highest-gain state at 14.5 GHz
set best = 0
set beststate = 00
foreach n 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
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
  ac lin 1 14.5e9 14.5e9
  let gain = mag(v(rfout))
  if gain > $best
    set best = $&gain
    set beststate = $n
  end
  destroy all
end
echo "p1db state $beststate"

set n = $beststate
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
save v(rfout) v(env)
tran 0.5p 16.5n 0 1p
let out = v(rfout)
let env = v(env)
wrdata p1db.txt out env
.endc
.end
