* ----------------------------------------------------------------------------
* fq_vga_lc.sp -- emitter chokes and damped tuned loads of the VGAs
* ----------------------------------------------------------------------------

.subckt fq_vga_lc INI INQ OUTI OUTQ VCC GND

* The tank is mostly device, S2D and wire capacitance (about 70 fF), so its
* loaded Q is about 1.2 and the corners move its gain by under 1 dB in band.

* ------------------------------------------------------------------ path I
Xchi      INI   FTI   fq_ind l=3.29n                          $ emitter choke, part of the generator's load
Xrfai     FTI   FMI   GND rppd w=4.4u l=0.5u                  $ 45 ohm, half the drop; 6 % more current than 50 ohm, for P1dB at ff_cold with Rin over 47 ohm
Xrfbi     FMI   GND   GND rppd w=4.4u l=0.5u                  $ equal to Xrfai
Xcfi      FTI   GND   cap_cmim w=57.7u l=57.7u                $ 5 pF, keeps the drop off the input
Xlti      OUTI  VLI   fq_ind l=1.45n                          $ resonates 83 fF at 14.5 GHz
Xcti      OUTI  VLI   cap_cmim w=3u l=3u                      $ 13.5 fF, centres the band
Xrpi      OUTI  VLI   GND rppd w=4u l=2.47u                   $ 178 ohm, Rp 160 ohm with the coil loss
Xrdi      VCC   VLI   GND rppd w=4u l=1.8u                    $ 134 ohm, 0.26 V drop at full scale
Xcdi      VLI   GND   cap_cmim w=45u l=45u                    $ 3 pF, RF ground of the load

* ------------------------------------------------------------------ path Q
Xchq      INQ   FTQ   fq_ind l=3.29n                          $ equal to Xchi
Xrfaq     FTQ   FMQ   GND rppd w=4.4u l=0.5u                  $ equal to Xrfai
Xrfbq     FMQ   GND   GND rppd w=4.4u l=0.5u                  $ equal to Xrfai
Xcfq      FTQ   GND   cap_cmim w=57.7u l=57.7u                $ equal to Xcfi
Xltq      OUTQ  VLQ   fq_ind l=1.45n                          $ equal to Xlti
Xctq      OUTQ  VLQ   cap_cmim w=3u l=3u                      $ equal to Xcti
Xrpq      OUTQ  VLQ   GND rppd w=4u l=2.47u                   $ equal to Xrpi
Xrdq      VCC   VLQ   GND rppd w=4u l=1.8u                    $ equal to Xrdi
Xcdq      VLQ   GND   cap_cmim w=45u l=45u                    $ equal to Xcdi

.ends fq_vga_lc
