op_top -- one operating point of the macro through the logic
* ----------------------------------------------------------------------------
* op_top.sp -- Newton iterations of fq_top at phase word 0
* ----------------------------------------------------------------------------
.include spice/fq_top.sp

vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8
rsrc   rfin  0  50
rload  rfout 0  50

vp0    p0    0  dc 0
vp1    p1    0  dc 0
vp2    p2    0  dc 0
vp3    p3    0  dc 0
vp4    p4    0  dc 0
vp5    p5    0  dc 0
vtest  test  0  dc 0
vtck   tck   0  dc 0
vrst   rst_n 0  dc 0

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top

.control
op
rusage totiter loadtime
let ctrli_v = v(xtop.xshift.xcore.ctrli)
print ctrli_v
.endc
.end
