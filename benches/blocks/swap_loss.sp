* fq_swap current lost between the array outputs and the VGA control inputs
* ----------------------------------------------------------------------------
* swap_loss.sp -- swap switch loss over codes and both positions
* ----------------------------------------------------------------------------
.option warn=1

.param code=0 swap=0 head=0.5 cosw=1 sinw=0

* ---------------------------------------------------------------- supplies
vdd    vcc    0 {vdd}

* ---------------------------------------------------------------- array outputs
* Each array output is a current from VCC with 1 Mohm beside it for the
* mirror's output resistance. The series sources read what enters the switch.
iia    vcc    sa     {200u * cosw}
ria    vcc    sa     1meg
via    sa     ia     0
iib    vcc    sb     {200u * sinw}
rib    vcc    sb     1meg
vib    sb     ib     0
iiac   vcc    sac    {200u * cosw}
riac   vcc    sac    1meg
viac   sac    iac    0
iibc   vcc    sbc    {200u * sinw}
ribc   vcc    sbc    1meg
vibc   sbc    ibc    0

* ---------------------------------------------------------------- controls
vsw    ssw    0      {swap * vdd}
rsw    ssw    sw     1k
vswb   sswb   0      {(1 - swap) * vdd}
rswb   sswb   swb    1k

* ---------------------------------------------------------------- held loads
* CTRLI and CTRLQ at the VGA control-core level, the copies at the tester's
* 1.8 V on MON.
vctrli ctrli  0      {vdd - head}
vctrlq ctrlq  0      {vdd - head}
vcpi   cpi    0      1.8
vcpq   cpq    0      1.8

* ---------------------------------------------------------------- block
xswap ia ib iac ibc sw swb ctrli ctrlq cpi cpq vcc 0 fq_swap

.control
set num_threads=1

compose cosk values 0.99880 0.98918 0.97003 0.94154 0.90399 0.85773 0.80321 0.74095
compose sink values 0.04907 0.14673 0.24298 0.33689 0.42756 0.51410 0.59570 0.67156
let loss = vector(64)
let copyloss = vector(64)
let n = 0
let s = 0
let k = 0
let ain = 0
let bin = 0
let acin = 0
let bcin = 0

* codes, both positions, both ends of the CTRL level
while s < 2
  alterparam swap = $&s
  let k = 0
  while k < 8
    let c = cosk[k]
    let w = sink[k]
    alterparam cosw = $&c
    alterparam sinw = $&w
    foreach h 0.45 0.6
      alterparam head = $h
      reset
      op
      let ain = i(via)
      let bin = i(vib)
      let acin = i(viac)
      let bcin = i(vibc)
      if s eq 0
        let loss[n] = 100 * (ain - i(vctrli)) / ain
        let loss[n + 1] = 100 * (bin - i(vctrlq)) / bin
        let copyloss[n] = 100 * (acin - i(vcpi)) / acin
        let copyloss[n + 1] = 100 * (bcin - i(vcpq)) / bcin
      else
        let loss[n] = 100 * (ain - i(vctrlq)) / ain
        let loss[n + 1] = 100 * (bin - i(vctrli)) / bin
        let copyloss[n] = 100 * (acin - i(vcpq)) / acin
        let copyloss[n + 1] = 100 * (bcin - i(vcpi)) / bcin
      end
      let n = n + 2
    end
    let k = k + 1
  end
  let s = s + 1
end

* figures
let swap_loss_max_pct = vecmax(abs(loss))
let copy_loss_max_pct = vecmax(abs(copyloss))
print swap_loss_max_pct copy_loss_max_pct
.endc
.end
