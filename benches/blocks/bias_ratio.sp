* fq_bias array weights, copy error and headroom into held nodes
* ----------------------------------------------------------------------------
* bias_ratio.sp -- array weights, copies and headroom at DC
* ----------------------------------------------------------------------------
.option warn=1

.param code=0 swap=0 monen=1 moni=1 monq=0 head=0.5 pin=0.9

* ---------------------------------------------------------------- supplies
vdd    vcc    0 {vdd}
vrsup  rsup   0 {vdd}
iref   rsup   iref 100u

* ---------------------------------------------------------------- controls
vcb0   codeb0 0 {(code == 0) ? 0 : vdd}
vcb1   codeb1 0 {(code == 1) ? 0 : vdd}
vcb2   codeb2 0 {(code == 2) ? 0 : vdd}
vcb3   codeb3 0 {(code == 3) ? 0 : vdd}
vcb4   codeb4 0 {(code == 4) ? 0 : vdd}
vcb5   codeb5 0 {(code == 5) ? 0 : vdd}
vcb6   codeb6 0 {(code == 6) ? 0 : vdd}
vcb7   codeb7 0 {(code == 7) ? 0 : vdd}
vmonen monen  0 {monen * vdd}
vsw    sw     0 {swap * vdd}
vswb   swb    0 {(1 - swap) * vdd}
vmoni  moni   0 {moni * vdd}
vmonib monib  0 {(1 - moni) * vdd}
vmonq  monq   0 {monq * vdd}
vmonqb monqb  0 {(1 - monq) * vdd}

* ---------------------------------------------------------------- held loads
vctrli ctrli  0 {vdd - head}
vctrlq ctrlq  0 {vdd - head}
vmon   mon    0 1.8
vbvi   ibvi   0 {pin}
vbvq   ibvq   0 {pin}
vbti   ibti   0 {pin}
vbtq   ibtq   0 {pin}

* ---------------------------------------------------------------- blocks
xbias iref codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 monen
+     ia ib iac ibc ibvi ibvq ibti ibtq vcc 0 fq_bias
xswap ia ib iac ibc sw swb ctrli ctrlq cpi cpq vcc 0 fq_swap
xmux  cpi cpq moni monib monq monqb mon vcc 0 fq_monmux

.control
set num_threads=1

* Every vector is made here, before the first op, because a vector made while
* an op plot is current is lost when the next op starts.
compose cosw values 0.99880 0.98918 0.97003 0.94154 0.90399 0.85773 0.80321 0.74095
compose sinw values 0.04907 0.14673 0.24298 0.33689 0.42756 0.51410 0.59570 0.67156
let erra = vector(8)
let errb = vector(8)
let erralpha = vector(16)
let errcopy = vector(32)
let errhead = vector(16)
let k = 0
let n = 0
let s = 0
let e = 0
let ia_wide = 0
let ib_wide = 0
let leak_monen_low_na = 0
let leak_q = 0
let idd_bias_ua = 0
let ibias_err_max_pct = 0
let iref_pin_v = 0
let mirror_gate_v = 0
let ref_vsd_v = 0
let array_vsd_v = 0
let copy_vsd_v = 0

* weights at a mid CTRL level
let k = 0
while k < 8
  alterparam code = $&k
  alterparam head = 0.5
  reset
  op
  let erra[k] = 100 * (i(vctrli) / 200e-6 / cosw[k] - 1)
  let errb[k] = 100 * (i(vctrlq) / 200e-6 / sinw[k] - 1)
  let erralpha[k] = 100 * (i(vctrli) / (2 * i(vbvi)) / cosw[k] - 1)
  let erralpha[k + 8] = 100 * (i(vctrlq) / (2 * i(vbvi)) / sinw[k] - 1)
  let k = k + 1
end

* levels at code 0
alterparam code = 0
alterparam head = 0.5
reset
op
let iref_pin_v = v(iref)
let mirror_gate_v = v(xbias.mirror)
let ref_vsd_v = v(vcc) - v(xbias.refdrain)
let array_vsd_v = v(vcc) - v(xbias.da0)
let copy_vsd_v = v(vcc) - v(xbias.dac0)

* copy against main, both swap positions, both ends of the CTRL range
let n = 0
let s = 0
while s < 2
  alterparam swap = $&s
  let k = 0
  while k < 8
    alterparam code = $&k
    foreach h 0.45 0.6
      alterparam head = $h
      alterparam moni = 1
      alterparam monq = 0
      reset
      op
      let errcopy[n] = 100 * (i(vmon) / i(vctrli) - 1)
      let n = n + 1
      alterparam moni = 0
      alterparam monq = 1
      reset
      op
      let errcopy[n] = 100 * (i(vmon) / i(vctrlq) - 1)
      let n = n + 1
    end
    let k = k + 1
  end
  let s = s + 1
end

* headroom, 0.42 V against 0.6 V
alterparam swap = 0
alterparam moni = 1
alterparam monq = 0
let k = 0
while k < 8
  alterparam code = $&k
  alterparam head = 0.6
  reset
  op
  let ia_wide = i(vctrli)
  let ib_wide = i(vctrlq)
  alterparam head = 0.42
  reset
  op
  let errhead[k] = 100 * (i(vctrli) / ia_wide - 1)
  let errhead[k + 8] = 100 * (i(vctrlq) / ib_wide - 1)
  let k = k + 1
end

* copies off
alterparam monen = 0
alterparam code = 7
alterparam head = 0.5
reset
op
let leak_monen_low_na = 1e9 * abs(i(vmon))
let idd_bias_ua = -1e6 * i(vdd)
alterparam moni = 0
alterparam monq = 1
reset
op
let leak_q = 1e9 * abs(i(vmon))
if leak_q > leak_monen_low_na
  let leak_monen_low_na = leak_q
end

* bias outputs at both ends of the pin range
foreach p 0.6 1.2
  alterparam pin = $p
  reset
  op
  foreach src vbvi vbvq vbti vbtq
    let e = abs(100 * (i($src) / 100e-6 - 1))
    if e > ibias_err_max_pct
      let ibias_err_max_pct = e
    end
  end
end

* figures
let k = 0
while k < 8
  let wa = erra[k]
  let wb = errb[k]
  echo "weight_err_pct_a$&k = $&wa"
  echo "weight_err_pct_b$&k = $&wb"
  let k = k + 1
end
let weight_err_max_pct = vecmax(abs(erra))
if vecmax(abs(errb)) > weight_err_max_pct
  let weight_err_max_pct = vecmax(abs(errb))
end
let alpha_err_max_pct = vecmax(abs(erralpha))
let copy_err_max_pct = vecmax(abs(errcopy))
let headroom_err_max_pct = vecmax(abs(errhead))
print weight_err_max_pct alpha_err_max_pct copy_err_max_pct headroom_err_max_pct
print leak_monen_low_na idd_bias_ua ibias_err_max_pct
print iref_pin_v mirror_gate_v ref_vsd_v array_vsd_v copy_vsd_v
.endc
.end
