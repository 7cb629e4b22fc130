==========================================
Quadrature generator, S2D stages and balun
==========================================

1. Design
=========

1.1 Quadrature generator
------------------------

``fq_qgen`` takes RFIN through a 2 pF cap_cmim DC block into a star splitter
of rppd (8 ohm input leg, 34 and 33 ohm output legs), as in the I/Q generator
of Wu et al. (A Ku-Band 6-Bit Vector-Sum Phase Shifter With Half-Quadrant
Control Technique, Section II.A). The I leg feeds a pi low-pass (61 fF,
0.345 nH, 141 fF) to QI and the Q leg a T high-pass (776 fF, 0.649 nH,
492 fF) to QQ, so QQ leads QI by 90 deg. Element values were fitted to the
VGA input of ``fq_vga_lc`` and ``fq_vga_pair``: Re + re of 47 to 53 ohm in
parallel with the 3.29 nH emitter choke, plus the 15 fF wire load of
``fq_core``. The output shunt capacitor of the low-pass also cancels the
choke. The capacitor corner moves the low-pass and high-pass phases in
opposite directions, so the quadrature error stays small while the inductors
stay fixed.

The DC block keeps the DC of the driving LNA off the I input. QI carries the
VGA emitter level (about 0.05 V) back into the splitter, but no DC current
flows, because the high-pass and the input capacitor block every path.

1.2 S2D stage
-------------

``fq_s2d`` couples VIN through 1 pF into the base of one side of an npn13G2
pair, while the other base is held by 2 pF to ground. Each side is two
separate one-emitter units, because the kit draws the area mismatch of each
instance whatever its size. Each emitter node has a 30 ohm rppd to the tail,
which gives about 64 ohm a side at tt with re and the emitter resistance.
The tail returns to ground through a 1 nH fq_ind, tuned to 14.5 GHz by a
9 by 9 um MIM capacitor and its wiring, and a 30 ohm rppd under the coil that
is bypassed by 5 pF. The collectors feed an npn13G2 quad (Nx = 2) whose
collectors are OUTP and OUTN. POL low steers the driven side to OUTN, so
OUTP - OUTN follows VIN.

The side current is a replica of the 100 uA that enters IBT. The pin sits on
a diode-connected npn13G2 (Nx = 1) with a 2.8 kohm emitter rppd, which copies
the degeneration, tail coil and foot resistor drops times 19. The bases take
their bias from the pin through 5 kohm each. The replica base is fed through
150 kohm, whose drop cancels both the base-resistor drop of the pair and the
base current that the pair draws from the pin, so the side current does not
follow beta (240 at ss_hot to 2200 at ff_cold).

The quad base driver is an rppd divider from VCC (2.35, 1.875 and
11.4 kohm, 160 uA) with taps 0.38 V and 0.68 V below VCC. Four sg13_hv_pmos
switches (10/0.45 um), gated by POL and POLB, connect each quad base line to
one tap, and 2 pF holds each base line at RF ground.

The emitter resistors were 22 ohm until the input P1dB of the macro was
raised at ff_cold (forquad design notes, Section 5). The 30 ohm resistors
give about 1 dB less gain and a smaller spread of it over the corners.

1.3 Balun
---------

``fq_balun`` is a lumped lattice. OUTP reaches the unbalanced node through
2.107 nH and OUTN through 78 fF. OUTN returns to VCC through 1.018 nH, and
the shunt arm of OUTP is the quad and wiring capacitance alone (about
46 fF). The unbalanced node is fed from VCC by 3 nH, which also carries the
DC of OUTP, and reaches RFOUT through a 258 fF DC block that ends the match.
A 5 pF cap_cmim grounds the feed at RF.

A bare lattice presents an open circuit to common-mode current at 14.5 GHz,
so a common-mode trap is added: 40 fF from each of OUTP and OUTN to a shared
node, and 1.431 nH from there to ground. The trap is series-resonant for
common mode only, and for differential drive its capacitors are part of the
shunt arms.

2. Ports and levels
===================

The DC levels below are from the ``fq_s2d_ac`` operating point (two S2D
stages on one balun, IBT fed by 100 uA stand-in sources).

=======================  ======  =======  ======  =======
Node (V)                 tt      ss_cold  ss_hot  ff_cold
=======================  ======  =======  ======  =======
IBT pin                  1.055   1.149    1.035   1.086
S2D bases                1.040   1.132    0.998   1.082
S2D emitters             0.168   0.190    0.161   0.170
S2D tail                 0.125   0.141    0.121   0.126
S2D collectors           1.312   1.133    1.214   1.392
Quad base, on            2.184   2.072    2.049   2.304
Quad base, off           1.890   1.794    1.783   1.990
OUTP                     2.351   2.218    2.242   2.464
OUTN                     2.470   2.344    2.348   2.593
Pair Vce                 1.144   0.943    1.053   1.223
=======================  ======  =======  ======  =======

The currents are given in the next table. Each S2D stage draws its side
currents through OUTP and OUTN from the balun feed, and its quad driver
directly from VCC.

===================================  ======  =======  ======  =======
Current (mA)                         tt      ss_cold  ss_hot  ff_cold
===================================  ======  =======  ======  =======
Side current, each of 4              1.918   2.028    1.720   2.075
VCC, two S2D stages and balun [#]_   8.204   8.604    7.381   8.881
===================================  ======  =======  ======  =======

.. [#] Includes the two 100 uA IBT stand-in sources, which the bias block
   supplies in the core.

RFIN and RFOUT are DC-blocked. QI and QQ take their DC level from the VGA
emitter chokes, VIN from the VGA load (VCC - 0.25 V), and POL and POLB are
0 or VCC.

3. Figures
==========

3.1 Quadrature generator
------------------------

The generator was run against VGA input stand-ins of 42.5 to 57 ohm over
13.5 to 15.5 GHz (``fq_qgen_sparam``). Each figure below is the worst over
the band. Gain is the voltage at QI or QQ over the voltage at the RFIN pin.

=====================================  ======  =======  ======  =======
Figure                                 tt      ss_cold  ss_hot  ff_cold
=====================================  ======  =======  ======  =======
Amplitude imbalance, 47-53 ohm (dB)    0.068   0.107    0.105   0.066
Quadrature error, 47-53 ohm (deg)      0.76    0.86     0.86    1.18
Amplitude imbalance, 42.5 ohm (dB)     0.137   0.148    0.149   0.127
Quadrature error, 42.5 ohm (deg)       1.08    1.08     1.09    2.23
Amplitude imbalance, 57 ohm (dB)       0.102   0.152    0.150   0.051
Quadrature error, 57 ohm (deg)         1.25    0.76     0.80    1.39
Input return loss, all loads (dB)      19.4    19.9     19.8    19.1
Gain to QI and QQ, 50 ohm (dB)         -6.52   -6.93    -6.87   -6.20
                                       to      to       to      to
                                       -6.42   -6.82    -6.76   -6.10
=====================================  ======  =======  ======  =======

With +1 V on RFIN (``fq_qgen_dcblock``) the stand-in chokes carry 2.000 mA
on both inputs at every corner, the same as with 0 V, and QI and QQ stay at
the 50 mV that the chokes set.

3.2 Output path
---------------

The output path was run as two S2D stages on one balun, each VIN driven from
120 ohm at VCC - 0.25 V, RFOUT into 50 ohm, with the I stage driven and the Q
stage idle (``fq_s2d_ac``, ``fq_s2d_swing``). The common-mode ratio is
abs((iP + iN) / 2) over abs(iP - iN) for the output currents of the driven
stage. The side resistance is VIN over the side current (iN - iP) / 2.

==========================================  ======  =======  ======  =======
Figure                                      tt      ss_cold  ss_hot  ff_cold
==========================================  ======  =======  ======  =======
Gain VIN to RFOUT, 13.5 GHz (dB)            -0.70   -1.12    -2.09   0.38
Gain VIN to RFOUT, 14.5 GHz (dB)            -0.34   -1.28    -2.28   1.26
Gain VIN to RFOUT, 15.5 GHz (dB)            -0.77   -2.10    -3.12   1.44
Side resistance, 14.5 GHz (ohm)             64.0    70.2     78.8    51.6
Common-mode ratio, 13.5 GHz (dB)            -31.5   -34.7    -33.7   -29.6
Common-mode ratio, 14.5 GHz (dB)            -35.7   -30.8    -29.9   -35.1
Common-mode ratio, 15.5 GHz (dB)            -29.2   -24.4    -23.5   -36.2
POL gain difference, worst (dB)             0.003   0.018    0.022   0.033
POL phase difference, worst (deg)           180.0   179.9    179.9   180.0
VIN, -10 dBm equivalent (mV peak)           97.0    96.3     95.7    98.1
Driven-side current swing (mA peak)         0.78    0.70     0.62    0.98
Driven-side current minimum (mA)            1.17    1.33     1.11    1.15
Tail swing (mV peak)                        46.8    46.4     45.9    47.5
OUTP swing (mV peak)                        158     139      123     195
Compression at 0.1 V peak (dB)              0.52    0.52     0.57    0.46
Largest quad Vce with swing (V)             0.99    0.97     0.94    1.08
Largest pair Vce with swing (V)             1.15    0.95     1.05    1.23
==========================================  ======  =======  ======  =======

The POL rows are the gain and phase of POL high against POL low at the same
frequency, worst of the three. No operating-limit warning appears in any run.

3.3 Balun
---------

The balun alone was driven by current sources standing in for the quads
(3.8 mA of DC and 21 fF on each node, plus the 25 fF wire load of
``fq_core``), with RFOUT into 50 ohm (``fq_balun_cm``). Transimpedance is
RFOUT over the differential current iP - iN. A lossless 400 to 50 ohm balun
gives 70.7 ohm. Rejection compares it with RFOUT over the common-mode current
(iP + iN) / 2.

=======================================  ======  =======  ======  =======
Figure                                   tt      ss_cold  ss_hot  ff_cold
=======================================  ======  =======  ======  =======
Differential resistance, 14.5 GHz (ohm)  405     356      356     427
Differential impedance, band (ohm)       376     356      356     367
                                         to 414  to 379   to 379  to 457
Transimpedance, 14.5 GHz (ohm)           62.4    58.7     58.7    63.8
Common-mode rejection, band (dB)         33.5    31.9     31.8    29.1
=======================================  ======  =======  ======  =======

4. Open items
=============

The side resistance at ss_hot is 78.8 ohm against 61 ohm in the gain
budget of the forquad architecture (Table 4), so the S2D and balun give
about 2 dB less gain there than budgeted. Most of it is the 30 ohm emitter
resistors, which trade gain for input P1dB at ff_cold. The rest comes from
the HBT emitter resistance at its wcs corner, the rppd corner and the side
current, which falls by 11 % at ss_hot.

The quadrature error reaches 2.23 deg with 42.5 ohm loads at ff_cold. This
is outside the 47 to 53 ohm that the VGA holds, where the largest error is
1.18 deg.

The S2D compresses by 0.5 to 0.6 dB at 0.1 V peak on VIN, the level that
-10 dBm at RFIN makes at the VGA output. In the macro at ff_cold the VGA
input stage compresses first (forquad design notes, Section 5).

The loads are stand-ins. The qgen load is a resistor with the VGA emitter
choke, and the S2D source is a 120 ohm resistor rather than the tuned VGA
load. No mismatch run, noise run or crossing case was made for these blocks.

5. Runs
=======

Every figure above comes from the schematics of ``fq_qgen``, ``fq_s2d`` and
``fq_balun`` with ``fq_ind``. The output-path table (Section 3.2) was rerun
after the emitter resistors of the S2D were raised to 30 ohm; the other
tables were not rerun with that change. They were made by

.. code-block:: sh

   signoff sim benches/blocks/rfpath.toml BENCH --corner CORNER

for the benches ``fq_qgen_sparam``, ``fq_qgen_dcblock``, ``fq_balun_cm``,
``fq_s2d_ac`` and ``fq_s2d_swing``, at tt, ss_cold, ss_hot and ff_cold, one
corner for each call. The quadrature generator decks have no supply, and
``signoff sim`` refuses a list of corners for a deck that never uses
{vdd}, so those decks must be run one corner at a time.

The design failures met while building these blocks, with cause and fix, are
in the forquad design notes, Section 3.
