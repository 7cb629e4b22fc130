* fq_bias and fq_swap control currents of every code, both swap positions
* ----------------------------------------------------------------------------
* mm_bias.sp -- control currents and bias references for mismatch runs
* ----------------------------------------------------------------------------
.option warn=1

.param head=0.5 swap=0

* ---------------------------------------------------------------- supplies
vdd    vcc    0      {vdd}

* ---------------------------------------------------------------- reference
iiref  vcc    sref   100u
rref   vcc    sref   1meg
vmref  sref   iref   0

* ---------------------------------------------------------------- controls
* One DC sweep of vsel steps through the eight one-hot codes.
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
vsw    ssw    0      {swap * vdd}
vswb   sswb   0      {(1 - swap) * vdd}
rsw    ssw    sw     1k
rswb   sswb   swb    1k

* ---------------------------------------------------------------- held loads
vctrli ctrli  0      {vdd - head}
vctrlq ctrlq  0      {vdd - head}
vcpi   cpi    0      {vdd - 0.6}
vcpq   cpq    0      {vdd - 0.6}
vbvi   ibvi   0      0.9
vbvq   ibvq   0      0.9
vbti   ibti   0      0.9
vbtq   ibtq   0      0.9

* ---------------------------------------------------------------- blocks
xbias iref codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 monen
+     ia ib iac ibc ibvi ibvq ibti ibtq vcc 0 fq_bias
xswap ia ib iac ibc sw swb ctrli ctrlq cpi cpq vcc 0 fq_swap

.control
set num_threads=1

* Entry n = 8 swap + code, in uA.
let s = 0
let k = 0
let n = 0
let value = 0
while s < 2
  alterparam swap = $&s
  reset
  dc vsel 0 7 1
  let k = 0
  while k < 8
    let n = 8 * s + k
    let value = i(vctrli)[k] * 1e6
    echo "ictrli_$&n = $&value"
    let value = i(vctrlq)[k] * 1e6
    echo "ictrlq_$&n = $&value"
    let k = k + 1
  end
  let value = i(vbvi)[0] * 1e6
  echo "ibvi_$&s = $&value"
  let value = i(vbvq)[0] * 1e6
  echo "ibvq_$&s = $&value"
  let s = s + 1
end
.endc
.end
