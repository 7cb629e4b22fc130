* ----------------------------------------------------------------------------
* fq_vga_pair.sp -- I and Q VGAs with translinear control cores
* ----------------------------------------------------------------------------

.subckt fq_vga_pair INI INQ OUTI OUTQ CTRLI CTRLQ IBVI IBVQ VCC GND

* The input current is set by k Vbe + I Ra - 2 Vbe across Re and the choke,
* so it rises with temperature and with the rppd corner. This holds
* Re + re within 47 to 53 ohm, at the cost of an input current that falls to 0.93 mA at ff_cold.

* The core diodes carry a 16 ohm emitter rppd. It makes the DC split
* deliberately steeper than Ictrl / I0v, which cancels the compression of
* the RF split by the emitter resistance of the output and dump pair.

* ------------------------------------------------------------------ path I
* bias pin and mirrors
Xq0I      IBVI  IBVI  E0I   GND npn13G2 Nx=1                  $ pin diode, 0.95 V at tt
Xr0I      E0I   GND   GND   rppd w=1u l=5.5u                  $ 1.5k, 0.15 V sets the mirror ratios
XqsinkI   CEI   IBVI  ESI   GND npn13G2 Nx=2                  $ I0v sink, same density as the pin diode
XrsinkI   ESI   GND   GND   rppd w=2u l=5.12u                 $ 700 ohm, I0v = 2.1 x 100 uA
XqpmI     PGI   IBVI  EPMI  GND npn13G2 Nx=1                  $ PMOS mirror reference
XrpmI     EPMI  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA
XqvgI     VGI   IBVI  EVGI  GND npn13G2 Nx=1                  $ B2 replica sink
XrvgI     EVGI  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA
XqfsI     VBI   IBVI  EFSI  GND npn13G2 Nx=1                  $ base follower sink
XrfsI     EFSI  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA

* input stage bias
Xmp0I     PGI   PGI   VCC   VCC sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u    $ 50 uA diode, long L for matching
Xmp1I     N1I   PGI   VCC   VCC sg13_hv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.8u pd=42.8u    $ 2 x Xmp0, 100 uA into the stack
XraI      N1I   N2I   GND   rppd w=0.5u l=4.6u                $ 2.5k, fixed share of Re drop
XqmI      N2I   BMI   GND   GND npn13G2 Nx=1                  $ Vbe multiplier
Xrm1I     N2I   BMI   GND   rppd w=0.5u l=30u                 $ 15.6k, k = 1.78 gives the PTAT share
Xrm2I     BMI   GND   GND   rppd w=0.5u l=38.65u              $ 20k
XrcfI     VCC   CFI   GND   rppd w=0.5u l=15.3u               $ 8k, keeps follower Vce under 1.6 V
XqfI      CFI   N1I   VBI   GND npn13G2 Nx=1                  $ supplies the input base current
XcvbI     VBI   GND   cap_cmim w=36.5u l=36.5u                $ 2 pF, common-base RF ground

* common-base input
XqinI     ESTI  VBI   EINI  GND npn13G2 Nx=8                  $ 1.5 mA at tt, low RE for a small corner spread
XreI      EINI  INI   GND   rppd w=10u l=0.8u                 $ 28 ohm, Re + re = 50 ohm

* B2 reference
XrrI      VCC   SRI   GND   rppd w=0.5u l=20.2u               $ 10.5k, 0.55 V drop at 50 uA
XmrI      VGI   VGI   SRI   SRI sg13_hv_pmos w=64u l=0.5u ng=8 as=21.8p ad=21.8p ps=134u pd=134u      $ 1:6 replica of Xmsf
Xrb2I     VCC   B2I   GND   rppd w=1u l=6.7u                  $ 1.8k, 300 uA standing, D2 takes up to 210 uA
XmsfI     GND   VGI   B2I   B2I sg13_hv_pmos w=384u l=0.5u ng=48 as=131p ad=131p ps=800u pd=800u    $ weak inversion, 56 mV over the codes

* base bypass
Xcb1I     CTRLI GND   cap_cmim w=57.7u l=57.7u                $ 5 pF, 240 x Cje, sets phase and ratio error
Xcb2I     B2I   GND   cap_cmim w=57.7u l=57.7u                $ equal to Xcb1

* control core
Xd1I      CTRLI CTRLI ED1I  GND npn13G2 Nx=1                  $ 1:10 to the output transistor
Xrd1I     ED1I  CEI   GND   rppd w=14u l=0.6u                 $ 16 ohm, predistorts for the pair's RE
Xd2I      B2I   B2I   ED2I  GND npn13G2 Nx=1                  $ 1:10 to the dump transistor
Xrd2I     ED2I  CEI   GND   rppd w=14u l=0.6u                 $ equal to Xrd1

* output and dump pair
XqoutI    OUTI  CTRLI ESTI  GND npn13G2 Nx=10                 $ 165 uA per emitter at full scale
XqdumpI   VCC   B2I   ESTI  GND npn13G2 Nx=10                 $ equal to Xqout

* ------------------------------------------------------------------ path Q
* bias pin and mirrors
Xq0Q      IBVQ  IBVQ  E0Q   GND npn13G2 Nx=1                  $ pin diode, 0.95 V at tt
Xr0Q      E0Q   GND   GND   rppd w=1u l=5.5u                  $ 1.5k, 0.15 V sets the mirror ratios
XqsinkQ   CEQ   IBVQ  ESQ   GND npn13G2 Nx=2                  $ I0v sink, same density as the pin diode
XrsinkQ   ESQ   GND   GND   rppd w=2u l=5.12u                 $ 700 ohm, I0v = 2.1 x 100 uA
XqpmQ     PGQ   IBVQ  EPMQ  GND npn13G2 Nx=1                  $ PMOS mirror reference
XrpmQ     EPMQ  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA
XqvgQ     VGQ   IBVQ  EVGQ  GND npn13G2 Nx=1                  $ B2 replica sink
XrvgQ     EVGQ  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA
XqfsQ     VBQ   IBVQ  EFSQ  GND npn13G2 Nx=1                  $ base follower sink
XrfsQ     EFSQ  GND   GND   rppd w=0.5u l=5.57u               $ 3k, 50 uA

* input stage bias
Xmp0Q     PGQ   PGQ   VCC   VCC sg13_hv_pmos w=10u l=1u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u    $ 50 uA diode, long L for matching
Xmp1Q     N1Q   PGQ   VCC   VCC sg13_hv_pmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.8u pd=42.8u    $ 2 x Xmp0, 100 uA into the stack
XraQ      N1Q   N2Q   GND   rppd w=0.5u l=4.6u                $ 2.5k, fixed share of Re drop
XqmQ      N2Q   BMQ   GND   GND npn13G2 Nx=1                  $ Vbe multiplier
Xrm1Q     N2Q   BMQ   GND   rppd w=0.5u l=30u                 $ 15.6k, k = 1.78 gives the PTAT share
Xrm2Q     BMQ   GND   GND   rppd w=0.5u l=38.65u              $ 20k
XrcfQ     VCC   CFQ   GND   rppd w=0.5u l=15.3u               $ 8k, keeps follower Vce under 1.6 V
XqfQ      CFQ   N1Q   VBQ   GND npn13G2 Nx=1                  $ supplies the input base current
XcvbQ     VBQ   GND   cap_cmim w=36.5u l=36.5u                $ 2 pF, common-base RF ground

* common-base input
XqinQ     ESTQ  VBQ   EINQ  GND npn13G2 Nx=8                  $ 1.5 mA at tt, low RE for a small corner spread
XreQ      EINQ  INQ   GND   rppd w=10u l=0.8u                 $ 28 ohm, Re + re = 50 ohm

* B2 reference
XrrQ      VCC   SRQ   GND   rppd w=0.5u l=20.2u               $ 10.5k, 0.55 V drop at 50 uA
XmrQ      VGQ   VGQ   SRQ   SRQ sg13_hv_pmos w=64u l=0.5u ng=8 as=21.8p ad=21.8p ps=134u pd=134u      $ 1:6 replica of Xmsf
Xrb2Q     VCC   B2Q   GND   rppd w=1u l=6.7u                  $ 1.8k, 300 uA standing, D2 takes up to 210 uA
XmsfQ     GND   VGQ   B2Q   B2Q sg13_hv_pmos w=384u l=0.5u ng=48 as=131p ad=131p ps=800u pd=800u    $ weak inversion, 56 mV over the codes

* base bypass
Xcb1Q     CTRLQ GND   cap_cmim w=57.7u l=57.7u                $ 5 pF, 240 x Cje, sets phase and ratio error
Xcb2Q     B2Q   GND   cap_cmim w=57.7u l=57.7u                $ equal to Xcb1

* control core
Xd1Q      CTRLQ CTRLQ ED1Q  GND npn13G2 Nx=1                  $ 1:10 to the output transistor
Xrd1Q     ED1Q  CEQ   GND   rppd w=14u l=0.6u                 $ 16 ohm, predistorts for the pair's RE
Xd2Q      B2Q   B2Q   ED2Q  GND npn13G2 Nx=1                  $ 1:10 to the dump transistor
Xrd2Q     ED2Q  CEQ   GND   rppd w=14u l=0.6u                 $ equal to Xrd1

* output and dump pair
XqoutQ    OUTQ  CTRLQ ESTQ  GND npn13G2 Nx=10                 $ 165 uA per emitter at full scale
XqdumpQ   VCC   B2Q   ESTQ  GND npn13G2 Nx=10                 $ equal to Xqout

.ends fq_vga_pair
