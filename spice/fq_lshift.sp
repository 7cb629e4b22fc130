* ----------------------------------------------------------------------------
* fq_lshift.sp -- 1.2 V to 2.5 V level shifter, true and complement
* ----------------------------------------------------------------------------

.subckt fq_lshift A Y YB VCC VDDL GND

* input complement on VDDL
xpi     an     a       vddl  vddl sg13_lv_pmos w=1.12u    l=0.13u ng=1   as=0.381p    ad=0.381p    ps=2.92u    pd=2.92u $ as sg13g2_inv_1
xni     an     a       gnd   gnd  sg13_lv_nmos w=0.74u    l=0.13u ng=1   as=0.252p    ad=0.252p    ps=2.16u    pd=2.16u

* cross-coupled stage
* The pull-downs see only VDDL on their gates (1.08 V at ss_cold), so the
* PMOS loads are long and narrow to let them win.
xnl1    n1     a       gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u $ overpowers xpl1 at 1.08 V
xnl2    n2     an      gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u
xpl1    n1     n2      vcc   vcc  sg13_hv_pmos w=1.00u    l=1u    ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u $ weak load
xpl2    n2     n1      vcc   vcc  sg13_hv_pmos w=1.00u    l=1u    ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u

* output drivers
xpy     y      n1      vcc   vcc  sg13_hv_pmos w=8.00u    l=0.4u  ng=2   as=2.720p    ad=1.520p    ps=17.36u   pd=8.76u $ 1 ns into 0.6 pF of switch gates
xny     y      n1      gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u
xpyb    yb     n2      vcc   vcc  sg13_hv_pmos w=8.00u    l=0.4u  ng=2   as=2.720p    ad=1.520p    ps=17.36u   pd=8.76u
xnyb    yb     n2      gnd   gnd  sg13_hv_nmos w=4.00u    l=0.45u ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u

.ends fq_lshift
