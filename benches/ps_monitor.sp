ps_monitor -- DC test mode, 16 monitor steps at the level-shifter inputs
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

* static controls at the level-shifter inputs, set per state below
vc0    c0    0  dc 0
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


* RF ports terminated
rsrc   rfin  0  50
rload  rfout 0  50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
op
let level = v(vddl)
set high = $&level
shell rm -f monitor.txt
alter vmonen dc = $high

* steps 0 to 7 monitor the I copy, 8 to 15 the Q copy, phase word 0
foreach s 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let step = $s
  let code = step - 8*floor(step/8)
  let onq = floor(step/8)
  let c0 = (code = 0)*$high
  let c1 = (code = 1)*$high
  let c2 = (code = 2)*$high
  let c3 = (code = 3)*$high
  let c4 = (code = 4)*$high
  let c5 = (code = 5)*$high
  let c6 = (code = 6)*$high
  let c7 = (code = 7)*$high
  let wi = (1 - onq)*$high
  let wq = onq*$high
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  alter vc5 dc = $&c5
  alter vc6 dc = $&c6
  alter vc7 dc = $&c7
  alter vmoni dc = $&wi
  alter vmonq dc = $&wq
  set monitored = $&onq
  op

  * the VGA receives the current of the swap switch that is on
  let mon = i(vmon)
  if $monitored = 0
    let vga = abs(@n.xdut.xcore.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xswap.xsbi.nsg13_hv_pmos[ids])
  else
    let vga = abs(@n.xdut.xcore.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xswap.xsbq.nsg13_hv_pmos[ids])
  end
  echo "monitor_$s = $&mon" >> monitor.txt
  echo "received_$s = $&vga" >> monitor.txt
  destroy all
end
.endc
.end
