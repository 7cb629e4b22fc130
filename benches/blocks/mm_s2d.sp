* fq_s2d pair and fq_balun gain of each path in both polarities
* ----------------------------------------------------------------------------
* mm_s2d.sp -- output path gains for mismatch runs, each path driven alone
* ----------------------------------------------------------------------------
.option warn=1

* ---------------------------------------------------------------- supplies
vcc    vcc    0      {vdd}
ibti   vcc    ibti   100u
ibtq   vcc    ibtq   100u

* ---------------------------------------------------------------- polarity
vpoli  spoli  0      0
vpolib spolib 0      {vdd}
vpolq  spolq  0      0
vpolqb spolqb 0      {vdd}
rpoli  spoli  poli   1k
rpolib spolib polib  1k
rpolq  spolq  polq   1k
rpolqb spolqb polqb  1k

* ---------------------------------------------------------------- sources
* VGA outputs as 120 ohm sources at their DC level.
vsi    srci   0      dc {vdd - 0.25} ac 1
rsi    srci   outi   120
vsq    srcq   0      dc {vdd - 0.25} ac 0
rsq    srcq   outq   120
xwoi   outi   0      cparasitic c=20f
xwoq   outq   0      cparasitic c=20f

* ---------------------------------------------------------------- blocks
xs2di  outi poli polib outp outn ibti vcc 0 fq_s2d
xs2dq  outq polq polqb outp outn ibtq vcc 0 fq_s2d
xwop   outp   0      cparasitic c=25f
xwon   outn   0      cparasitic c=25f
xbal   outp outn rfout vcc 0 fq_balun
rload  rfout  0      50

.csparam vsupply = {vdd}

.control
set num_threads=1
setplot const

* Entry 3 p + f: polarity p of both paths, 13.5, 14.5 and 15.5 GHz.
let p = 0
let f = 0
let e = 0
let level = 0
let value = 0
while p < 2
  let level = vsupply * p
  alter vpoli dc = $&level
  alter vpolq dc = $&level
  let level = vsupply - level
  alter vpolib dc = $&level
  alter vpolqb dc = $&level
  alter vsi acmag = 1
  alter vsq acmag = 0
  ac lin 3 13.5e9 15.5e9
  set pli = $curplot
  alter vsi acmag = 0
  alter vsq acmag = 1
  ac lin 3 13.5e9 15.5e9
  set plq = $curplot
  setplot const
  let gi = {$pli}.rfout
  let gq = {$plq}.rfout
  let f = 0
  while f < 3
    let e = 3 * p + f
    let value = real(gi[f])
    echo "gire_$&e = $&value"
    let value = imag(gi[f])
    echo "giim_$&e = $&value"
    let value = real(gq[f])
    echo "gqre_$&e = $&value"
    let value = imag(gq[f])
    echo "gqim_$&e = $&value"
    let f = f + 1
  end
  let p = p + 1
end
.endc
.end
