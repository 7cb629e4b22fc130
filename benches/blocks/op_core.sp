op_core -- one operating point of the analog core alone
* ----------------------------------------------------------------------------
* op_core.sp -- Newton iterations of fq_core at code 0
* ----------------------------------------------------------------------------
* The 2.5 V control lines come from bench sources here, to time the core
* without the level shifters. No figure of the macro is taken from this deck.
.include spice/fq_core.sp

vcc    vcc    0  dc {vdd}
iref   vcc    iref  dc 100u
rmon   mon    tester  1k
vmon   tester 0  dc 1.8
rsrc   rfin   0  50
rload  rfout  0  50

* code 0, swap straight, polarity low, monitor off
vcb0   codeb0 0  dc 0
vcb1   codeb1 0  dc {vdd}
vcb2   codeb2 0  dc {vdd}
vcb3   codeb3 0  dc {vdd}
vcb4   codeb4 0  dc {vdd}
vcb5   codeb5 0  dc {vdd}
vcb6   codeb6 0  dc {vdd}
vcb7   codeb7 0  dc {vdd}
vmonen monen  0  dc 0
vsw    sw     0  dc 0
vswb   swb    0  dc {vdd}
vpi    poli   0  dc 0
vpib   polib  0  dc {vdd}
vpq    polq   0  dc 0
vpqb   polqb  0  dc {vdd}
vmi    moni   0  dc 0
vmib   monib  0  dc {vdd}
vmq    monq   0  dc 0
vmqb   monqb  0  dc {vdd}

xcore  rfin rfout iref mon codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7
+      monen sw swb poli polib polq polqb moni monib monq monqb vcc 0  fq_core

.control
op
rusage totiter loadtime
let ctrli_v = v(xcore.ctrli)
print ctrli_v
.endc
.end
