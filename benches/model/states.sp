model_states -- the 64 states of fq_shifted at 14.5 GHz, for the model comparison
* ----------------------------------------------------------------------------
* states.sp -- macro S21 of every state at the centre frequency
* ----------------------------------------------------------------------------
* The state loop of ps_ac, with one S-parameter point a state and no
* separate operating point.
.include model_head.inc
.include spice/fq_top.sp

* state, each control 0 or 1, set by alterparam and a reset in the loop
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=0 mi=0 mq=0
.include benches/fq_shifted_guess.inc

* supplies and reference
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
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

* 50 ohm ports
vp1    rfin  0  dc 0 ac 1 portnum 1 z0 50
vp2    rfout 0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
set wr_singlescale
set wr_vecnames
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
    * state word of this code, swap and polarity, as the control logic maps it
    let p = $pick
    let q1 = wpq
    let q0 = wpi + q1 - 2*wpi*q1
    let h = wsw + q0 - 2*wsw*q0
    let k = p + h*(7 - 2*p)
    let word = k + 8*h + 16*q0 + 32*q1
    set n = $&word
    if word < 10
      set n = "0$n"
    end
    foreach code 0 1 2 3 4 5 6 7
      let on = p = $code
      alterparam c$code = $&on
    end
    reset
    sp lin 1 14.5e9 14.5e9
    rusage totiter
    let s21 = s_2_1
    set table = states_{$n}.txt
    wrdata $table s21
    destroy all
  end
end
.endc
.end
