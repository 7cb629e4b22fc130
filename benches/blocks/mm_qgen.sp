* fq_qgen quadrature ratio into fixed VGA input stand-ins
* ----------------------------------------------------------------------------
* mm_qgen.sp -- generator Q over I ratio for mismatch runs
* ----------------------------------------------------------------------------
.option warn=1

* ---------------------------------------------------------------- source
vsrc   src    0      dc 0 ac 1
rsrc   src    rfin   50
xwin   rfin   0      cparasitic c=15f
xdut   rfin   qi     qq     0      fq_qgen

* ---------------------------------------------------------------- loads
* Re + re as a 50 ohm resistor, the emitter choke and the wire load.
rli    qi     0      50
rlq    qq     0      50
xchi   qi     0      fq_ind l=3.29n
xchq   qq     0      fq_ind l=3.29n
xwqi   qi     0      cparasitic c=15f
xwqq   qq     0      cparasitic c=15f

.control
set num_threads=1
ac lin 3 13.5e9 15.5e9
let ratio = v(qq) / v(qi)
let f = 0
let value = 0
while f < 3
  let value = real(ratio[f])
  echo "ratiore_$&f = $&value"
  let value = imag(ratio[f])
  echo "ratioim_$&f = $&value"
  let f = f + 1
end
.endc
.end
