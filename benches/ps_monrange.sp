ps_monrange -- monitor error against the MON level, four test steps
* ----------------------------------------------------------------------------
* ps_monrange.sp -- DC sweep of the forced MON voltage
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* state, each control 0 or 1, set by alterparam and a reset in the loop
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=1 mi=1 mq=0
.include benches/fq_shifted_guess.inc

* supplies, reference and tester
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
vmon   mon   0  dc 1.8

* static controls at the level-shifter inputs
vc0    c0    0  dc {c0*vddl}
vc1    c1    0  dc {c1*vddl}
vc2    c2    0  dc {c2*vddl}
vc3    c3    0  dc {c3*vddl}
vc4    c4    0  dc {c4*vddl}
vc5    c5    0  dc {c5*vddl}
vc6    c6    0  dc {c6*vddl}
vc7    c7    0  dc {c7*vddl}
vsw    swap  0  dc {sw*vddl}
vpi    poli  0  dc {pi*vddl}
vpq    polq  0  dc {pq*vddl}
vmonen monen 0  dc {me*vddl}
vmoni  moni  0  dc {mi*vddl}
vmonq  monq  0  dc {mq*vddl}

* RF ports terminated
rsrc   rfin  0  50
rload  rfout 0  50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
save vmon#branch
+ @n.xdut.xcore.xswap.xsai.nsg13_hv_pmos[ids] @n.xdut.xcore.xswap.xsbi.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xswap.xsaq.nsg13_hv_pmos[ids] @n.xdut.xcore.xswap.xsbq.nsg13_hv_pmos[ids]
set wr_singlescale
set wr_vecnames
set sep = _
set tail = .txt
alterparam tc = $temp

* tester steps 0, 7, 8 and 15 at phase word 0: the largest and smallest
* current of each copy
foreach step 0 7 8 15
  let onq = floor($step/8)
  let code = $step - 8*onq
  let wmi = 1 - onq
  alterparam mi = $&wmi
  alterparam mq = $&onq
  set monitored = $&onq
  foreach line 0 1 2 3 4 5 6 7
    let on = $line = code
    alterparam c$line = $&on
  end

  * down from the tester's level, then up from it
  foreach sweep 0 1
    reset
    if $sweep = 0
      dc vmon 1.8 0 -0.05
      set name = down
    else
      dc vmon 1.8 2.5 0.05
      set name = up
    end
    let mon = i(vmon)
    if $monitored = 0
      let vga = abs(@n.xdut.xcore.xswap.xsai.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xswap.xsbi.nsg13_hv_pmos[ids])
    else
      let vga = abs(@n.xdut.xcore.xswap.xsaq.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xswap.xsbq.nsg13_hv_pmos[ids])
    end
    wrdata monrange$sep$step$sep$name$tail mon vga
    destroy all
  end
end
.endc
.end
