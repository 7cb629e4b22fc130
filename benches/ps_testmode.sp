ps_testmode -- DC test mode through the logic, 16 steps on TCK
* ----------------------------------------------------------------------------
* ps_testmode.sp -- monitor current through the test-step transient
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1 method=gear sparse

.param dwell = 200n  word = 0
.param first = 30n
.csparam dwell = {dwell}  first = {first}  word = {word}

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

* tester controls, 1 ns edges
* RST_N is low through the operating point, so the counter starts at step 0,
* and is released at 10 ns. TCK steps through 1 to 15 from {first} on, and a
* reset pulse returns the counter to step 0 for the last dwell, so every dwell
* judged starts with a code change. TCK is high for 10 ns only, so that its
* falling edge lands while the code change is still under way.
vtest  wtest  0  dc {vddl}
vrst   wrst   0  pwl(0 0 10n 0 11n {vddl} {first+15*dwell} {vddl} {first+15*dwell+1n} 0 {first+15*dwell+20n} 0 {first+15*dwell+21n} {vddl})
vtck   wtck   0  pulse(0 {vddl} {first} 1n 1n 10n {dwell} 15)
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

.control
save vmon#branch vcc tck rst_n
+ @n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids]
+ @n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids]
+ xtop.xshift.codeb0 xtop.xshift.codeb1 xtop.xshift.codeb2 xtop.xshift.codeb3
+ xtop.xshift.codeb4 xtop.xshift.codeb5 xtop.xshift.codeb6 xtop.xshift.codeb7
+ xtop.xshift.sw xtop.xshift.poli xtop.xshift.polq xtop.xshift.moni xtop.xshift.monq
+ xtop.xshift.xcore.xvga.cfi xtop.xshift.xcore.xvga.vbi xtop.xshift.xcore.xvga.cfq xtop.xshift.xcore.xvga.vbq
let stop = first + 16*dwell
* With a largest step of 10 ns or 2 ns the run stopped with timestep too
* small on a TCK or reset edge at some corners; 5 ns runs through at all four
* (DC test mode notes, Section 5).
option reltol=1e-3
tran 1n $&stop 0 5n
rusage

let imon = i(vmon)
let ictrli = abs(@n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids])
let ictrlq = abs(@n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids])
let vcefi = v(xtop.xshift.xcore.xvga.cfi) - v(xtop.xshift.xcore.xvga.vbi)
let vcefq = v(xtop.xshift.xcore.xvga.cfq) - v(xtop.xshift.xcore.xvga.vbq)
foreach line codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq moni monq
  let $line = v(xtop.xshift.$line)
end
set wr_singlescale
set wr_vecnames
wrdata testmode.txt imon ictrli ictrlq codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq moni monq vcc vcefi vcefq
shell rm -f schedule.txt
echo "first_change = $&first" >> schedule.txt
echo "dwell = $&dwell" >> schedule.txt
echo "word = $&word" >> schedule.txt
.endc
.end
