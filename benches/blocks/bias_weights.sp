* fq_bias array currents against the cosine and sine weights
* ----------------------------------------------------------------------------
* bias_weights.sp -- array weight error in % of full scale, at DC
* ----------------------------------------------------------------------------
.option warn=1

.param head=0.5

* ---------------------------------------------------------------- supplies
vdd    vcc    0      {vdd}

* ---------------------------------------------------------------- reference
* 100 uA from VCC with 1 Mohm beside it
iiref  vcc    sref   100u
rref   vcc    sref   1meg
vmref  sref   iref   0

* ---------------------------------------------------------------- controls
* CODEB is one-hot low, selected by the swept level of vsel, so that one DC
* sweep steps through the eight codes and starts each from the last.
vsel   sel    0      0
bcb0   scb0   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 0)))
bcb1   scb1   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 1)))
bcb2   scb2   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 2)))
bcb3   scb3   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 3)))
bcb4   scb4   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 4)))
bcb5   scb5   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 5)))
bcb6   scb6   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 6)))
bcb7   scb7   0      v = {vdd} * (1 - u(0.5 - abs(v(sel) - 7)))
rcb0   scb0   codeb0 1k
rcb1   scb1   codeb1 1k
rcb2   scb2   codeb2 1k
rcb3   scb3   codeb3 1k
rcb4   scb4   codeb4 1k
rcb5   scb5   codeb5 1k
rcb6   scb6   codeb6 1k
rcb7   scb7   codeb7 1k
vmonen smonen 0      0
rmonen smonen monen  1k

* ---------------------------------------------------------------- held loads
* IA and IB at the VGA control-core level, copies near the monitor level,
* bias outputs at a diode level.
vla    ia     0      {vdd - head}
vlb    ib     0      {vdd - head}
vlac   iac    0      {vdd - 0.6}
vlbc   ibc    0      {vdd - 0.6}
vbvi   ibvi   0      0.9
vbvq   ibvq   0      0.9
vbti   ibti   0      0.9
vbtq   ibtq   0      0.9

* ---------------------------------------------------------------- block
xbias iref codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 monen
+     ia ib iac ibc ibvi ibvq ibti ibtq vcc 0 fq_bias

.control
set num_threads=1

* Every vector is made before the first analysis, because one made while an
* analysis plot is current is lost when the next one starts.
compose cosw values 0.99880 0.98918 0.97003 0.94154 0.90399 0.85773 0.80321 0.74095
compose sinw values 0.04907 0.14673 0.24298 0.33689 0.42756 0.51410 0.59570 0.67156
compose heads values 0.45 0.6
let erra = vector(16)
let errb = vector(16)
let refa = vector(16)
let refb = vector(16)
let shapea = vector(16)
let shapeb = vector(16)
let scale = vector(2)
let fit = 0
let n = 0
let k = 0
let s = 0
let h = 0

* Full scale is twice the IBVI current, from which the VGA derives the I0v
* that its split fraction is taken against. Against twice the IREF current
* the input mirror's scale error is added, which moves no phase.

* eight codes at each end of the CTRL level
while s < 2
  let h = heads[s]
  alterparam head = $&h
  reset
  dc vsel 0 7 1

  * Full scale fitted to all 16 currents by least squares. The fitted scale
  * moves no phase, only the shape of the weights does.
  let fit = (mean(i(vla) * cosw) + mean(i(vlb) * sinw)) / (mean(cosw * cosw) + mean(sinw * sinw))
  let scale[s] = 100 * (fit / (2 * i(vmref)[0]) - 1)
  let k = 0
  while k < 8
    let erra[n] = 100 * (i(vla)[k] / (2 * i(vbvi)[k]) - cosw[k])
    let errb[n] = 100 * (i(vlb)[k] / (2 * i(vbvi)[k]) - sinw[k])
    let refa[n] = 100 * (i(vla)[k] / (2 * i(vmref)[k]) - cosw[k])
    let refb[n] = 100 * (i(vlb)[k] / (2 * i(vmref)[k]) - sinw[k])
    let shapea[n] = 100 * (i(vla)[k] / fit - cosw[k])
    let shapeb[n] = 100 * (i(vlb)[k] / fit - sinw[k])
    let n = n + 1
    let k = k + 1
  end
  let s = s + 1
end

* figures
let weight_err_a_fs_pct = vecmax(abs(erra))
let weight_err_b_fs_pct = vecmax(abs(errb))
let weight_err_fs_pct = weight_err_a_fs_pct
if weight_err_b_fs_pct gt weight_err_fs_pct
  let weight_err_fs_pct = weight_err_b_fs_pct
end
let shape_err_fs_pct = vecmax(abs(shapea))
if vecmax(abs(shapeb)) gt shape_err_fs_pct
  let shape_err_fs_pct = vecmax(abs(shapeb))
end
let iref_err_fs_pct = vecmax(abs(refa))
if vecmax(abs(refb)) gt iref_err_fs_pct
  let iref_err_fs_pct = vecmax(abs(refb))
end
let scale_err_pct = vecmax(abs(scale))
print weight_err_fs_pct weight_err_a_fs_pct weight_err_b_fs_pct
print iref_err_fs_pct shape_err_fs_pct scale_err_pct
.endc
.end
