* fq_bias codes through swap and monitor mux into VGA control stand-ins
* ----------------------------------------------------------------------------
* bias_codes.sp -- codes through swap and monitor, transient
* ----------------------------------------------------------------------------
.option warn=1 method=gear

* ---------------------------------------------------------------- supplies
vdd    vcc    0 {vdd}
vddl   vdl    0 {vddl}
vrsup  rsup   0 {vdd}
iref   rsup   iref 100u

* ---------------------------------------------------------------- sequence
* Normal mode first, codes 0, 7, 1, 6, 2, 5, 3, 4, 0 at 200 ns each. Copies
* are then enabled and given 1200 ns, and the test steps follow: codes 0 to 7
* with MONI, then with MONQ. Each control goes through a 50 ohm port, a kit
* buffer and its own level shifter.
vcode0  scode0  0 pwl(0n {vddl} 200n {vddl} 200.1n 0 1600n 0 1600.1n {vddl} 3200n {vddl} 3200.1n 0 4600n 0 4600.1n {vddl} 4800n {vddl} 4800.1n 0)
vcode1  scode1  0 pwl(0n 0 400n 0 400.1n {vddl} 600n {vddl} 600.1n 0 3200n 0 3200.1n {vddl} 3400n {vddl} 3400.1n 0 4800n 0 4800.1n {vddl} 5000n {vddl} 5000.1n 0)
vcode2  scode2  0 pwl(0n 0 800n 0 800.1n {vddl} 1000n {vddl} 1000.1n 0 3400n 0 3400.1n {vddl} 3600n {vddl} 3600.1n 0 5000n 0 5000.1n {vddl} 5200n {vddl} 5200.1n 0)
vcode3  scode3  0 pwl(0n 0 1200n 0 1200.1n {vddl} 1400n {vddl} 1400.1n 0 3600n 0 3600.1n {vddl} 3800n {vddl} 3800.1n 0 5200n 0 5200.1n {vddl} 5400n {vddl} 5400.1n 0)
vcode4  scode4  0 pwl(0n 0 1400n 0 1400.1n {vddl} 1600n {vddl} 1600.1n 0 3800n 0 3800.1n {vddl} 4000n {vddl} 4000.1n 0 5400n 0 5400.1n {vddl} 5600n {vddl} 5600.1n 0)
vcode5  scode5  0 pwl(0n 0 1000n 0 1000.1n {vddl} 1200n {vddl} 1200.1n 0 4000n 0 4000.1n {vddl} 4200n {vddl} 4200.1n 0 5600n 0 5600.1n {vddl} 5800n {vddl} 5800.1n 0)
vcode6  scode6  0 pwl(0n 0 600n 0 600.1n {vddl} 800n {vddl} 800.1n 0 4200n 0 4200.1n {vddl} 4400n {vddl} 4400.1n 0 5800n 0 5800.1n {vddl} 6000n {vddl} 6000.1n 0)
vcode7  scode7  0 pwl(0n 0 200n 0 200.1n {vddl} 400n {vddl} 400.1n 0 4400n 0 4400.1n {vddl} 4600n {vddl} 4600.1n 0 6000n 0 6000.1n {vddl})
vmoni   smoni   0 pwl(0n 0 3000n 0 3000.1n {vddl} 4600n {vddl} 4600.1n 0)
vmonq   smonq   0 pwl(0n 0 4600n 0 4600.1n {vddl})
vmonen  smonen  0 pwl(0n 0 1800n 0 1800.1n {vddl})
vswap  sswap  0 0

rpcode0  scode0  bcode0  50
xbcode0  lcode0  bcode0  vdl 0 sg13g2_buf_1
xlcode0  lcode0  code0 codeb0   vcc vdl 0 fq_lshift
rpcode1  scode1  bcode1  50
xbcode1  lcode1  bcode1  vdl 0 sg13g2_buf_1
xlcode1  lcode1  code1 codeb1   vcc vdl 0 fq_lshift
rpcode2  scode2  bcode2  50
xbcode2  lcode2  bcode2  vdl 0 sg13g2_buf_1
xlcode2  lcode2  code2 codeb2   vcc vdl 0 fq_lshift
rpcode3  scode3  bcode3  50
xbcode3  lcode3  bcode3  vdl 0 sg13g2_buf_1
xlcode3  lcode3  code3 codeb3   vcc vdl 0 fq_lshift
rpcode4  scode4  bcode4  50
xbcode4  lcode4  bcode4  vdl 0 sg13g2_buf_1
xlcode4  lcode4  code4 codeb4   vcc vdl 0 fq_lshift
rpcode5  scode5  bcode5  50
xbcode5  lcode5  bcode5  vdl 0 sg13g2_buf_1
xlcode5  lcode5  code5 codeb5   vcc vdl 0 fq_lshift
rpcode6  scode6  bcode6  50
xbcode6  lcode6  bcode6  vdl 0 sg13g2_buf_1
xlcode6  lcode6  code6 codeb6   vcc vdl 0 fq_lshift
rpcode7  scode7  bcode7  50
xbcode7  lcode7  bcode7  vdl 0 sg13g2_buf_1
xlcode7  lcode7  code7 codeb7   vcc vdl 0 fq_lshift
rpmoni   smoni   bmoni   50
xbmoni   lmoni   bmoni   vdl 0 sg13g2_buf_1
xlmoni   lmoni   moni monib     vcc vdl 0 fq_lshift
rpmonq   smonq   bmonq   50
xbmonq   lmonq   bmonq   vdl 0 sg13g2_buf_1
xlmonq   lmonq   monq monqb     vcc vdl 0 fq_lshift
rpmonen  smonen  bmonen  50
xbmonen  lmonen  bmonen  vdl 0 sg13g2_buf_1
xlmonen  lmonen  monen monenx   vcc vdl 0 fq_lshift
rpswap   sswap   bswap   50
xbswap   lswap   bswap   vdl 0 sg13g2_buf_1
xlswap   lswap   sw swb         vcc vdl 0 fq_lshift

* ---------------------------------------------------------------- blocks
xbias iref codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 monen
+     ia ib iac ibc ibvi ibvq ibti ibtq vcc 0 fq_bias
xswap ia ib iac ibc sw swb ctrli ctrlq cpi cpq vcc 0 fq_swap
xmux  cpi cpq moni monib monq monqb mon vcc 0 fq_monmux

* ---------------------------------------------------------------- stand-in loads
* VGA control core: D1 takes CTRL, D2 hangs from B2 held 0.54 V below VCC,
* emitters sunk by 1.05 I0. B1 carries its RF bypass capacitor.
vb2    b2     0 {vdd - 0.54}
vmi    ctrli  b1i 0
xd1i   b1i b1i ei 0 npn13G2 Nx=1
xd2i   b2  b2  ei 0 npn13G2 Nx=1
isi    ei  0  210u
xcbi   b1i 0  cap_cmim w=45u l=45u
vmq    ctrlq  b1q 0
xd1q   b1q b1q eq 0 npn13G2 Nx=1
xd2q   b2  b2  eq 0 npn13G2 Nx=1
isq    eq  0  210u
xcbq   b1q 0  cap_cmim w=45u l=45u

* tester holds MON
vmon   mon    0 1.8

* diodes of the VGA and S2D bias inputs
xdvi   ibvi ibvi 0 0 npn13G2 Nx=1
xdvq   ibvq ibvq 0 0 npn13G2 Nx=1
xdti   ibti ibti 0 0 npn13G2 Nx=1
xdtq   ibtq ibtq 0 0 npn13G2 Nx=1

.control
set num_threads=1
save i(vmi) i(vmq) i(vmon) v(ctrli) v(ctrlq) v(vcc) i(vdd)
tran 0.2n 6200n
compose cosw values 0.99880 0.98918 0.97003 0.94154 0.90399 0.85773 0.80321 0.74095
compose sinw values 0.04907 0.14673 0.24298 0.33689 0.42756 0.51410 0.59570 0.67156
compose normal values 0 7 1 6 2 5 3 4 0
let errw = vector(18)
let errt = vector(32)
let nt = 0
let errc = vector(16)
let errs = vector(18)
let headroom = vector(25)
let nw = 0

* normal mode, settling at half the dwell
let n = 0
while n < 9
  let k = normal[n]
  let tend = (n + 1) * 200e-9 - 2e-9
  let tmid = n * 200e-9 + 100e-9
  meas tran ii find i(vmi) at=$&tend
  meas tran iq find i(vmq) at=$&tend
  meas tran vi find v(ctrli) at=$&tend
  meas tran vq find v(ctrlq) at=$&tend
  meas tran ii_mid find i(vmi) at=$&tmid
  meas tran iq_mid find i(vmq) at=$&tmid
  let errw[nw] = 100 * (ii / 200e-6 / cosw[k] - 1)
  let errw[nw + 1] = 100 * (iq / 200e-6 / sinw[k] - 1)
  let nw = nw + 2
  let errs[2 * n] = 100 * (ii_mid / ii - 1)
  let errs[2 * n + 1] = 100 * (iq_mid / iq - 1)
  let headroom[n] = v(vcc)[0] - max(vi, vq)
  let n = n + 1
end

* test mode, copy against the current into D1
let n = 0
while n < 16
  let k = n - 8 * floor(n / 8)
  let tend = 3000e-9 + (n + 1) * 200e-9 - 2e-9
  meas tran ii find i(vmi) at=$&tend
  meas tran iq find i(vmq) at=$&tend
  meas tran im find i(vmon) at=$&tend
  meas tran vi find v(ctrli) at=$&tend
  meas tran vq find v(ctrlq) at=$&tend
  let errt[nt] = 100 * (ii / 200e-6 / cosw[k] - 1)
  let errt[nt + 1] = 100 * (iq / 200e-6 / sinw[k] - 1)
  let nt = nt + 2
  if n < 8
    let errc[n] = 100 * (im / ii - 1)
  else
    let errc[n] = 100 * (im / iq - 1)
  end
  let headroom[n + 9] = v(vcc)[0] - max(vi, vq)
  let n = n + 1
end

* figures
let code_weight_err_max_pct = vecmax(abs(errw))
let test_weight_err_max_pct = vecmax(abs(errt))
let code_settle_err_max_pct = vecmax(abs(errs))
let code_copy_err_max_pct = vecmax(abs(errc))
let ctrl_headroom_min_v = vecmin(headroom)
meas tran idd_normal avg i(vdd) from=0 to=1800n
meas tran idd_test avg i(vdd) from=3000n to=6200n
let idd_normal_ua = -1e6 * idd_normal
let idd_test_ua = -1e6 * idd_test
print code_weight_err_max_pct code_settle_err_max_pct
print test_weight_err_max_pct code_copy_err_max_pct
print ctrl_headroom_min_v idd_normal_ua idd_test_ua
.endc
.end
