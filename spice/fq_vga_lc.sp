* ----------------------------------------------------------------------------
* fq_vga_lc.sp -- emitter chokes and damped tuned loads of the VGAs
* ----------------------------------------------------------------------------

.subckt fq_vga_lc INI INQ OUTI OUTQ VCC GND

* ------------------------------------------------------------------ path I
Xchi      INI   GND   fq_ind l=3.29n                          $ 25 ohm loss, INI at 0.04 V
Xlti      OUTI  VLI   fq_ind l=0.42n                          $ 38 ohm at 14.5 GHz, loaded Q 3.7
Xcti      OUTI  VLI   cap_cmim w=12.9u l=12.9u                $ 250 fF, tunes with 35 fF of device and load
Xrpi      OUTI  VLI   GND rppd w=2u l=1.22u                   $ 200 ohm, 140 ohm with the coil loss for gain at ss_hot
Xrdi      VCC   VLI   GND rppd w=4u l=1.8u                    $ 134 ohm, 0.2 V drop keeps Vce under 1.6 V
Xcdi      VLI   GND   cap_cmim w=45u l=45u                    $ 3 pF, RF ground of the load

* ------------------------------------------------------------------ path Q
Xchq      INQ   GND   fq_ind l=3.29n                          $ equal to Xchi
Xltq      OUTQ  VLQ   fq_ind l=0.42n                          $ equal to Xlti
Xctq      OUTQ  VLQ   cap_cmim w=12.9u l=12.9u                $ equal to Xcti
Xrpq      OUTQ  VLQ   GND rppd w=2u l=1.22u                   $ equal to Xrpi
Xrdq      VCC   VLQ   GND rppd w=4u l=1.8u                    $ equal to Xrdi
Xcdq      VLQ   GND   cap_cmim w=45u l=45u                    $ equal to Xcdi

.ends fq_vga_lc
