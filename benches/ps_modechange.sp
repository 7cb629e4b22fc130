ps_modechange -- normal mode into test mode and back, phase word held
* ----------------------------------------------------------------------------
* ps_modechange.sp -- mode changes through the logic
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1 method=gear sparse

* Word 45 selects pair 2 with SWAP, POLI and POLQ high, so none of its lines
* matches test steps 0 and 1.
.param word = 45  enter = 50n  dwell = 200n  back = 400n
.csparam word = {word}  enter = {enter}  dwell = {dwell}  back = {back}

.include benches/fq_top_tester.inc

* tester controls, 1 ns edges
* RST_N is low through the operating point and released at 20 ns. TEST rises
* at {enter} (step 0), TCK steps the counter to 1 one dwell later, and TEST
* falls after a second dwell. The copy arrays switching off move charge on
* the bias gate line, which takes longer to settle than a code change, so
* normal mode is held for {back}.
vtest  wtest  0  pwl(0 0 {enter} 0 {enter+1n} {vddl} {enter+2*dwell} {vddl} {enter+2*dwell+1n} 0)
vrst   wrst   0  pwl(0 0 20n 0 21n {vddl})
vtck   wtck   0  pulse(0 {vddl} {enter+dwell} 1n 1n 20n 1)

.control
save vmon#branch vcc
+ @n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids]
+ @n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids]
+ xtop.xshift.codeb0 xtop.xshift.codeb1 xtop.xshift.codeb2 xtop.xshift.codeb3
+ xtop.xshift.codeb4 xtop.xshift.codeb5 xtop.xshift.codeb6 xtop.xshift.codeb7
+ xtop.xshift.sw xtop.xshift.poli xtop.xshift.polq xtop.xshift.moni xtop.xshift.monq
let stop = enter + 2*dwell + back
option reltol=1e-3
tran 1n $&stop 0 5n
rusage

let imon = i(vmon)
let ictrli = abs(@n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids])
let ictrlq = abs(@n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids])
foreach line codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq moni monq
  let $line = v(xtop.xshift.$line)
end
set wr_singlescale
set wr_vecnames
wrdata modechange.txt imon ictrli ictrlq codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq moni monq vcc
shell rm -f schedule.txt
echo "enter = $&enter" >> schedule.txt
echo "dwell = $&dwell" >> schedule.txt
echo "back = $&back" >> schedule.txt
echo "word = $&word" >> schedule.txt
.endc
.end
