* ----------------------------------------------------------------------------
* fq_top.sp -- forquad macro, analog core with control logic
* ----------------------------------------------------------------------------
.include spice/fq_core.sp
.include build/logic/fq_ctrl.sp

* ------------------------------------------------------------ shifted core
* Level shifters with the analog core. Benches that hold the controls static
* drive this level from 1.2 V sources in place of the logic.

.subckt fq_shifted RFIN RFOUT IREF MON
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ SWAP POLIL POLQL MONENL MONIL MONQL VCC VDDL GND

* level shifters to VCC
xls0   CODE0  NC0    CODEB0 VCC VDDL GND  fq_lshift
xls1   CODE1  NC1    CODEB1 VCC VDDL GND  fq_lshift
xls2   CODE2  NC2    CODEB2 VCC VDDL GND  fq_lshift
xls3   CODE3  NC3    CODEB3 VCC VDDL GND  fq_lshift
xls4   CODE4  NC4    CODEB4 VCC VDDL GND  fq_lshift
xls5   CODE5  NC5    CODEB5 VCC VDDL GND  fq_lshift
xls6   CODE6  NC6    CODEB6 VCC VDDL GND  fq_lshift
xls7   CODE7  NC7    CODEB7 VCC VDDL GND  fq_lshift
xls8   SWAP   SW     SWB    VCC VDDL GND  fq_lshift
xls9   POLIL  POLI   POLIB  VCC VDDL GND  fq_lshift
xls10  POLQL  POLQ   POLQB  VCC VDDL GND  fq_lshift
xls11  MONENL MONEN  NC11   VCC VDDL GND  fq_lshift
xls12  MONIL  MONI   MONIB  VCC VDDL GND  fq_lshift
xls13  MONQL  MONQ   MONQB  VCC VDDL GND  fq_lshift

* analog core
xcore  RFIN RFOUT IREF MON
+      CODEB0 CODEB1 CODEB2 CODEB3 CODEB4 CODEB5 CODEB6 CODEB7
+      MONEN SW SWB POLI POLIB POLQ POLQB MONI MONIB MONQ MONQB VCC GND  fq_core
.ends fq_shifted

* ------------------------------------------------------------ macro

.subckt fq_top RFIN RFOUT IREF MON P0 P1 P2 P3 P4 P5 TEST TCK RST_N VCC VDDL GND

* control logic on VDDL
xctrl  P0 P1 P2 P3 P4 P5 TEST TCK RST_N
+      CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+      SWAP POLIL POLQL MONENL MONIL MONQL VDDL GND  fq_ctrl

xshift RFIN RFOUT IREF MON
+      CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+      SWAP POLIL POLQL MONENL MONIL MONQL VCC VDDL GND  fq_shifted
.ends fq_top
