* ----------------------------------------------------------------------------
* fq_balun.sp -- lumped lattice balun, quad load and feed
* ----------------------------------------------------------------------------

.subckt fq_balun OUTP OUTN RFOUT VCC GND

* -------- lattice -----------------------------------------------------------
* OUTP - OUTN sees about 400 ohm. The shunt arm of OUTP is the quad and wiring
* capacitance alone (about 46 fF), so no capacitor is drawn there.
xlser   OUTP  unbal fq_ind   l=2.107n            $ series arm, 140 ohm with the output match
xcser   OUTN  unbal cap_cmim w=7.14u l=7.14u     $ 78 fF, series arm opposite xlser
xlshunt OUTN  feed  fq_ind   l=1.018n            $ shunt arm, also cancels the OUTN wiring
xwunbal unbal GND   cparasitic c=10f

* -------- feed and output ---------------------------------------------------
* Both quad pairs take their 7.6 mA through xrfeed, so OUTP and OUTN sit one
* explicit drop below VCC and the coils' own few ohm move them by 20 mV at most.
* The quad Vce is then the quad base drop plus Vbe less this drop, about
* 0.9 V at ff_cold, which leaves room for the 0.6 V a side that 0 dBm of
* overdrive swings.
xrfeed  VCC   feed  GND   rppd w=20u l=3.7u  b=0 $ 51 ohm, 0.39 V at 7.6 mA
xlfeed  unbal feed  fq_ind   l=3n                $ DC feed, high against the 50 ohm side
xcout   unbal RFOUT cap_cmim w=13.06u l=13.06u   $ 258 fF DC block, last element of the match
xcvcc   feed  GND   cap_cmim w=57.68u l=57.68u   $ 5 pF, RF ground of the feed coils

* The DC block leaves RFOUT almost lossless below 1 GHz, where mu is about
* 1 / abs(S22). The bleed holds mu clear of 1 there and costs 0.1 dB in band.
xrbleed RFOUT GND   GND   rppd w=1u l=7.4u b=0   $ 2 kohm, also ties RFOUT to 0 V at DC

* -------- common-mode trap --------------------------------------------------
* Without it the lattice is open to common-mode current at 14.5 GHz and
* turns small asymmetries into output. The pair of capacitors and the shared
* coil are series-resonant for common mode only.
xctrapp OUTP  trap  cap_cmim w=5.1u  l=5.1u      $ 40 fF
xctrapn OUTN  trap  cap_cmim w=5.1u  l=5.1u      $ equal to xctrapp
xltrap  trap  GND   fq_ind   l=1.431n            $ resonates 2 x 40 fF at 14.5 GHz
xwtrap  trap  GND   cparasitic c=5f

.ends fq_balun
