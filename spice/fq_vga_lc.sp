* ----------------------------------------------------------------------------
* fq_vga_lc.sp -- emitter chokes and damped tuned loads of the VGAs
* ----------------------------------------------------------------------------

.subckt fq_vga_lc INI INQ OUTI OUTQ VCC GND

* ------------------------------------------------------------------ path I
Xchi      INI   FTI   fq_ind l=3.29n                          $ emitter choke, 300 ohm at 14.5 GHz
Xrfai     FTI   FMI   GND rppd w=4u l=0.5u               $ 100 ohm in two, the bias drop under the choke
Xrfbi     FMI   GND   GND rppd w=4u l=0.5u               $ equal to Xrfai
Xcfi      FTI   GND   cap_cmim w=57.7u l=57.7u                $ 5 pF, keeps Xrfi off the input
Xlti      OUTI  VLI   fq_ind l=0.88n                      $ tank coil
Xcti      OUTI  VLI   cap_cmim w=7.2u l=7.2u         $ tank capacitor
Xrpi      OUTI  VLI   GND rppd w=4u l=2.47u              $ damping shunt
Xrdi      VCC   VLI   GND rppd w=4u l=1.8u               $ feed drop keeps Vce under 1.6 V
Xcdi      VLI   GND   cap_cmim w=45u l=45u           $ RF ground of the load

* ------------------------------------------------------------------ path Q
Xchq      INQ   FTQ   fq_ind l=3.29n                          $ equal to Xchi
Xrfaq     FTQ   FMQ   GND rppd w=4u l=0.5u               $ equal to Xrfai
Xrfbq     FMQ   GND   GND rppd w=4u l=0.5u               $ equal to Xrfai
Xcfq      FTQ   GND   cap_cmim w=57.7u l=57.7u                $ equal to Xcfi
Xltq      OUTQ  VLQ   fq_ind l=0.88n                      $ equal to Xlti
Xctq      OUTQ  VLQ   cap_cmim w=7.2u l=7.2u         $ equal to Xcti
Xrpq      OUTQ  VLQ   GND rppd w=4u l=2.47u              $ equal to Xrpi
Xrdq      VCC   VLQ   GND rppd w=4u l=1.8u               $ equal to Xrdi
Xcdq      VLQ   GND   cap_cmim w=45u l=45u           $ equal to Xcdi

.ends fq_vga_lc
