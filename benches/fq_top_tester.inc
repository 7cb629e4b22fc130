* ----------------------------------------------------------------------------
* fq_top_tester.inc -- tester pins of fq_top, phase word held
* ----------------------------------------------------------------------------
* The deck sets the parameter word and drives wtest, wrst and wtck.

* supplies, reference and tester
vcc    vcc    0  dc {vdd}
vddl   vddl   0  dc {vddl}
iref   vcc    iref  dc 100u
rmon   mon    tester  50
vmon   tester 0  dc 1.8

* phase word held
vp0    w0     0  dc {vddl*(floor(word/1) - 2*floor(word/2))}
vp1    w1     0  dc {vddl*(floor(word/2) - 2*floor(word/4))}
vp2    w2     0  dc {vddl*(floor(word/4) - 2*floor(word/8))}
vp3    w3     0  dc {vddl*(floor(word/8) - 2*floor(word/16))}
vp4    w4     0  dc {vddl*(floor(word/16) - 2*floor(word/32))}
vp5    w5     0  dc {vddl*floor(word/32)}
rp0    w0     p0  50
rp1    w1     p1  50
rp2    w2     p2  50
rp3    w3     p3  50
rp4    w4     p4  50
rp5    w5     p5  50

* tester controls through 50 ohm
rtest  wtest  test   50
rrst   wrst   rst_n  50
rtck   wtck   tck    50

* pin and route load of each control input
* Without it a 50 ohm input node has a time constant under 1 ps, and the
* transient stopped with timestep too small at such a node on a TCK edge.
cp0    p0     0  100f
cp1    p1     0  100f
cp2    p2     0  100f
cp3    p3     0  100f
cp4    p4     0  100f
cp5    p5     0  100f
ctest  test   0  100f
crst   rst_n  0  100f
ctck   tck    0  100f

* 50 ohm ports
rsrc   rfin  0  50
rload  rfout 0  50

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top
