ps_dc -- operating point of every state against the kit's limits, with supply power
* ----------------------------------------------------------------------------
* ps_dc.sp -- 64 operating points at the level-shifter inputs
* ----------------------------------------------------------------------------
* The op-only part of ps_ac, for the runs that need no RF figure: IREF low
* and high by iref_spread in one run, and the mismatch samples at the slow and
* cold corner at the nominal IREF (iref_spread 0).
.include spice/fq_top.sp
.option warn=1

* state, each control 0 or 1, set by alterparam and a reset in the loop
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 sw=0 pi=0 pq=0 me=0 mi=0 mq=0
.include benches/fq_shifted_guess.inc

* supplies and reference; iref_spread > 0 checks each state at IREF low and
* high by that fraction, both from one reset, since the start levels of the
* state hold for both
.param iref_scale = 1 iref_spread = 0
.csparam scale = {iref_scale}
.csparam spread = {iref_spread}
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
rsrc   rfin  0  50
rload  rfout 0  50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
set wr_singlescale
set wr_vecnames
set sep = _
shell rm -f dc_states.txt dc_states_low.txt dc_states_high.txt
if spread > 0
  set sides = ( -1 1 )
else
  set sides = ( 0 )
end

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

    * operating point with the limit check, at each IREF of the run
    foreach side $sides
      let current = 100u*scale*(1 + $side*spread)
      alter iref dc = $&current
      set table = dc_states.txt
      if $side < 0
        set table = dc_states_low.txt
      end
      if $side > 0
        set table = dc_states_high.txt
      end
      op
      echo "state $n iref $&current"
      rusage totiter
      let power = -(i(vcc)*v(vcc) + i(vddl)*v(vddl))
      let supply = v(vcc)
      echo "power_$n = $&power" >> $table
      echo "supply_$n = $&supply" >> $table
      foreach line codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq
        let level = v(xdut.$line)
        echo "$line$sep$n = $&level" >> $table
      end
      destroy all
    end
  end
end
.endc
.end
