ps_ac -- 64 states at the level-shifter inputs: device limits, supply power, S-parameters
* ----------------------------------------------------------------------------
* ps_ac.sp -- 64-state operating-point and small-signal bench
* ----------------------------------------------------------------------------
* Each state gets an op of its own for the kit's device-limit check, which
* ngspice leaves out of the operating point of an sp analysis, and for the
* supply power. The sp then gives the four S-parameters from 13.5 to 15.5 GHz.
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

* 50 ohm ports
* rfin_dc is a DC level behind the input port, for the crossing with DC on RFIN
.param rfin_dc = 0
vp1    rfin  0  dc {rfin_dc} ac 1 portnum 1 z0 50
vp2    rfout 0  dc 0 ac 1 portnum 2 z0 50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
set wr_singlescale
set wr_vecnames
set sep = _
shell rm -f dc_states.txt

* each state resets the circuit with its own start guesses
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

    * operating point with the limit check
    op
    echo "state $n"
    rusage totiter
    let power = -(i(vcc)*v(vcc) + i(vddl)*v(vddl))
    let supply = v(vcc)
    echo "power_$n = $&power" >> dc_states.txt
    echo "supply_$n = $&supply" >> dc_states.txt
    foreach line codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq
      let level = v(xdut.$line)
      echo "$line$sep$n = $&level" >> dc_states.txt
    end
    destroy all

    * two-port over the band, 0.1 GHz grid
    sp lin 21 13.5e9 15.5e9
    rusage totiter
    let s21 = s_2_1
    let s11 = s_1_1
    let s12 = s_1_2
    let s22 = s_2_2
    set table = ac_state_{$n}.txt
    wrdata $table s21 s11 s12 s22
    destroy all
  end
end
.endc
.end
