op_ctrl -- one operating point of the control logic alone
* ----------------------------------------------------------------------------
* op_ctrl.sp -- Newton iterations of fq_ctrl at phase word 0
* ----------------------------------------------------------------------------
.include build/logic/fq_ctrl.sp

vddl   vddl  0  dc {vddl}
vp0    p0    0  dc 0
vp1    p1    0  dc 0
vp2    p2    0  dc 0
vp3    p3    0  dc 0
vp4    p4    0  dc 0
vp5    p5    0  dc 0
vtest  test  0  dc 0
vtck   tck   0  dc 0
vrst   rst_n 0  dc 0
xctrl  p0 p1 p2 p3 p4 p5 test tck rst_n c0 c1 c2 c3 c4 c5 c6 c7
+      swap poli polq monen moni monq vddl 0  fq_ctrl

.control
op
rusage totiter loadtime
let code0_v = v(c0)
print code0_v
.endc
.end
