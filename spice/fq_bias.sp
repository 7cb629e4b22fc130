* ----------------------------------------------------------------------------
* fq_bias.sp -- cosine and sine mirror arrays with bias outputs
* ----------------------------------------------------------------------------

.subckt fq_bias IREF CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 CODEB6 CODEB7
+ MONEN IA IB IAC IBC IBVI IBVQ IBTI IBTQ VCC GND

* -------- reference ---------------------------------------------------------

* input mirror
xnin    iref   iref    gnd   gnd  sg13_hv_nmos w=40.00u   l=4u    ng=4   as=10.600p   ad=7.600p    ps=62.12u   pd=41.52u $ long for matching
xnsink  cascode iref    gnd   gnd  sg13_hv_nmos w=80.00u   l=4u    ng=8   as=18.200p   ad=15.200p   ps=103.64u  pd=83.04u $ twice xnin

* PMOS reference
* The rppd drop puts the reference drain about 0.45 V below VCC, near the array
* drains, so the arrays copy without the usual diode Vds error and no cascode.
xpref   refdrain mirror  vcc   vcc  sg13_hv_pmos w=400.00u  l=4u    ng=40  as=79.000p   ad=76.000p   ps=435.80u  pd=415.20u $ full scale, 200 uA for gm
xrshift refdrain mirror  gnd rppd w=4u l=44u b=0 $ about 0.6 V at 200 uA
xrcasc  mirror   cascode gnd rppd w=4u l=36u b=0 $ cascode drain level equal to refdrain

* -------- bias outputs ------------------------------------------------------

* ibvi
xpo0    mid0   mirror  vcc   vcc  sg13_hv_pmos w=200.00u  l=4u    ng=20  as=41.000p   ad=38.000p   ps=228.20u  pd=207.60u $ half of xpref
xpc0    ibvi   cascode mid0  vcc  sg13_hv_pmos w=20.00u   l=0.4u  ng=2   as=6.800p    ad=3.800p    ps=41.36u   pd=20.76u $ cascode, small Vsg

* ibvq
xpo1    mid1   mirror  vcc   vcc  sg13_hv_pmos w=200.00u  l=4u    ng=20  as=41.000p   ad=38.000p   ps=228.20u  pd=207.60u $ half of xpref
xpc1    ibvq   cascode mid1  vcc  sg13_hv_pmos w=20.00u   l=0.4u  ng=2   as=6.800p    ad=3.800p    ps=41.36u   pd=20.76u $ cascode, small Vsg

* ibti
xpo2    mid2   mirror  vcc   vcc  sg13_hv_pmos w=200.00u  l=4u    ng=20  as=41.000p   ad=38.000p   ps=228.20u  pd=207.60u $ half of xpref
xpc2    ibti   cascode mid2  vcc  sg13_hv_pmos w=20.00u   l=0.4u  ng=2   as=6.800p    ad=3.800p    ps=41.36u   pd=20.76u $ cascode, small Vsg

* ibtq
xpo3    mid3   mirror  vcc   vcc  sg13_hv_pmos w=200.00u  l=4u    ng=20  as=41.000p   ad=38.000p   ps=228.20u  pd=207.60u $ half of xpref
xpc3    ibtq   cascode mid3  vcc  sg13_hv_pmos w=20.00u   l=0.4u  ng=2   as=6.800p    ad=3.800p    ps=41.36u   pd=20.76u $ cascode, small Vsg

* -------- array A, cosine ---------------------------------------------------
* Arrays A, B, balance and both copies are to be drawn as one common-centroid
* block, with a dummy finger at each end of every row (not in this netlist).

xma0    da0    mirror  vcc   vcc  sg13_hv_pmos w=399.52u  l=4u    ng=40  as=78.905p   ad=75.909p   ps=435.30u  pd=414.72u $ 0.99880 I0
xma1    da1    mirror  vcc   vcc  sg13_hv_pmos w=395.67u  l=4u    ng=40  as=78.145p   ad=75.177p   ps=431.25u  pd=410.87u $ 0.98918 I0
xma2    da2    mirror  vcc   vcc  sg13_hv_pmos w=388.01u  l=4u    ng=39  as=75.214p   ad=75.214p   ps=413.08u  pd=413.08u $ 0.97003 I0
xma3    da3    mirror  vcc   vcc  sg13_hv_pmos w=376.62u  l=4u    ng=38  as=74.531p   ad=71.558p   ps=411.48u  pd=391.06u $ 0.94154 I0
xma4    da4    mirror  vcc   vcc  sg13_hv_pmos w=361.60u  l=4u    ng=37  as=70.170p   ad=70.170p   ps=385.73u  pd=385.73u $ 0.90399 I0
xma5    da5    mirror  vcc   vcc  sg13_hv_pmos w=343.09u  l=4u    ng=35  as=66.657p   ad=66.657p   ps=366.49u  pd=366.49u $ 0.85773 I0
xma6    da6    mirror  vcc   vcc  sg13_hv_pmos w=321.28u  l=4u    ng=33  as=62.504p   ad=62.504p   ps=343.86u  pd=343.86u $ 0.80321 I0
xma7    da7    mirror  vcc   vcc  sg13_hv_pmos w=296.38u  l=4u    ng=30  as=59.276p   ad=56.312p   ps=328.14u  pd=307.78u $ 0.74095 I0

* code switches
xsa0    ia     codeb0  da0   vcc  sg13_hv_pmos w=99.90u   l=0.4u  ng=10  as=21.978p   ad=18.981p   ps=124.28u  pd=103.70u $ width follows weight, 20 mV
xsa1    ia     codeb1  da1   vcc  sg13_hv_pmos w=98.90u   l=0.4u  ng=10  as=21.758p   ad=18.791p   ps=123.08u  pd=102.70u
xsa2    ia     codeb2  da2   vcc  sg13_hv_pmos w=97.00u   l=0.4u  ng=10  as=21.340p   ad=18.430p   ps=120.80u  pd=100.80u
xsa3    ia     codeb3  da3   vcc  sg13_hv_pmos w=94.20u   l=0.4u  ng=10  as=20.724p   ad=17.898p   ps=117.44u  pd=98.00u
xsa4    ia     codeb4  da4   vcc  sg13_hv_pmos w=90.40u   l=0.4u  ng=10  as=19.888p   ad=17.176p   ps=112.88u  pd=94.20u
xsa5    ia     codeb5  da5   vcc  sg13_hv_pmos w=85.80u   l=0.4u  ng=9   as=17.732p   ad=17.732p   ps=99.05u   pd=99.05u
xsa6    ia     codeb6  da6   vcc  sg13_hv_pmos w=80.30u   l=0.4u  ng=9   as=16.595p   ad=16.595p   ps=92.94u   pd=92.94u
xsa7    ia     codeb7  da7   vcc  sg13_hv_pmos w=74.10u   l=0.4u  ng=8   as=16.858p   ad=14.079p   ps=96.27u   pd=77.14u

* -------- array B, sine -----------------------------------------------------

xmb0    db0    mirror  vcc   vcc  sg13_hv_pmos w=19.63u   l=4u    ng=2   as=6.674p    ad=3.730p    ps=40.62u   pd=20.39u $ 0.04907 I0
xmb1    db1    mirror  vcc   vcc  sg13_hv_pmos w=58.69u   l=4u    ng=6   as=14.086p   ad=11.151p   ps=81.13u   pd=60.97u $ 0.14673 I0
xmb2    db2    mirror  vcc   vcc  sg13_hv_pmos w=97.19u   l=4u    ng=10  as=21.382p   ad=18.466p   ps=121.03u  pd=100.99u $ 0.24298 I0
xmb3    db3    mirror  vcc   vcc  sg13_hv_pmos w=134.76u  l=4u    ng=14  as=28.492p   ad=25.604p   ps=159.93u  pd=140.08u $ 0.33689 I0
xmb4    db4    mirror  vcc   vcc  sg13_hv_pmos w=171.02u  l=4u    ng=18  as=35.344p   ad=32.494p   ps=197.46u  pd=177.86u $ 0.42756 I0
xmb5    db5    mirror  vcc   vcc  sg13_hv_pmos w=205.64u  l=4u    ng=21  as=40.540p   ad=40.540p   ps=223.71u  pd=223.71u $ 0.51410 I0
xmb6    db6    mirror  vcc   vcc  sg13_hv_pmos w=238.28u  l=4u    ng=24  as=48.252p   ad=45.273p   ps=267.86u  pd=247.40u $ 0.59570 I0
xmb7    db7    mirror  vcc   vcc  sg13_hv_pmos w=268.62u  l=4u    ng=27  as=52.530p   ad=52.530p   ps=289.13u  pd=289.13u $ 0.67156 I0

* code switches
xsb0    ib     codeb0  db0   vcc  sg13_hv_pmos w=4.90u    l=0.4u  ng=1   as=1.666p    ad=1.666p    ps=10.48u   pd=10.48u $ width follows weight, 20 mV
xsb1    ib     codeb1  db1   vcc  sg13_hv_pmos w=14.70u   l=0.4u  ng=2   as=4.998p    ad=2.793p    ps=30.76u   pd=15.46u
xsb2    ib     codeb2  db2   vcc  sg13_hv_pmos w=24.30u   l=0.4u  ng=3   as=5.832p    ad=5.832p    ps=33.84u   pd=33.84u
xsb3    ib     codeb3  db3   vcc  sg13_hv_pmos w=33.70u   l=0.4u  ng=4   as=8.931p    ad=6.403p    ps=52.67u   pd=35.22u
xsb4    ib     codeb4  db4   vcc  sg13_hv_pmos w=42.80u   l=0.4u  ng=5   as=9.416p    ad=9.416p    ps=53.56u   pd=53.56u
xsb5    ib     codeb5  db5   vcc  sg13_hv_pmos w=51.40u   l=0.4u  ng=6   as=12.336p   ad=9.766p    ps=71.41u   pd=53.68u
xsb6    ib     codeb6  db6   vcc  sg13_hv_pmos w=59.60u   l=0.4u  ng=6   as=14.304p   ad=11.324p   ps=82.35u   pd=61.88u
xsb7    ib     codeb7  db7   vcc  sg13_hv_pmos w=67.20u   l=0.4u  ng=7   as=14.208p   ad=14.208p   ps=79.76u   pd=79.76u

* -------- balance array -----------------------------------------------------
* The selected balance device tops the selected A and B pair up to a constant
* total width. A code change then moves no net channel charge onto the mirror
* gate line, which carries about 190 pF and recovers with a 150 ns time constant.

xmc0    dc0    mirror  vcc   vcc  sg13_hv_pmos w=145.86u  l=4u    ng=15  as=29.172p   ad=29.172p   ps=161.58u  pd=161.58u $ 0.36465 I0
xmc1    dc1    mirror  vcc   vcc  sg13_hv_pmos w=110.64u  l=4u    ng=12  as=23.788p   ad=21.022p   ps=134.24u  pd=115.20u $ 0.27660 I0
xmc2    dc2    mirror  vcc   vcc  sg13_hv_pmos w=79.80u   l=4u    ng=8   as=18.155p   ad=15.162p   ps=103.39u  pd=82.84u $ 0.19950 I0
xmc3    dc3    mirror  vcc   vcc  sg13_hv_pmos w=53.63u   l=4u    ng=6   as=12.871p   ad=10.190p   ps=74.39u   pd=55.91u $ 0.13408 I0
xmc4    dc4    mirror  vcc   vcc  sg13_hv_pmos w=32.39u   l=4u    ng=4   as=8.583p    ad=6.154p    ps=50.70u   pd=33.91u $ 0.08097 I0
xmc5    dc5    mirror  vcc   vcc  sg13_hv_pmos w=16.27u   l=4u    ng=2   as=5.532p    ad=3.091p    ps=33.90u   pd=17.03u $ 0.04068 I0
xmc6    dc6    mirror  vcc   vcc  sg13_hv_pmos w=5.44u    l=4u    ng=1   as=1.850p    ad=1.850p    ps=11.56u   pd=11.56u $ 0.01360 I0

* code switches, drained to ground
xsc0    gnd    codeb0  dc0   vcc  sg13_hv_pmos w=7.30u    l=0.4u  ng=1   as=2.482p    ad=2.482p    ps=15.28u   pd=15.28u $ stays saturated into ground
xsc1    gnd    codeb1  dc1   vcc  sg13_hv_pmos w=5.50u    l=0.4u  ng=1   as=1.870p    ad=1.870p    ps=11.68u   pd=11.68u
xsc2    gnd    codeb2  dc2   vcc  sg13_hv_pmos w=4.00u    l=0.4u  ng=1   as=1.360p    ad=1.360p    ps=8.68u    pd=8.68u
xsc3    gnd    codeb3  dc3   vcc  sg13_hv_pmos w=2.70u    l=0.4u  ng=1   as=0.918p    ad=0.918p    ps=6.08u    pd=6.08u
xsc4    gnd    codeb4  dc4   vcc  sg13_hv_pmos w=2.00u    l=0.4u  ng=1   as=0.680p    ad=0.680p    ps=4.68u    pd=4.68u
xsc5    gnd    codeb5  dc5   vcc  sg13_hv_pmos w=2.00u    l=0.4u  ng=1   as=0.680p    ad=0.680p    ps=4.68u    pd=4.68u
xsc6    gnd    codeb6  dc6   vcc  sg13_hv_pmos w=2.00u    l=0.4u  ng=1   as=0.680p    ad=0.680p    ps=4.68u    pd=4.68u

* -------- copy arrays -------------------------------------------------------

* copy of A
xmac0   dac0   mirror  vcc   vcc  sg13_hv_pmos w=399.52u  l=4u    ng=40  as=78.905p   ad=75.909p   ps=435.30u  pd=414.72u $ 0.99880 I0
xmac1   dac1   mirror  vcc   vcc  sg13_hv_pmos w=395.67u  l=4u    ng=40  as=78.145p   ad=75.177p   ps=431.25u  pd=410.87u $ 0.98918 I0
xmac2   dac2   mirror  vcc   vcc  sg13_hv_pmos w=388.01u  l=4u    ng=39  as=75.214p   ad=75.214p   ps=413.08u  pd=413.08u $ 0.97003 I0
xmac3   dac3   mirror  vcc   vcc  sg13_hv_pmos w=376.62u  l=4u    ng=38  as=74.531p   ad=71.558p   ps=411.48u  pd=391.06u $ 0.94154 I0
xmac4   dac4   mirror  vcc   vcc  sg13_hv_pmos w=361.60u  l=4u    ng=37  as=70.170p   ad=70.170p   ps=385.73u  pd=385.73u $ 0.90399 I0
xmac5   dac5   mirror  vcc   vcc  sg13_hv_pmos w=343.09u  l=4u    ng=35  as=66.657p   ad=66.657p   ps=366.49u  pd=366.49u $ 0.85773 I0
xmac6   dac6   mirror  vcc   vcc  sg13_hv_pmos w=321.28u  l=4u    ng=33  as=62.504p   ad=62.504p   ps=343.86u  pd=343.86u $ 0.80321 I0
xmac7   dac7   mirror  vcc   vcc  sg13_hv_pmos w=296.38u  l=4u    ng=30  as=59.276p   ad=56.312p   ps=328.14u  pd=307.78u $ 0.74095 I0

xsac0   sac    codeb0  dac0  vcc  sg13_hv_pmos w=49.90u   l=0.4u  ng=5   as=10.978p   ad=10.978p   ps=62.08u   pd=62.08u $ width follows weight, 40 mV
xsac1   sac    codeb1  dac1  vcc  sg13_hv_pmos w=49.50u   l=0.4u  ng=5   as=10.890p   ad=10.890p   ps=61.60u   pd=61.60u
xsac2   sac    codeb2  dac2  vcc  sg13_hv_pmos w=48.50u   l=0.4u  ng=5   as=10.670p   ad=10.670p   ps=60.40u   pd=60.40u
xsac3   sac    codeb3  dac3  vcc  sg13_hv_pmos w=47.10u   l=0.4u  ng=5   as=10.362p   ad=10.362p   ps=58.72u   pd=58.72u
xsac4   sac    codeb4  dac4  vcc  sg13_hv_pmos w=45.20u   l=0.4u  ng=5   as=9.944p    ad=9.944p    ps=56.44u   pd=56.44u
xsac5   sac    codeb5  dac5  vcc  sg13_hv_pmos w=42.90u   l=0.4u  ng=5   as=9.438p    ad=9.438p    ps=53.68u   pd=53.68u
xsac6   sac    codeb6  dac6  vcc  sg13_hv_pmos w=40.20u   l=0.4u  ng=5   as=8.844p    ad=8.844p    ps=50.44u   pd=50.44u
xsac7   sac    codeb7  dac7  vcc  sg13_hv_pmos w=37.00u   l=0.4u  ng=4   as=9.805p    ad=7.030p    ps=57.62u   pd=38.52u

* copy of B
xmbc0   dbc0   mirror  vcc   vcc  sg13_hv_pmos w=19.63u   l=4u    ng=2   as=6.674p    ad=3.730p    ps=40.62u   pd=20.39u $ 0.04907 I0
xmbc1   dbc1   mirror  vcc   vcc  sg13_hv_pmos w=58.69u   l=4u    ng=6   as=14.086p   ad=11.151p   ps=81.13u   pd=60.97u $ 0.14673 I0
xmbc2   dbc2   mirror  vcc   vcc  sg13_hv_pmos w=97.19u   l=4u    ng=10  as=21.382p   ad=18.466p   ps=121.03u  pd=100.99u $ 0.24298 I0
xmbc3   dbc3   mirror  vcc   vcc  sg13_hv_pmos w=134.76u  l=4u    ng=14  as=28.492p   ad=25.604p   ps=159.93u  pd=140.08u $ 0.33689 I0
xmbc4   dbc4   mirror  vcc   vcc  sg13_hv_pmos w=171.02u  l=4u    ng=18  as=35.344p   ad=32.494p   ps=197.46u  pd=177.86u $ 0.42756 I0
xmbc5   dbc5   mirror  vcc   vcc  sg13_hv_pmos w=205.64u  l=4u    ng=21  as=40.540p   ad=40.540p   ps=223.71u  pd=223.71u $ 0.51410 I0
xmbc6   dbc6   mirror  vcc   vcc  sg13_hv_pmos w=238.28u  l=4u    ng=24  as=48.252p   ad=45.273p   ps=267.86u  pd=247.40u $ 0.59570 I0
xmbc7   dbc7   mirror  vcc   vcc  sg13_hv_pmos w=268.62u  l=4u    ng=27  as=52.530p   ad=52.530p   ps=289.13u  pd=289.13u $ 0.67156 I0

xsbc0   sbc    codeb0  dbc0  vcc  sg13_hv_pmos w=2.50u    l=0.4u  ng=1   as=0.850p    ad=0.850p    ps=5.68u    pd=5.68u $ width follows weight, 40 mV
xsbc1   sbc    codeb1  dbc1  vcc  sg13_hv_pmos w=7.30u    l=0.4u  ng=1   as=2.482p    ad=2.482p    ps=15.28u   pd=15.28u
xsbc2   sbc    codeb2  dbc2  vcc  sg13_hv_pmos w=12.10u   l=0.4u  ng=2   as=4.114p    ad=2.299p    ps=25.56u   pd=12.86u
xsbc3   sbc    codeb3  dbc3  vcc  sg13_hv_pmos w=16.80u   l=0.4u  ng=2   as=5.712p    ad=3.192p    ps=34.96u   pd=17.56u
xsbc4   sbc    codeb4  dbc4  vcc  sg13_hv_pmos w=21.40u   l=0.4u  ng=3   as=5.136p    ad=5.136p    ps=29.97u   pd=29.97u
xsbc5   sbc    codeb5  dbc5  vcc  sg13_hv_pmos w=25.70u   l=0.4u  ng=3   as=6.168p    ad=6.168p    ps=35.71u   pd=35.71u
xsbc6   sbc    codeb6  dbc6  vcc  sg13_hv_pmos w=29.80u   l=0.4u  ng=3   as=7.152p    ad=7.152p    ps=41.17u   pd=41.17u
xsbc7   sbc    codeb7  dbc7  vcc  sg13_hv_pmos w=33.60u   l=0.4u  ng=4   as=8.904p    ad=6.384p    ps=52.52u   pd=35.12u

* copy enable
xsac    iac    monenb  sac   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u $ 40 mV at 200 uA
xsbc    ibc    monenb  sbc   vcc  sg13_hv_pmos w=50.00u   l=0.4u  ng=5   as=11.000p   ad=11.000p   ps=62.20u   pd=62.20u $ equal to xsac
xpen    monenb monen   vcc   vcc  sg13_hv_pmos w=2.00u    l=0.4u  ng=1   as=0.680p    ad=0.680p    ps=4.68u    pd=4.68u $ two gates, slow edge is fine
xnen    monenb monen   gnd   gnd  sg13_hv_nmos w=1.00u    l=0.45u ng=1   as=0.340p    ad=0.340p    ps=2.68u    pd=2.68u

.ends fq_bias
