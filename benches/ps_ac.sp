ps_ac -- 64 states through the logic, S11 and S21 from 13.5 to 15.5 GHz
* ----------------------------------------------------------------------------
* ps_ac.sp -- 64-state small-signal bench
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
vrst   rst_n 0  dc 0

* 50 ohm ports
* rfin_dc is a DC level on the source, for the crossing with DC on RFIN
.param rfin_dc = 0
vrf    rfsrc 0  dc {rfin_dc} ac 1
rsrc   rfsrc rfin  50
rload  rfout 0     50

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vddl)
set high = $&level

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
  ac lin 9 13.5e9 15.5e9
  let s21 = 2*v(rfout)
  let s11 = 2*v(rfin) - 1
  set table = ac_state_{$n}.txt
  wrdata $table s21 s11
  destroy all
end
.endc
.end
