ps_p1db -- input 1 dB compression at 14.5 GHz, highest-gain state; 0 dBm overdrive at the smallest code
* ----------------------------------------------------------------------------
* ps_p1db.sp -- stepped-amplitude compression and overdrive bench
* ----------------------------------------------------------------------------
.include spice/fq_top.sp
.option warn=1

* state, each control 0 or 1, set by alterparam and a reset in the loop
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=0 mi=0 mq=0
.include benches/fq_shifted_guess.inc

* supplies and reference; iref_scale sets the IREF tolerance runs
.param iref_scale = 1
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc {100u*iref_scale}
rmon   mon   tester  1k
vmon   tester 0  dc 1.8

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

* source EMF steps of -30 -20 -15 -12 -10 -8 -6 -4.5 -3 -1 0 dBm available,
* 1.5 ns each with 20 ps edges
venv   env   0  pwl(0 0.02000 1.49n 0.02000 1.51n 0.06325 2.99n 0.06325 3.01n
+                 0.11247 4.49n 0.11247 4.51n 0.15887 5.99n 0.15887 6.01n
+                 0.20000 7.49n 0.20000 7.51n 0.25179 8.99n 0.25179 9.01n
+                 0.31698 10.49n 0.31698 10.51n 0.37673 11.99n 0.37673 12.01n
+                 0.44774 13.49n 0.44774 13.51n 0.56368 14.99n 0.56368
+                 15.01n 0.63246 16.5n 0.63246)

* overdrive: 0 dBm available after a 0.3 ns ramp, held 3 ns, at which every
* device must stay inside the kit's limits
venvod envod 0  pwl(0 0 0.3n 0.63246 3.3n 0.63246)

* overdrive = 1 drives the overdrive envelope in place of the steps
.param overdrive = 0
bdrive drive 0  v = (1 - overdrive)*v(env) + overdrive*v(envod)
brf    rfsrc 0  v = v(drive)*sin(2*3.14159265358979*14.5e9*time)
vac    rfmix rfsrc dc 0 ac 1
rport  rfmix rfin  50
rload  rfout 0     50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
set wr_singlescale
set wr_vecnames
shell rm -f p1db.txt overdrive.txt states.txt

* ------------------------------------------------------------ search
* Highest-gain state at 14.5 GHz, each state reset with its own start
* guesses as in ps_ac. The best state is kept in shell variables, which
* destroy leaves alone.
set best = 0
set bestword = -1
alterparam tc = $temp
foreach group 0 1 2 3 4 5 6 7
  let g = $group
  let wsw = g - 2*floor(g/2)
  let wpi = floor(g/2) - 2*floor(g/4)
  let wpq = floor(g/4)
  alterparam sw = $&wsw
  alterparam pi = $&wpi
  alterparam pq = $&wpq

  foreach pick 0 1 2 3 4 5 6 7
    let p = $pick
    let q1 = wpq
    let q0 = wpi + q1 - 2*wpi*q1
    let h = wsw + q0 - 2*wsw*q0
    let k = p + h*(7 - 2*p)
    let word = k + 8*h + 16*q0 + 32*q1
    foreach code 0 1 2 3 4 5 6 7
      let on = p = $code
      alterparam c$code = $&on
    end
    reset
    ac lin 1 14.5e9 14.5e9
    rusage totiter
    let gain = mag(v(rfout))
    if gain > $best
      set best = $&gain
      set bestword = $&word
      set bestpick = $&p
      set bestsw = $&wsw
      set bestpi = $&wpi
      set bestpq = $&wpq
    end
    destroy all
  end
end
echo "p1db_state = $bestword" >> states.txt

* ------------------------------------------------------------ compression
alterparam sw = $bestsw
alterparam pi = $bestpi
alterparam pq = $bestpq
foreach code 0 1 2 3 4 5 6 7
  let on = $bestpick = $code
  alterparam c$code = $&on
end
reset
* A 3 ps step (23 points a cycle) at reltol 1e-3 gives the 1 dB point within
* 0.01 dB of a 2 ps step at 1e-4 at the four corners, at two thirds the cost.
option reltol=1e-3
save v(rfout) v(drive)
tran 0.5p 16.5n 0 3p
rusage totiter
let out = v(rfout)
let env = v(drive)
wrdata p1db.txt out env
destroy all

* ------------------------------------------------------------ overdrive
* Array B's code 0 (0.049 I0) is the smallest weight, and the VGA that
* receives it has its output nearest VCC. SWAP high sends it to the I VGA;
* the highest-gain state (word 63 at tt and ss_cold) gives it to the Q VGA.
alterparam sw = 1
alterparam pi = 0
alterparam pq = 0
alterparam overdrive = 1
foreach code 0 1 2 3 4 5 6 7
  let on = $code = 0
  alterparam c$code = $&on
end
reset
echo "overdrive_state = 15" >> states.txt
save v(rfout) v(drive) v(xdut.xcore.outi) v(xdut.xcore.xvga.esti) v(xdut.xcore.outq) v(xdut.xcore.xvga.estq)
* 2 ps and reltol 1e-3 read the Vce peak as 1 ps at 1e-4 to 0.1 mV
option reltol=1e-3
tran 0.5p 3.3n 0 2p
rusage totiter
let env = v(drive)
let vce_i = v(xdut.xcore.outi) - v(xdut.xcore.xvga.esti)
let vce_q = v(xdut.xcore.outq) - v(xdut.xcore.xvga.estq)
wrdata overdrive.txt env vce_i vce_q
.endc
.end
