* ----------------------------------------------------------------------------
* fq_core.sp -- analog core, RF path with bias and control
* ----------------------------------------------------------------------------
* Control inputs are 2.5 V levels from the level shifters in fq_top.

.subckt fq_core RFIN RFOUT IREF MON
+ CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 CODEB6 CODEB7
+ MONEN SW SWB POLI POLIB POLQ POLQB MONI MONIB MONQ MONQB VCC GND

* quadrature split and VGAs
xqgen  RFIN QI QQ GND                                fq_qgen
xvga   QI QQ OUTI OUTQ CTRLI CTRLQ IBVI IBVQ VCC GND  fq_vga_pair
xvlc   QI QQ OUTI OUTQ VCC GND                        fq_vga_lc

* polarity and output
xs2di  OUTI POLI POLIB OUTP OUTN IBTI VCC GND         fq_s2d
xs2dq  OUTQ POLQ POLQB OUTP OUTN IBTQ VCC GND         fq_s2d
xbal   OUTP OUTN RFOUT VCC GND                        fq_balun

* bias, swap and monitor
xbias  IREF CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 CODEB6 CODEB7 MONEN
+      IA IB IAC IBC IBVI IBVQ IBTI IBTQ VCC GND      fq_bias
xswap  IA IB IAC IBC SW SWB CTRLI CTRLQ CPI CPQ VCC GND  fq_swap
xmux   CPI CPQ MONI MONIB MONQ MONQB MON VCC GND      fq_monmux

* estimated wire loads of the routes between blocks
* The drawn cells carry their own wiring in their extracted netlists; these
* are the routes outside them, which are not drawn yet.
xwqi   QI   GND cparasitic c=15f    ; 60 um to each VGA input
xwqq   QQ   GND cparasitic c=15f
xwoi   OUTI GND cparasitic c=20f    ; VGA output across to its S2D
xwoq   OUTQ GND cparasitic c=20f
xwop   OUTP GND cparasitic c=25f    ; both quads joined at the balun
xwon   OUTN GND cparasitic c=25f
xwci   CTRLI GND cparasitic c=10f   ; swap outputs to the control cores
xwcq   CTRLQ GND cparasitic c=10f
.ends fq_core
