ps_dc -- operating point of every state through the logic, with supply power
* ----------------------------------------------------------------------------
* ps_dc.sp -- DC sweep of the 64 states against the kit's limits
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* supplies and reference
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8

* state number, decoded to the phase word
* The sweep steps this source from 0 to 63, so each state starts from the
* solution of the one before, and ngspice checks the limits at every point.
vstate state 0   dc 0
bw0    w0    0   v = {vddl}*(floor(v(state)    + 1e-6) - 2*floor(v(state)/2  + 1e-6))
bw1    w1    0   v = {vddl}*(floor(v(state)/2  + 1e-6) - 2*floor(v(state)/4  + 1e-6))
bw2    w2    0   v = {vddl}*(floor(v(state)/4  + 1e-6) - 2*floor(v(state)/8  + 1e-6))
bw3    w3    0   v = {vddl}*(floor(v(state)/8  + 1e-6) - 2*floor(v(state)/16 + 1e-6))
bw4    w4    0   v = {vddl}*(floor(v(state)/16 + 1e-6) - 2*floor(v(state)/32 + 1e-6))
bw5    w5    0   v = {vddl}*(floor(v(state)/32 + 1e-6) - 2*floor(v(state)/64 + 1e-6))

* phase word pins through the tester's source resistance
rp0    w0    p0  1k
rp1    w1    p1  1k
rp2    w2    p2  1k
rp3    w3    p3  1k
rp4    w4    p4  1k
rp5    w5    p5  1k
vtest  test  0  dc 0
vtck   tck   0  dc 0
vrst   rst_n 0  dc 0

* 50 ohm ports
rsrc   rfin  0  50
rload  rfout 0  50

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top

.control
set wr_singlescale
set wr_vecnames
save vcc#branch vddl#branch vcc vddl
+ xtop.xshift.codeb0 xtop.xshift.codeb1 xtop.xshift.codeb2 xtop.xshift.codeb3
+ xtop.xshift.codeb4 xtop.xshift.codeb5 xtop.xshift.codeb6 xtop.xshift.codeb7
+ xtop.xshift.sw xtop.xshift.poli xtop.xshift.polq
dc vstate 0 63 1
let power = -(i(vcc)*v(vcc) + i(vddl)*v(vddl))
let supply = v(vcc)
let cb0 = v(xtop.xshift.codeb0)
let cb1 = v(xtop.xshift.codeb1)
let cb2 = v(xtop.xshift.codeb2)
let cb3 = v(xtop.xshift.codeb3)
let cb4 = v(xtop.xshift.codeb4)
let cb5 = v(xtop.xshift.codeb5)
let cb6 = v(xtop.xshift.codeb6)
let cb7 = v(xtop.xshift.codeb7)
let sw = v(xtop.xshift.sw)
let poli = v(xtop.xshift.poli)
let polq = v(xtop.xshift.polq)
wrdata dc_states.txt power supply cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 sw poli polq
.endc
.end
