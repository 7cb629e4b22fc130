* ----------------------------------------------------------------------------
* fq_qgen.sp -- resistive splitter with pi low-pass and T high-pass
* ----------------------------------------------------------------------------

.subckt fq_qgen RFIN QI QQ GND

* -------- input DC block ----------------------------------------------------
* The pi low-pass passes DC, so without this block the driving LNA's DC level
* would reach the I input and move its bias.
xcdc    RFIN  in    cap_cmim w=36.46u l=36.46u   $ 2 pF, 5.5 ohm at 14.5 GHz, absorbed in the match

* -------- splitter ----------------------------------------------------------
xrin    in    split GND rppd w=25u l=0.5u b=0    $ 8 ohm, sets 20 dB return loss with the legs
xri     split legi  GND rppd w=10u l=1.02u b=0   $ 34 ohm leg, wide for RF current
xrq     split legq  GND rppd w=10u l=1.01u b=0   $ 33 ohm leg, trimmed against the high-pass load
xwsplit split GND   cparasitic c=10f             $ star node and three short legs

* -------- I path, pi low-pass -----------------------------------------------
xc1     legi  GND   cap_cmim w=6.31u l=6.31u     $ 61 fF
xl1     legi  QI    fq_ind   l=0.3454n           $ near -45 deg at 14.5 GHz
xc2     QI    GND   cap_cmim w=9.65u l=9.65u     $ 141 fF, also cancels the VGA emitter choke

* -------- Q path, T high-pass -----------------------------------------------
xc3     legq  mid   cap_cmim w=22.7u  l=22.7u    $ 776 fF
xl2     mid   GND   fq_ind   l=0.649n            $ near +45 deg at 14.5 GHz
xc4     mid   QQ    cap_cmim w=18.06u l=18.06u   $ 492 fF, with the choke at QQ as output shunt
xwmid   mid   GND   cparasitic c=5f              $ shunt coil tap

.ends fq_qgen
