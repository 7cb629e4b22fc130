op_shifted -- one operating point of the core with its level shifters
* ----------------------------------------------------------------------------
* op_shifted.sp -- Newton iterations of fq_shifted at code 0
* ----------------------------------------------------------------------------
.include spice/fq_top.sp

vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8
rsrc   rfin  0  50
rload  rfout 0  50

* code 0 at the level-shifter inputs
vc0    c0    0  dc {vddl}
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

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
op
rusage totiter loadtime
let ctrli_v = v(xdut.xcore.ctrli)
print ctrli_v
.endc
.end
