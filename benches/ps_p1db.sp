ps_p1db -- input 1 dB compression at 14.5 GHz, highest-gain state
* ----------------------------------------------------------------------------
* ps_p1db.sp -- stepped-amplitude compression bench
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* supplies and reference
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8

* phase word, set per state below
vp0    p0    0  dc 0
vp1    p1    0  dc 0
vp2    p2    0  dc 0
vp3    p3    0  dc 0
vp4    p4    0  dc 0
vp5    p5    0  dc 0
vtest  test  0  dc 0
vtck   tck   0  dc 0
vrst   rst_n vddl dc 0

* 50 ohm ports
* source EMF steps of -30 -20 -15 -12 -10 -8 -6 -4 -2 0 dBm available,
* 1.5 ns each with 20 ps edges
venv   env   0  pwl(0 0.02 1.49n 0.02 1.51n 0.06325 2.99n 0.06325 3.01n 0.11247
+                 4.49n 0.11247 4.51n 0.15887 5.99n 0.15887 6.01n 0.2 7.49n 0.2
+                 7.51n 0.25179 8.99n 0.25179 9.01n 0.31698 10.49n 0.31698
+                 10.51n 0.39905 11.99n 0.39905 12.01n 0.50238 13.49n 0.50238
+                 13.51n 0.63246 15n 0.63246)
brf    rfsrc 0  v = v(env)*sin(2*3.14159265358979*14.5e9*time)
vac    rfmix rfsrc dc 0 ac 1
rport  rfmix rfin  50
rload  rfout 0     50

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top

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
  let bits = $n
  let b0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b3 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b4 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b5 = bits - 2*floor(bits/2)
  let w0 = b0*$high
  let w1 = b1*$high
  let w2 = b2*$high
  let w3 = b3*$high
  let w4 = b4*$high
  let w5 = b5*$high
  alter vp0 dc = $&w0
  alter vp1 dc = $&w1
  alter vp2 dc = $&w2
  alter vp3 dc = $&w3
  alter vp4 dc = $&w4
  alter vp5 dc = $&w5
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
  let bits = $n
  let b0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b3 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b4 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b5 = bits - 2*floor(bits/2)
  let w0 = b0*$high
  let w1 = b1*$high
  let w2 = b2*$high
  let w3 = b3*$high
  let w4 = b4*$high
  let w5 = b5*$high
  alter vp0 dc = $&w0
  alter vp1 dc = $&w1
  alter vp2 dc = $&w2
  alter vp3 dc = $&w3
  alter vp4 dc = $&w4
  alter vp5 dc = $&w5
save v(rfout) v(env)
tran 0.5p 15n 0 1p
let out = v(rfout)
let env = v(env)
wrdata p1db.txt out env
.endc
.end
