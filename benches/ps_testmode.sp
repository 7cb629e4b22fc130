ps_testmode -- DC test mode through the logic, 16 steps on TCK
* ----------------------------------------------------------------------------
* ps_testmode.sp -- monitor current through the test-step transient
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1 method=gear sparse

.param dwell = 200n  word = 0
.param first = 30n
.csparam dwell = {dwell}  first = {first}  word = {word}

.include benches/fq_top_tester.inc

* tester controls, 1 ns edges
* RST_N is low through the operating point, so the counter starts at step 0,
* and is released at 10 ns. TCK steps through 1 to 15 from {first} on, and a
* reset pulse returns the counter to step 0 for the last dwell, so every dwell
* judged starts with a code change. TCK is high for 10 ns only, so that its
* falling edge lands while the code change is still under way.
vtest  wtest  0  dc {vddl}
vrst   wrst   0  pwl(0 0 10n 0 11n {vddl} {first+15*dwell} {vddl} {first+15*dwell+1n} 0 {first+15*dwell+20n} 0 {first+15*dwell+21n} {vddl})
vtck   wtck   0  pulse(0 {vddl} {first} 1n 1n 10n {dwell} 15)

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
