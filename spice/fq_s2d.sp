* ----------------------------------------------------------------------------
* fq_s2d.sp -- single-to-differential pair with polarity quad
* ----------------------------------------------------------------------------

.subckt fq_s2d VIN POL POLB OUTP OUTN IBT VCC GND

* -------- input coupling ----------------------------------------------------
xcin    VIN   base1 cap_cmim w=25.8u  l=25.8u    $ 1 pF, 11 ohm against the 120 ohm source
xcgnd   base2 GND   cap_cmim w=36.46u l=36.46u   $ 2 pF, RF ground of the idle base
xwb1    base1 GND   cparasitic c=5f

* -------- replica bias ------------------------------------------------------
* The pin current sets the pair through a diode replica whose emitter resistor
* copies the degeneration and tail drops, so the tail needs no current source.
* The replica base is fed through xrbrep. Its drop matches the base-resistor
* drop of the pair and the base current that the pair takes from the pin, so
* the side current does not follow beta (240 at ss_hot, 2200 at ff_cold).
xqrep   IBT   brep  erep  GND npn13G2 Nx=1       $ one emitter, 100 uA against 1.9 mA on two
xrbrep  IBT   brep  GND   rppd w=0.5u l=288u b=0 $ 150 kohm, cancels the beta terms
xrrep   erep  GND   GND   rppd w=1u l=10.7u b=0  $ 2.8 kohm, degeneration and tail drops times 19 (152 ohm for the 8 ohm added to xre)
xrb1    IBT   base1 GND   rppd w=1u l=18.96u b=0 $ 5 kohm, keeps the RF off the replica
xrb2    IBT   base2 GND   rppd w=1u l=18.96u b=0 $ equal to xrb1 for equal base drops

* -------- driven pair -------------------------------------------------------
* Each side is two separate one-emitter units, not one Nx=2 device, because
* the kit draws the area mismatch of each instance whatever its size.
xq1a    coll1 base1 emit1 GND npn13G2 Nx=1       $ 1.9 mA on both units, near peak fT, 2.9 mA with swing
xq1b    coll1 base1 emit1 GND npn13G2 Nx=1       $ second unit of the side
xq2a    coll2 base2 emit2 GND npn13G2 Nx=1       $ equal to xq1a
xq2b    coll2 base2 emit2 GND npn13G2 Nx=1       $ equal to xq1b
xre1    emit1 tail  GND   rppd w=10u l=0.885u b=0 $ 30 ohm, 64 ohm a side at tt; less gain spread and later compression than 22 ohm
xre2    emit2 tail  GND   rppd w=10u l=0.885u b=0 $ equal to xre1
xwc1    coll1 GND   cparasitic c=5f
xwc2    coll2 GND   cparasitic c=5f

* -------- resonated tail ----------------------------------------------------
* The bypassed resistor under the coil sets the tail drop that the replica
* resistor copies, so the fixed Vbe difference of the mirror moves the
* current less. The coil's own 1 ohm is a small share of it.
xltail  tail  foot  fq_ind   l=1n                $ 1 ohm, 4 mV at 3.8 mA
xrfoot  foot  GND   GND   rppd w=20u l=2.06u b=0 $ 30 ohm, 115 mV at 3.8 mA, with the coil the drop xrrep copies
xcfoot  foot  GND   cap_cmim w=57.68u l=57.68u   $ 5 pF, 2 ohm at 14.5 GHz
xctail  tail  GND   cap_cmim w=9u   l=9u         $ tunes the tail to 14.5 GHz with its wiring
xwtail  tail  GND   cparasitic c=5f

* -------- polarity quad -----------------------------------------------------
* POL low connects the driven side to OUTN, so OUTP - OUTN follows VIN.
xq3     OUTN  basea coll1 GND npn13G2 Nx=2       $ same size as the pair it steers
xq4     OUTP  baseb coll1 GND npn13G2 Nx=2
xq5     OUTP  basea coll2 GND npn13G2 Nx=2
xq6     OUTN  baseb coll2 GND npn13G2 Nx=2

* -------- base driver -------------------------------------------------------
xrtop   VCC   high  GND   rppd w=2u l=17.9u  b=0 $ 2.35 kohm, 0.38 V at 160 uA, pair Vce under 1.35 V when fast and hot
xrmid   high  low   GND   rppd w=2u l=14.15u b=0 $ 1.875 kohm, 0.3 V from on to off level
xrbot   low   GND   GND   rppd w=1u l=44.1u  b=0 $ 11.4 kohm, sets 160 uA
xpaon   basea POL   high  VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1 kohm, base current drop under 10 mV
xpaoff  basea POLB  low   VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpbon   baseb POLB  high  VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xpboff  baseb POL   low   VCC sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcba    basea GND   cap_cmim w=36.46u l=36.46u   $ 2 pF, RF ground of the quad bases
xcbb    baseb GND   cap_cmim w=36.46u l=36.46u

.ends fq_s2d
