* ----------------------------------------------------------------------------
* fq_shifted_guess.inc -- Newton start of fq_shifted from its controls
* ----------------------------------------------------------------------------
* The PSP models carry no voltage limiting, so from the all-zero start an
* ideal current into a node that only off devices reach (IREF, the drain of
* every array device whose switch is off) throws Newton far out and it falls
* back to gmin stepping, about 900 iterations. At the cold and fast corners the
* HBTs fed by PMOS devices also run into the self-heating limit unless their
* Vbe starts within a few tens of millivolts. These guesses put each such node
* near its level for the state that c0 to c7, sw, pi, pq, me, mi and mq (each
* 0 or 1) select, at the supply vdd and the temperature tc. A deck sets tc
* from the run's temperature (alterparam tc = $temp) and resets the circuit
* for each state, because ngspice reads a nodeset only when it builds the
* circuit and holds it only in the first iterations.
.param tc = 27

* The fitted levels below take the supply as vdd where a node hangs from VCC,
* and the process as vp, the supply that the sign-off corners pair with the
* process of their logic supply vddl. At the four corners vp equals vdd; at a
* crossing of process and supply the two part.
.param vp = {2.5 + (vddl - 1.2)*0.125/0.12}
.param ma = {me*(mi*(1-sw) + mq*sw)}  mb = {me*(mi*sw + mq*(1-sw))}

* level-shifter outputs and their two halves
.nodeset v(xdut.nc0)={vdd*c0}  v(xdut.codeb0)={vdd*(1-c0)}  v(xdut.xls0.u)={vdd*c0}  v(xdut.xls0.v)={vdd*(1-c0)}
.nodeset v(xdut.nc1)={vdd*c1}  v(xdut.codeb1)={vdd*(1-c1)}  v(xdut.xls1.u)={vdd*c1}  v(xdut.xls1.v)={vdd*(1-c1)}
.nodeset v(xdut.nc2)={vdd*c2}  v(xdut.codeb2)={vdd*(1-c2)}  v(xdut.xls2.u)={vdd*c2}  v(xdut.xls2.v)={vdd*(1-c2)}
.nodeset v(xdut.nc3)={vdd*c3}  v(xdut.codeb3)={vdd*(1-c3)}  v(xdut.xls3.u)={vdd*c3}  v(xdut.xls3.v)={vdd*(1-c3)}
.nodeset v(xdut.nc4)={vdd*c4}  v(xdut.codeb4)={vdd*(1-c4)}  v(xdut.xls4.u)={vdd*c4}  v(xdut.xls4.v)={vdd*(1-c4)}
.nodeset v(xdut.nc5)={vdd*c5}  v(xdut.codeb5)={vdd*(1-c5)}  v(xdut.xls5.u)={vdd*c5}  v(xdut.xls5.v)={vdd*(1-c5)}
.nodeset v(xdut.nc6)={vdd*c6}  v(xdut.codeb6)={vdd*(1-c6)}  v(xdut.xls6.u)={vdd*c6}  v(xdut.xls6.v)={vdd*(1-c6)}
.nodeset v(xdut.nc7)={vdd*c7}  v(xdut.codeb7)={vdd*(1-c7)}  v(xdut.xls7.u)={vdd*c7}  v(xdut.xls7.v)={vdd*(1-c7)}
.nodeset v(xdut.sw)={vdd*sw}  v(xdut.swb)={vdd*(1-sw)}  v(xdut.xls8.u)={vdd*sw}  v(xdut.xls8.v)={vdd*(1-sw)}
.nodeset v(xdut.poli)={vdd*pi}  v(xdut.polib)={vdd*(1-pi)}  v(xdut.xls9.u)={vdd*pi}  v(xdut.xls9.v)={vdd*(1-pi)}
.nodeset v(xdut.polq)={vdd*pq}  v(xdut.polqb)={vdd*(1-pq)}  v(xdut.xls10.u)={vdd*pq}  v(xdut.xls10.v)={vdd*(1-pq)}
.nodeset v(xdut.monen)={vdd*me}  v(xdut.nc11)={vdd*(1-me)}  v(xdut.xls11.u)={vdd*me}  v(xdut.xls11.v)={vdd*(1-me)}
.nodeset v(xdut.moni)={vdd*mi}  v(xdut.monib)={vdd*(1-mi)}  v(xdut.xls12.u)={vdd*mi}  v(xdut.xls12.v)={vdd*(1-mi)}
.nodeset v(xdut.monq)={vdd*mq}  v(xdut.monqb)={vdd*(1-mq)}  v(xdut.xls13.u)={vdd*mq}  v(xdut.xls13.v)={vdd*(1-mq)}

* input complements and mirror gates of the level shifters; the gate of the
* conducting half sits lsa below VCC and the other lsi below it, fitted to
* vp and tc over the four corners within 7 mV. Without these the operating
* point takes 25 to 44 Newton iterations, with them 18 to 19.
.param lsa = {0.5599 + 0.1114*vp - 0.000735*(tc-27)}  lsi = {1.3801 - 0.4706*vp - 0.002538*(tc-27)}
.nodeset v(xdut.xls0.an)={vddl*(1-c0)}  v(xdut.xls0.du)={vdd-c0*lsa-(1-c0)*lsi}  v(xdut.xls0.dv)={vdd-(1-c0)*lsa-c0*lsi}
.nodeset v(xdut.xls1.an)={vddl*(1-c1)}  v(xdut.xls1.du)={vdd-c1*lsa-(1-c1)*lsi}  v(xdut.xls1.dv)={vdd-(1-c1)*lsa-c1*lsi}
.nodeset v(xdut.xls2.an)={vddl*(1-c2)}  v(xdut.xls2.du)={vdd-c2*lsa-(1-c2)*lsi}  v(xdut.xls2.dv)={vdd-(1-c2)*lsa-c2*lsi}
.nodeset v(xdut.xls3.an)={vddl*(1-c3)}  v(xdut.xls3.du)={vdd-c3*lsa-(1-c3)*lsi}  v(xdut.xls3.dv)={vdd-(1-c3)*lsa-c3*lsi}
.nodeset v(xdut.xls4.an)={vddl*(1-c4)}  v(xdut.xls4.du)={vdd-c4*lsa-(1-c4)*lsi}  v(xdut.xls4.dv)={vdd-(1-c4)*lsa-c4*lsi}
.nodeset v(xdut.xls5.an)={vddl*(1-c5)}  v(xdut.xls5.du)={vdd-c5*lsa-(1-c5)*lsi}  v(xdut.xls5.dv)={vdd-(1-c5)*lsa-c5*lsi}
.nodeset v(xdut.xls6.an)={vddl*(1-c6)}  v(xdut.xls6.du)={vdd-c6*lsa-(1-c6)*lsi}  v(xdut.xls6.dv)={vdd-(1-c6)*lsa-c6*lsi}
.nodeset v(xdut.xls7.an)={vddl*(1-c7)}  v(xdut.xls7.du)={vdd-c7*lsa-(1-c7)*lsi}  v(xdut.xls7.dv)={vdd-(1-c7)*lsa-c7*lsi}
.nodeset v(xdut.xls8.an)={vddl*(1-sw)}  v(xdut.xls8.du)={vdd-sw*lsa-(1-sw)*lsi}  v(xdut.xls8.dv)={vdd-(1-sw)*lsa-sw*lsi}
.nodeset v(xdut.xls9.an)={vddl*(1-pi)}  v(xdut.xls9.du)={vdd-pi*lsa-(1-pi)*lsi}  v(xdut.xls9.dv)={vdd-(1-pi)*lsa-pi*lsi}
.nodeset v(xdut.xls10.an)={vddl*(1-pq)}  v(xdut.xls10.du)={vdd-pq*lsa-(1-pq)*lsi}  v(xdut.xls10.dv)={vdd-(1-pq)*lsa-pq*lsi}
.nodeset v(xdut.xls11.an)={vddl*(1-me)}  v(xdut.xls11.du)={vdd-me*lsa-(1-me)*lsi}  v(xdut.xls11.dv)={vdd-(1-me)*lsa-me*lsi}
.nodeset v(xdut.xls12.an)={vddl*(1-mi)}  v(xdut.xls12.du)={vdd-mi*lsa-(1-mi)*lsi}  v(xdut.xls12.dv)={vdd-(1-mi)*lsa-mi*lsi}
.nodeset v(xdut.xls13.an)={vddl*(1-mq)}  v(xdut.xls13.du)={vdd-mq*lsa-(1-mq)*lsi}  v(xdut.xls13.dv)={vdd-(1-mq)*lsa-mq*lsi}

* reference and bias outputs, fitted to vdd and tc over the four corners
.nodeset v(iref)={2.1926-0.4581*vp-0.000119*(tc-27)}  v(xdut.xcore.xbias.mirror)={-2.1677+vdd+0.4543*vp+0.000406*(tc-27)}  v(xdut.xcore.xbias.cascode)={-3.5192+vdd+0.8068*vp+0.000321*(tc-27)}  v(xdut.xcore.xbias.refdrain)={-0.5165+vdd+0.0235*vp+0.000511*(tc-27)}
.nodeset v(xdut.xcore.xbias.mid0)={-0.6995+vdd+0.1182*vp-0.000101*(tc-27)}  v(xdut.xcore.xbias.mid1)={-0.6995+vdd+0.1182*vp-0.000101*(tc-27)}  v(xdut.xcore.xbias.mid2)={-0.6995+vdd+0.1182*vp-0.000101*(tc-27)}  v(xdut.xcore.xbias.mid3)={-0.6995+vdd+0.1182*vp-0.000101*(tc-27)}
.nodeset v(xdut.xcore.ibvi)={1.9929-0.3380*vp-0.001024*(tc-27)}  v(xdut.xcore.ibvq)={1.9929-0.3380*vp-0.001024*(tc-27)}  v(xdut.xcore.ibti)={1.6981-0.2513*vp-0.000911*(tc-27)}  v(xdut.xcore.ibtq)={1.6981-0.2513*vp-0.000911*(tc-27)}
.nodeset v(xdut.xcore.ia)={-0.1619+vdd-0.1541*vp+0.000111*(tc-27)}  v(xdut.xcore.ib)={-0.3134+vdd-0.1235*vp-0.000086*(tc-27)}  v(xdut.xcore.ctrli)={-0.2436+vdd-0.1277*vp+0.000088*(tc-27)}  v(xdut.xcore.ctrlq)={-0.3689+vdd-0.1053*vp-0.000103*(tc-27)}
.nodeset v(xdut.xcore.xbias.monenb)={vdd*(1-me)}

* array drains, the selected one below VCC and the others at it; a copy
* routed to MON sits a little above its 1.8 V, and the selected switch of the
* dump array holds its source a fixed level above its grounded gate
.nodeset v(xdut.xcore.xbias.da0)={vdd-0.45*c0}  v(xdut.xcore.xbias.db0)={vdd-0.7*c0}  v(xdut.xcore.xbias.dac0)={vdd-ma*c0*(vdd-1.93)}  v(xdut.xcore.xbias.dbc0)={vdd-mb*c0*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da1)={vdd-0.45*c1}  v(xdut.xcore.xbias.db1)={vdd-0.7*c1}  v(xdut.xcore.xbias.dac1)={vdd-ma*c1*(vdd-1.93)}  v(xdut.xcore.xbias.dbc1)={vdd-mb*c1*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da2)={vdd-0.45*c2}  v(xdut.xcore.xbias.db2)={vdd-0.7*c2}  v(xdut.xcore.xbias.dac2)={vdd-ma*c2*(vdd-1.93)}  v(xdut.xcore.xbias.dbc2)={vdd-mb*c2*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da3)={vdd-0.45*c3}  v(xdut.xcore.xbias.db3)={vdd-0.7*c3}  v(xdut.xcore.xbias.dac3)={vdd-ma*c3*(vdd-1.93)}  v(xdut.xcore.xbias.dbc3)={vdd-mb*c3*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da4)={vdd-0.45*c4}  v(xdut.xcore.xbias.db4)={vdd-0.7*c4}  v(xdut.xcore.xbias.dac4)={vdd-ma*c4*(vdd-1.93)}  v(xdut.xcore.xbias.dbc4)={vdd-mb*c4*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da5)={vdd-0.45*c5}  v(xdut.xcore.xbias.db5)={vdd-0.7*c5}  v(xdut.xcore.xbias.dac5)={vdd-ma*c5*(vdd-1.93)}  v(xdut.xcore.xbias.dbc5)={vdd-mb*c5*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da6)={vdd-0.45*c6}  v(xdut.xcore.xbias.db6)={vdd-0.7*c6}  v(xdut.xcore.xbias.dac6)={vdd-ma*c6*(vdd-1.93)}  v(xdut.xcore.xbias.dbc6)={vdd-mb*c6*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.da7)={vdd-0.45*c7}  v(xdut.xcore.xbias.db7)={vdd-0.7*c7}  v(xdut.xcore.xbias.dac7)={vdd-ma*c7*(vdd-1.93)}  v(xdut.xcore.xbias.dbc7)={vdd-mb*c7*(vdd-1.84)}
.nodeset v(xdut.xcore.xbias.dc0)={vdd-c0*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc1)={vdd-c1*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc2)={vdd-c2*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc3)={vdd-c3*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc4)={vdd-c4*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc5)={vdd-c5*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.dc6)={vdd-c6*(vdd-1.43)}
.nodeset v(xdut.xcore.xbias.sac)={vdd-ma*(vdd-1.90)}  v(xdut.xcore.xbias.sbc)={vdd-mb*(vdd-1.81)}

* copy path, parked at ground while the monitor is off, IAC and IBC a PMOS
* threshold above it behind the swap switches; in test mode the copy routed to
* MON sits just above its 1.8 V and the other one rises to VCC
.nodeset v(xdut.xcore.iac)={(1-me)*0.7 + ma*1.89 + (me-ma)*vdd}  v(xdut.xcore.ibc)={(1-me)*0.7 + mb*1.89 + (me-mb)*vdd}
.nodeset v(xdut.xcore.cpi)={me*(mi*1.85 + (1-mi)*vdd)}  v(xdut.xcore.cpq)={me*(mq*1.85 + (1-mq)*vdd)}

* midpoints of the monitor mux's park pairs: at ground unless MONQ opens the
* I pair's lower device, when each follows its copy output, the unrouted one
* only to an NMOS threshold below VCC
.nodeset v(xdut.xcore.xmux.pki)={mq*(vdd-0.71)}  v(xdut.xcore.xmux.pkq)={mq*1.80}

* VGA pair: the nodes that a PMOS device sets and the control cores
.nodeset v(xdut.xcore.xvga.cei)={-1.1173+vdd-0.0747*vp+0.001209*(tc-27)}  v(xdut.xcore.xvga.esti)={-1.2307+vdd-0.0586*vp+0.000870*(tc-27)}  v(xdut.xcore.xvga.ed1i)={-1.0779+vdd-0.0852*vp+0.001250*(tc-27)}  v(xdut.xcore.xvga.ed2i)={-1.1067+vdd-0.0776*vp+0.001221*(tc-27)}  v(xdut.xcore.xvga.b2i)={-0.3020+vdd-0.1233*vp-0.000053*(tc-27)}  v(xdut.xcore.xvga.pgi)={-2.2145+vdd+0.4601*vp+0.000337*(tc-27)}
.nodeset v(xdut.xcore.xvga.n1i)={2.6842-0.3371*vp-0.001009*(tc-27)}  v(xdut.xcore.xvga.vgi)={-2.0698+vdd+0.2886*vp+0.000855*(tc-27)}  v(xdut.xcore.xvga.sri)={-0.0796+vdd-0.2072*vp+0.000004*(tc-27)}  v(xdut.xcore.xvga.vbi)={1.7794-0.2843*vp-0.000021*(tc-27)}  v(xdut.xcore.xvga.cfi)={-1.0410+vdd+0.2881*vp-0.000271*(tc-27)}  v(xdut.xcore.xvga.cri)={1.8789-0.1349*vp-0.001034*(tc-27)}
.nodeset v(xdut.xcore.xvga.ceq)={-1.2126+vdd-0.0568*vp+0.001081*(tc-27)}  v(xdut.xcore.xvga.estq)={-1.3234+vdd-0.0423*vp+0.000740*(tc-27)}  v(xdut.xcore.xvga.ed1q)={-1.1889+vdd-0.0631*vp+0.001106*(tc-27)}  v(xdut.xcore.xvga.ed2q)={-1.1864+vdd-0.0639*vp+0.001110*(tc-27)}  v(xdut.xcore.xvga.b2q)={-0.3611+vdd-0.1075*vp-0.000087*(tc-27)}  v(xdut.xcore.xvga.pgq)={-2.2145+vdd+0.4601*vp+0.000337*(tc-27)}
.nodeset v(xdut.xcore.xvga.n1q)={2.6842-0.3371*vp-0.001009*(tc-27)}  v(xdut.xcore.xvga.vgq)={-2.0698+vdd+0.2886*vp+0.000855*(tc-27)}  v(xdut.xcore.xvga.srq)={-0.0796+vdd-0.2072*vp+0.000004*(tc-27)}  v(xdut.xcore.xvga.vbq)={1.7794-0.2843*vp-0.000021*(tc-27)}  v(xdut.xcore.xvga.cfq)={-1.0409+vdd+0.2881*vp-0.000270*(tc-27)}  v(xdut.xcore.xvga.crq)={1.8789-0.1349*vp-0.001034*(tc-27)}

.nodeset v(xdut.xcore.xvga.cbi)={-0.2436+vdd-0.1277*vp+0.000088*(tc-27)}  v(xdut.xcore.xvga.dci)={-0.1104+vdd+0.0325*vp-0.000116*(tc-27)}  v(xdut.xcore.xvga.e0i)={1.1306-0.2936*vp+0.000054*(tc-27)}  v(xdut.xcore.xvga.ehsi)={1.1048-0.2910*vp-0.000006*(tc-27)}  v(xdut.xcore.xvga.eini)={0.8162-0.2185*vp+0.000813*(tc-27)}
.nodeset v(xdut.xcore.xvga.epmi)={1.1290-0.2929*vp+0.000055*(tc-27)}  v(xdut.xcore.xvga.eri)={0.8669-0.2351*vp+0.000930*(tc-27)}  v(xdut.xcore.xvga.esi)={1.1276-0.2929*vp+0.000051*(tc-27)}  v(xdut.xcore.xvga.evgi)={1.1493-0.2944*vp+0.000109*(tc-27)}
.nodeset v(xdut.xcore.xvga.cbq)={-0.3689+vdd-0.1053*vp-0.000103*(tc-27)}  v(xdut.xcore.xvga.dcq)={-0.2980+vdd+0.0831*vp-0.000297*(tc-27)}  v(xdut.xcore.xvga.e0q)={1.1306-0.2936*vp+0.000054*(tc-27)}  v(xdut.xcore.xvga.ehsq)={1.1048-0.2910*vp-0.000006*(tc-27)}  v(xdut.xcore.xvga.einq)={0.8160-0.2185*vp+0.000812*(tc-27)}
.nodeset v(xdut.xcore.xvga.epmq)={1.1290-0.2929*vp+0.000055*(tc-27)}  v(xdut.xcore.xvga.erq)={0.8669-0.2351*vp+0.000930*(tc-27)}  v(xdut.xcore.xvga.esq)={1.1276-0.2929*vp+0.000051*(tc-27)}  v(xdut.xcore.xvga.evgq)={1.1493-0.2944*vp+0.000109*(tc-27)}

* VGA outputs, quads and quadrature outputs
.nodeset v(xdut.xcore.outi)={-0.7765+vdd+0.2155*vp-0.000733*(tc-27)}  v(xdut.xcore.outq)={-0.4548+vdd+0.1271*vp-0.000424*(tc-27)}  v(xdut.xcore.outp)={-0.9380+vdd+0.2099*vp+0.000495*(tc-27)}
.nodeset v(xdut.xcore.outn)={-0.9319+vdd+0.2138*vp+0.000476*(tc-27)}  v(xdut.xcore.qi)={0.5968-0.1595*vp+0.000596*(tc-27)}  v(xdut.xcore.qq)={0.5966-0.1595*vp+0.000596*(tc-27)}

* S2D stages: polarity bases and the split pair
.nodeset v(xdut.xcore.xs2di.high)={0.845*vdd}  v(xdut.xcore.xs2di.low)={0.726*vdd}  v(xdut.xcore.xs2di.basea)={vdd*(0.845-0.119*pi)}  v(xdut.xcore.xs2di.baseb)={vdd*(0.726+0.119*pi)}
.nodeset v(xdut.xcore.xs2di.base1)=1.1  v(xdut.xcore.xs2di.base2)=1.1  v(xdut.xcore.xs2di.brep)=1.1  v(xdut.xcore.xs2di.coll1)={vdd-1.3}  v(xdut.xcore.xs2di.coll2)={vdd-1.3}  v(xdut.xcore.xs2di.tail)=0.13
.nodeset v(xdut.xcore.xs2dq.high)={0.845*vdd}  v(xdut.xcore.xs2dq.low)={0.726*vdd}  v(xdut.xcore.xs2dq.basea)={vdd*(0.845-0.119*pq)}  v(xdut.xcore.xs2dq.baseb)={vdd*(0.726+0.119*pq)}
.nodeset v(xdut.xcore.xs2dq.base1)=1.1  v(xdut.xcore.xs2dq.base2)=1.1  v(xdut.xcore.xs2dq.brep)=1.1  v(xdut.xcore.xs2dq.coll1)={vdd-1.3}  v(xdut.xcore.xs2dq.coll2)={vdd-1.3}  v(xdut.xcore.xs2dq.tail)=0.13

* HBT thermal nodes, written by make from the netlists simulated
.include build/guess/fq_shifted_thermal.inc
