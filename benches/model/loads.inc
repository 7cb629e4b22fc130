* ----------------------------------------------------------------------------
* loads.inc -- core blocks behind the quadrature generator
* ----------------------------------------------------------------------------
* The blocks of fq_core other than fq_qgen, placed at the top level of the
* block decks with the instance and net names of fq_core, so that the start
* levels of benches/fq_shifted_guess.inc apply with the core's prefix taken
* off. QI and QQ are left for the deck to drive.

* controls at the level-shifter outputs, each 0 or 1 from c0 to c7, sw, pi, pq;
* the shifters' outputs swing rail to rail, so static rails stand for them here
vcb0   codeb0 0  dc {(1 - c0)*vdd}
vcb1   codeb1 0  dc {(1 - c1)*vdd}
vcb2   codeb2 0  dc {(1 - c2)*vdd}
vcb3   codeb3 0  dc {(1 - c3)*vdd}
vcb4   codeb4 0  dc {(1 - c4)*vdd}
vcb5   codeb5 0  dc {(1 - c5)*vdd}
vcb6   codeb6 0  dc {(1 - c6)*vdd}
vcb7   codeb7 0  dc {(1 - c7)*vdd}
vsw    sw     0  dc {sw*vdd}
vswb   swb    0  dc {(1 - sw)*vdd}
vpi    poli   0  dc {pi*vdd}
vpib   polib  0  dc {(1 - pi)*vdd}
vpq    polq   0  dc {pq*vdd}
vpqb   polqb  0  dc {(1 - pq)*vdd}
vmonen monen  0  dc 0
vmi    moni   0  dc 0
vmib   monib  0  dc {vdd}
vmq    monq   0  dc 0
vmqb   monqb  0  dc {vdd}

* supplies, reference and tester
vcc    vcc    0  dc {vdd}
iref   vcc    iref  dc 100u
rmon   mon    tester  1k
vmon   tester 0  dc 1.8

* VGA pair, loads, polarity and output
xvga   qi qq outi outq ctrli ctrlq ibvi ibvq vcc 0       fq_vga_pair
xvlc   qi qq outi outq vcc 0                             fq_vga_lc
xs2di  outi poli polib outp outn ibti vcc 0              fq_s2d
xs2dq  outq polq polqb outp outn ibtq vcc 0              fq_s2d
xbal   outp outn rfout vcc 0                             fq_balun

* bias, swap and monitor; the control currents are read from the swap devices
xbias  iref codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 monen
+      ia ib iac ibc ibvi ibvq ibti ibtq vcc 0           fq_bias
xswap  ia ib iac ibc sw swb ctrli ctrlq cpi cpq vcc 0    fq_swap
xmux   cpi cpq moni monib monq monqb mon vcc 0           fq_monmux

* estimated wire loads of the routes between blocks, as in fq_core
xwqi   qi    0 cparasitic c=15f
xwqq   qq    0 cparasitic c=15f
xwoi   outi  0 cparasitic c=20f
xwoq   outq  0 cparasitic c=20f
xwop   outp  0 cparasitic c=25f
xwon   outn  0 cparasitic c=25f
xwci   ctrli 0 cparasitic c=10f
xwcq   ctrlq 0 cparasitic c=10f
