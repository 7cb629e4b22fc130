* ----------------------------------------------------------------------------
* fq_lshift.sp -- 1.2 V to 2.5 V level shifter, true and complement
* ----------------------------------------------------------------------------

.subckt fq_lshift A Y YB VCC VDDL GND

* input complement on VDDL
xpi     an     a       vddl  vddl sg13_lv_pmos w=1.12u    l=0.13u ng=1   as=0.381p    ad=0.381p    ps=2.92u    pd=2.92u $ as sg13g2_inv_1
xni     an     a       gnd   gnd  sg13_lv_nmos w=0.74u    l=0.13u ng=1   as=0.252p    ad=0.252p    ps=2.16u    pd=2.16u

* true half, u high when A is high
* Each half is a mirror pulled up from its own reference branch, with no
* cross-coupling, so the cell holds no latch that an operating point has to
* resolve. The reference branch of the active half carries the standing current.
xm1     du     a       gnd   gnd  sg13_hv_nmos w=1.00u    l=8u    ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ 1 to 5 uA standing, VDDL on the gate
xmp1    du     du      vcc   vcc  sg13_hv_pmos w=1.00u    l=0.5u  ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ mirror reference, short for a fast gate line
xmp2    u      du      vcc   vcc  sg13_hv_pmos w=4.00u    l=0.5u  ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u $ 4 x reference, slow rise is the make edge
xm2     u      an      gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u $ fast fall is the break edge, wins over xmp2
xnd     u      v       gnd   gnd  sg13_hv_nmos w=1.00u    l=1u    ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ holds u low while v is high, also without VDDL

* complement half, v high when A is low
xm3     dv     an      gnd   gnd  sg13_hv_nmos w=1.00u    l=8u    ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ equal to xm1
xmp3    dv     dv      vcc   vcc  sg13_hv_pmos w=1.00u    l=0.5u  ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ equal to xmp1
xmp4    v      dv      vcc   vcc  sg13_hv_pmos w=4.00u    l=0.5u  ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u $ equal to xmp2
xm4     v      a       gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u $ equal to xm2
xpu     v      vddl    vcc   vcc  sg13_hv_pmos w=0.30u    l=10u   ng=1   as=0.102p    ad=0.102p    ps=1.28u    pd=1.28u $ weak, pulls v high while VDDL is off

* output drivers
* Y and YB rise on the fast pull-downs and fall on the slow mirrors, so the
* PMOS switches that they gate break before they make.
xpy     y      v       vcc   vcc  sg13_hv_pmos w=8.00u    l=0.4u  ng=2   as=2.720p    ad=1.520p    ps=17.36u   pd=8.76u $ 1 ns into 0.6 pF of switch gates
xny     y      v       gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u
xpyb    yb     u       vcc   vcc  sg13_hv_pmos w=8.00u    l=0.4u  ng=2   as=2.720p    ad=1.520p    ps=17.36u   pd=8.76u
xnyb    yb     u       gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u

.ends fq_lshift
