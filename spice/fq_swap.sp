* ----------------------------------------------------------------------------
* fq_swap.sp -- I/Q exchange switch for main and copy currents
* ----------------------------------------------------------------------------

.subckt fq_swap IA IB IAC IBC SW SWB CTRLI CTRLQ CPI CPQ VCC GND

* main currents, SW low straight through
xsai    ctrli  sw      ia    vcc  sg13_hv_pmos w=100.00u  l=0.4u  ng=10  as=22.000p   ad=19.000p   ps=124.40u  pd=103.80u $ 20 mV at 200 uA
xsbq    ctrlq  sw      ib    vcc  sg13_hv_pmos w=100.00u  l=0.4u  ng=10  as=22.000p   ad=19.000p   ps=124.40u  pd=103.80u
xsaq    ctrlq  swb     ia    vcc  sg13_hv_pmos w=100.00u  l=0.4u  ng=10  as=22.000p   ad=19.000p   ps=124.40u  pd=103.80u
xsbi    ctrli  swb     ib    vcc  sg13_hv_pmos w=100.00u  l=0.4u  ng=10  as=22.000p   ad=19.000p   ps=124.40u  pd=103.80u

* copies
xsaci   cpi    sw      iac   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u $ 40 mV at 200 uA
xsbcq   cpq    sw      ibc   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u
xsacq   cpq    swb     iac   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u
xsbci   cpi    swb     ibc   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u

.ends fq_swap
