ps_dc -- operating point of every state against the kit's limits, with supply power
* ----------------------------------------------------------------------------
* ps_dc.sp -- 64 operating points at the level-shifter inputs
* ----------------------------------------------------------------------------
* ngspice checks the device limits in op, dc and tran but not in the operating
* point of an ac or sp analysis, so each state gets an op of its own here. A
* dc sweep from state to state fails its Newton step at the first code change
* and does not recover, so it cannot stand in.
.include spice/fq_top.sp
.option warn=1

* supplies and reference
vcc    vcc   0  dc {vdd}
vddl   vddl  0  dc {vddl}
iref   vcc   iref  dc 100u
rmon   mon   tester  1k
vmon   tester 0  dc 1.8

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

* 50 ohm ports
rsrc   rfin  0  50
rload  rfout 0  50

xdut rfin rfout iref mon c0 c1 c2 c3 c4 c5 c6 c7 swap poli polq monen moni monq vcc vddl 0  fq_shifted

.control
let level = 0
shell rm -f dc_states.txt
set sep = _

foreach n 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let high = @vddl[dc]
  let word = $n
  let k = word - 8*floor(word/8)
  let h = floor(word/8) - 2*floor(word/16)
  let q0 = floor(word/16) - 2*floor(word/32)
  let q1 = floor(word/32)
  let pick = k + h*(7 - 2*k)
  let wsw = (h + q0 - 2*h*q0)*high
  let wpi = (q1 + q0 - 2*q1*q0)*high
  let wpq = q1*high
  let c0 = (pick = 0)*high
  let c1 = (pick = 1)*high
  let c2 = (pick = 2)*high
  let c3 = (pick = 3)*high
  let c4 = (pick = 4)*high
  let c5 = (pick = 5)*high
  let c6 = (pick = 6)*high
  let c7 = (pick = 7)*high
  alter vc0 dc = $&c0
  alter vc1 dc = $&c1
  alter vc2 dc = $&c2
  alter vc3 dc = $&c3
  alter vc4 dc = $&c4
  alter vc5 dc = $&c5
  alter vc6 dc = $&c6
  alter vc7 dc = $&c7
  alter vsw dc = $&wsw
  alter vpi dc = $&wpi
  alter vpq dc = $&wpq
  op

  * supply power and the 2.5 V control lines of this state
  let power = -(i(vcc)*v(vcc) + i(vddl)*v(vddl))
  let supply = v(vcc)
  echo "power_$n = $&power" >> dc_states.txt
  echo "supply_$n = $&supply" >> dc_states.txt
  foreach line codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 sw poli polq
    let level = v(xdut.$line)
    echo "$line$sep$n = $&level" >> dc_states.txt
  end
  destroy all
end
.endc
.end
