fq_qgen DC block, VGA input currents with DC on RFIN
* ----------------------------------------------------------------------------
* fq_qgen_dcblock.sp -- RFIN DC level against the VGA inputs
* ----------------------------------------------------------------------------
.option warn=1

* -------- source and device -------------------------------------------------
vsrc    src   0     dc 0
rsrc    src   RFIN  50
xdut    RFIN  QI    QQ    0    fq_qgen

* -------- VGA input stand-ins -----------------------------------------------
* Each input transistor pushes 2.0 mA into its emitter choke, 25 ohm at DC,
* so the emitter rests at 0.05 V.
iei     0     QI    2m
ieq     0     QQ    2m
vmi     QI    chi   0
vmq     QQ    chq   0
rchi    chi   0     25
rchq    chq   0     25

.control
set noaskquit
op
let ich_i0 = i(vmi)
let ich_q0 = i(vmq)
alter vsrc dc = 1
op
let ich_i1  = i(vmi)
let ich_q1  = i(vmq)
let vqi_mv  = 1000*v(QI)
let vqq_mv  = 1000*v(QQ)
let iqi_ma  = 1000*ich_i1
let iqq_ma  = 1000*ich_q1
let iq_err  = 100*abs(ich_i1/ich_q1 - 1)
let shift   = 100*abs(ich_i1/op1.ich_i0 - 1)
echo "qgen_dc_vqi_mv = $&vqi_mv"
echo "qgen_dc_vqq_mv = $&vqq_mv"
echo "qgen_dc_choke_i_ma = $&iqi_ma"
echo "qgen_dc_choke_q_ma = $&iqq_ma"
echo "qgen_dc_iq_mismatch_pct = $&iq_err"
echo "qgen_dc_shift_pct = $&shift"
.endc
.end
