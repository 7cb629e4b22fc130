ps_monitor -- DC test mode through the logic, 16 monitor steps
* ----------------------------------------------------------------------------
* ps_monitor.sp -- monitor current against the current each VGA receives
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* supplies, reference and tester
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
vmon   mon   0  dc 1.8

* phase word 0, test mode, reset released at 20 ns, TCK every 200 ns
vp0    p0    0  dc 0
vp1    p1    0  dc 0
vp2    p2    0  dc 0
vp3    p3    0  dc 0
vp4    p4    0  dc 0
vp5    p5    0  dc 0
vtest  test  0  dc {vddl}
vrst   rst_n 0  pwl(0 0 20n 0 21n {vddl})
vtck   tck   0  pulse(0 {vddl} 250n 1n 1n 99n 200n)

* RF ports terminated
rsrc   rfin  0  50
rload  rfout 0  50

xtop rfin rfout iref mon p0 p1 p2 p3 p4 p5 test tck rst_n vcc vddl 0  fq_top

.control
* the VGA receives the current of the swap switch that is on; B1 and B2 of
* both VGAs must be still in the last 40 ns of each step
save i(vmon) v(xtop.xshift.xcore.ctrli) v(xtop.xshift.xcore.ctrlq)
+ v(xtop.xshift.xcore.xvga.b2i) v(xtop.xshift.xcore.xvga.b2q)
+ @n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids]
+ @n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids] @n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids]
tran 1n 3250n 0 2n
let imon = i(vmon)
let ictrli = abs(@n.xtop.xshift.xcore.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbi.nsg13_hv_pmos[ids])
let ictrlq = abs(@n.xtop.xshift.xcore.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xtop.xshift.xcore.xswap.xsbq.nsg13_hv_pmos[ids])
shell rm -f monitor.txt
foreach s 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let t1 = 249e-9 + $s*200e-9
  let t0 = t1 - 40e-9
  let mon = -1
  let vga = -1
  meas tran mon avg imon from=$&t0 to=$&t1
  if $s < 8
    meas tran vga avg ictrli from=$&t0 to=$&t1
  else
    meas tran vga avg ictrlq from=$&t0 to=$&t1
  end
  let r1 = -1
  let r2 = -1
  let r3 = -1
  let r4 = -1
  meas tran r1 pp v(xtop.xshift.xcore.ctrli) from=$&t0 to=$&t1
  meas tran r2 pp v(xtop.xshift.xcore.ctrlq) from=$&t0 to=$&t1
  meas tran r3 pp v(xtop.xshift.xcore.xvga.b2i) from=$&t0 to=$&t1
  meas tran r4 pp v(xtop.xshift.xcore.xvga.b2q) from=$&t0 to=$&t1
  let ripple = max(max(r1, r2), max(r3, r4))
  echo "ripple_$s = $&ripple" >> monitor.txt
  echo "monitor_$s = $&mon" >> monitor.txt
  echo "received_$s = $&vga" >> monitor.txt
end
.endc
.end
