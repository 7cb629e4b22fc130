fq_balun differential load and common-mode rejection
* ----------------------------------------------------------------------------
* fq_balun_cm.sp -- balun driven by stand-in quad currents
* ----------------------------------------------------------------------------
.option warn=1

* -------- supply and device -------------------------------------------------
vcc     VCC   0     {vdd}
xdut    OUTP  OUTN  RFOUT VCC  0    fq_balun
rload   RFOUT 0     50

* -------- quad stand-ins ----------------------------------------------------
* Two quads hang on each node: 3.8 mA of DC and about 21 fF of collector
* capacitance, plus the wire load of fq_core.
iqp     OUTP  0     dc 3.8m ac 0.5
iqn     OUTN  0     dc 3.8m ac 0.5 180
xcqp    OUTP  0     cparasitic c=21f
xcqn    OUTN  0     cparasitic c=21f
xwop    OUTP  0     cparasitic c=25f
xwon    OUTN  0     cparasitic c=25f

.control
set noaskquit
save OUTP OUTN RFOUT
op
let vp = v(OUTP)
let vn = v(OUTN)
echo "balun_dc_outp_v = $&vp"
echo "balun_dc_outn_v = $&vn"

* differential drive, 0.5 A out of OUTP and into OUTN (1 A differential)
ac lin 41 13.5e9 15.5e9
let zt    = mag(v(RFOUT))
let zdm   = mag(v(OUTP) - v(OUTN))/0.5
let rdm   = real(v(OUTN) - v(OUTP))/0.5
let ztdb  = db(zt)

* common-mode drive, 0.5 A out of each node (0.5 A common mode)
alter iqn ac = 0.5
alter iqn acphase = 0
ac lin 41 13.5e9 15.5e9
let rej    = ac1.ztdb - db(2*v(RFOUT))
let rejmin = vecmin(rej)
let ztmin  = vecmin(ac1.zt)
let ztmax  = vecmax(ac1.zt)
let zdmmin = vecmin(ac1.zdm)
let zdmmax = vecmax(ac1.zdm)
let zdmmid = ac1.zdm[20]
let rdmmid = ac1.rdm[20]
let ztmid  = ac1.zt[20]
echo "balun_transimpedance_min_ohm = $&ztmin"
echo "balun_transimpedance_max_ohm = $&ztmax"
echo "balun_transimpedance_14g5_ohm = $&ztmid"
echo "balun_zdiff_min_ohm = $&zdmmin"
echo "balun_zdiff_max_ohm = $&zdmmax"
echo "balun_zdiff_14g5_ohm = $&zdmmid"
echo "balun_rdiff_14g5_ohm = $&rdmmid"
echo "balun_cm_rejection_db = $&rejmin"
.endc
.end
