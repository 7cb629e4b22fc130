=====================================================
Drawn cells: swap switch, bias arrays and VGA pair
=====================================================

1. Build
========

``fq_swap``, ``fq_bias`` and ``fq_vga_pair`` are drawn in Magic from the
kit's device generators by one script each. The scripts place every device with
``magic::gencell`` at coordinates computed from the finger pitch, paint the
wiring, flatten the generated devices into the cell, label the ports in the
order of the schematic and write the cell into build/layout. Magic writes
the rppd of the kit without EXTBlock, so the two resistors of ``fq_bias``
come from the SG13_dev PCell in KLayout, written to a GDS of their own and
read into Magic read-only. They stay subcells of ``fq_bias``. The VGA pair
takes every npn13G2, rppd, rsil and cmim from the SG13_dev PCells in the
same way (Section 4.1). Nothing of the layout is committed but the scripts.

The commands below run from the project root and build both cells. The
times are those of one run on the development machine.

.. list-table::
   :header-rows: 1
   :widths: 60 28 12

   * - Command
     - Writes (in build/layout)
     - Time
   * - ``magic -dnull -noconsole -rcfile
       $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
       layout/fq_swap.tcl``
     - fq_swap.mag, fq_swap.gds
     - 1.4 s
   * - ``KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout
       klayout -zz -r layout/fq_bias_rppd.py``
     - fq_bias_rppd.gds
     - 5 s
   * - ``magic -dnull -noconsole -rcfile
       $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
       layout/fq_bias.tcl``
     - fq_bias.mag, fq_bias_rshift.mag, fq_bias_rcasc.mag, fq_bias.gds
     - 30 s
   * - ``magic -dnull -noconsole -rcfile
       $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
       layout/fq_vga_pair.tcl``
     - fq_vga_pair.mag, fq_vga_pair_half.mag, fq_vga_pair.gds, the device
       cells fq_vga_*.mag and fq_vga_pair_devices.gds
     - 7 s

Each cell has a sign-off configuration of kind analog with its own limits:
zero DRC errors in the kit's KLayout deck, an LVS match by Magic and Netgen,
capacitance extraction, and one row on the block alone, simulated on the
extracted netlist. ``signoff run signoff/fq_swap.toml``,
``signoff run signoff/fq_bias.toml`` and ``signoff run
signoff/fq_vga_pair.toml`` all end SIGNOFF PASS. On two cores (``-j 2``)
the swap configuration takes 26 s and 49 s of CPU, the bias configuration 128 s
and 3.9 CPU-minutes, most of it the 16 operating points of the bias bench
at each of four corners on some 1250 extracted transistors. The VGA pair
configuration takes 233 s and 5.7 CPU-minutes, most of it the 16
operating points and 32 AC points of its bench at each of three corners
with the S2D stages and baluns as loads.

The plots in this note come from ``python3 layout/plot_layout.py CELL.gds
PNG`` (with the klayout module) on the GDS that the scripts write, so they
show the drawn layout.

2. fq_swap
==========

2.1 Floorplan
-------------

The eight sg13_hv_pmos switches stand in one row inside one well and one
guard ring, which every device shares with its neighbours. The copy switches
(5 fingers of 10/0.4 um) are at the ends, the main switches (10 fingers) in
the middle. Metal3 buses over the fingers collect the sources (upper bus)
and drains (lower bus). Metal4 risers take them to six Metal3 tracks above
the row (IA, IB, IAC, IBC, SW, SWB) and four below (CTRLI, CTRLQ, CPI, CPQ).
The gates leave each device through a Metal2 riser to the SW or SWB track. A
ptap strip below the tracks carries GND, which no device of the schematic
uses. VCC is labelled on the guard ring.

.. image:: ../plots/layout_fq_swap.png
   :width: 100%

2.2 Matching
------------

From left to right the row holds xsaci, xsbcq, xsai, xsbq, xsbi, xsaq,
xsbci and xsacq. Each switch faces its swap partner across the centre line,
with the same source and the other drain and gate, and its risers sit at the
mirrored place. The straight path (SW low) and the swapped path (SWB low)
therefore see mirrored geometry and equal wiring.

2.3 Checks and size
-------------------

The table gives the figures of the sign-off run.

=====================================  ==========================
Item                                   Result
=====================================  ==========================
Size                                   58.2 x 27.1 um, 1576 um2
DRC, kit KLayout deck                  0 errors
LVS                                    match (60 fingers)
Wiring capacitance, all nets           301 fF
=====================================  ==========================

The extracted wiring capacitance of each port, summed over its coupling to
every other net, is given below.

========================  =========
Port                      C (fF)
========================  =========
IA, IB                    50, 53
IAC, IBC                  38, 38
SW, SWB                   65, 63
CTRLI, CTRLQ              56, 60
CPI, CPQ                  36, 34
VCC, GND                  83, 26
========================  =========

2.4 Block row
-------------

The swap_loss bench feeds IA, IB, IAC and IBC with the Table 1 currents of
each code (I0 = 200 uA, 1 Mohm beside each source), holds CTRLI and CTRLQ
0.45 and 0.6 V below VCC and CPI and CPQ at 1.8 V, and steps the 8 codes in
both swap positions. The loss is the current entering at IA or IB less the
current reaching the CTRL node of that path, in % of the current entering.
The row ``swap_loss`` allows 0.1 %. The figures come from
``signoff run signoff/fq_swap.toml`` on the extracted layout, and from
``signoff sim signoff/fq_swap.toml swap_loss --corner C --samples 0
--schematic`` on the schematic.

==================================  ==========  ==========  ==========
Figure                              tt          ss_hot      ff_cold
==================================  ==========  ==========  ==========
swap_loss_max_pct, layout (%)       6.0e-7      2.5e-4      1.0e-9
swap_loss_max_pct, schematic (%)    6.0e-7      2.5e-4      2.2e-10
copy_loss_max_pct, layout (%)       3.5e-7      1.2e-4      1.5e-9
==================================  ==========  ==========  ==========

The loss is junction leakage of the switches that are off, so it is worst
when hot. The same deck run once at ss_cold outside the configuration gave
1.8e-9 %. With both switches of a path forced on, a check run outside the
configuration read 925 %, so the figure does see a current that goes astray.

3. fq_bias
==========

3.1 Floorplan
-------------

Every mirror device (xpref, xpo0 to xpo3, arrays A and B, the balance array
and both copies) is drawn as its own 4 um fingers with the finger width of
the schematic (w / ng on the 10 nm grid), in segments of two fingers that
share the drain, with the source strips outside. The segments stand on 18
rows in one well, all centred on one vertical axis. The gate contacts of
a row sit on its lower edge, on one Metal1 gate line that a Metal1 spine at
the left joins into the mirror net. Below the gate line run an ntap strip
and a Metal2 VCC bus, which a Metal3 spine at the left joins. Above each row
runs a channel of Metal3 tracks, one for each drain net of the row. The two rows of a code are joined by Metal4 risers at
the right of the block (47 in all).

The code switches of code k stand at the right of row k. Their array side
goes up to the drain tracks of the row, and their other side runs on a
Metal3 slot to five Metal4 output lines (IA, IB, ground, and the copy
sums). CODEBk leaves on the gate line of its switches. The cascodes of the
bias outputs, the two copy-enable switches and the PMOS half of the MONEN
inverter stand at the right of the top PMOS row. The NMOS input mirror, the
inverter's NMOS and both rppd stand on a row of their own above the well,
with a ptap strip and the ground bus below it.

.. image:: ../plots/layout_fq_bias.png
   :width: 100%

3.2 Matching
------------

Code k owns rows k and 15 - k. Row 15 - k is row k reversed, so every
segment of arrays A, B, the balance array and both copies has its image
through the centre of the block, and within a row each device's segments are
spread evenly along it. A device with an odd number of segments has that
segment split into two single fingers at image positions. A device with an
odd number of fingers keeps one finger next to the reference in row k, and
the copy's odd finger sits at its image in row 15 - k, so a device and its
copy lie off the centre by equal and opposite amounts. The reference xpref
stands in the middle of every row (two segments in rows 6 to 9, one
elsewhere). The bias outputs fill the rows below and above the block, the
upper row being the lower one reversed. Every row ends in a dummy finger at
each side, wholly at VCC, with the mirror gate line passing beneath.

The table gives the centroid of each group against the centre of the block,
as the script prints it.

==========================  ===========  =============  ================================
Devices                     Across (um)  Along y (um)   Largest
==========================  ===========  =============  ================================
xpref, xpo0 to xpo3         0            0
A and copy, ng even         0            0.06           xma1, xma3, xma7
A and copy, ng odd          0.36         2.6            xma2 (39 fingers)
B and copy, ng even         0            0.25           xmb4 (narrowest fingers)
B and copy, ng odd          0.03         2.3            xmb5 (21 fingers)
balance array               6.9          30             xmc6 (one finger), xmc0 9.4
==========================  ===========  =============  ================================

Offsets under 0.3 um come from fingers narrower than 10 um, which stand on
a common lower edge. The block is 354 um high, so the largest offset of A
or B is 0.7 % of it.

3.3 Checks and size
-------------------

The table gives the figures of the sign-off run.

=====================================  ==============================
Item                                   Result
=====================================  ==============================
Size                                   402.4 x 353.8 um, 0.142 mm2
DRC, kit KLayout deck                  0 errors
LVS                                    match (1243 devices)
Wiring capacitance, all nets           12.5 pF
=====================================  ==============================

The extracted wiring capacitance of the ports and of the larger inner nets,
summed over coupling to every other net, is given below. The mirror gate
line adds 6.2 pF of wiring to the about 190 pF of its gates.

================================  =========
Net                               C (fF)
================================  =========
mirror (gate line)                6170
refdrain                          850
da0, dac0, db0, dbc0              263, 263, 210, 213
IA, IB                            186, 113
IAC, IBC                          84, 86
IREF, MONEN                       152, 131
IBVI to IBTQ                      10 to 11
CODEB0 to CODEB7                  20 to 25
VCC, GND                          6690, 499
================================  =========

3.4 Block row
-------------

The bias_weights bench drives CODEB from a selector swept by one DC sweep,
so each code starts from the last, holds IA and IB 0.45 and 0.6 V below VCC,
IAC and IBC 0.6 V below VCC and the bias outputs at 0.9 V, and feeds IREF
with 100 uA beside 1 Mohm. The row ``array_weight_error`` is the largest of
the 16 array currents against Table 1, in % of full scale, where full scale
is twice the IBVI current, because the VGA derives its I0v from IBVI and
takes its split fraction against it. The row allows 0.5 % FS. The bench
also prints the error against twice the IREF current, the error after a
least-squares full scale (shape) and that full scale against twice IREF
(scale). The layout figures come from ``signoff run signoff/fq_bias.toml``,
the schematic figures from ``signoff sim signoff/fq_bias.toml bias_weights
--corner C --samples 0 --schematic``.

==================================  ========  ========  ========  ========
Figure (% FS)                       tt        ss_cold   ss_hot    ff_cold
==================================  ========  ========  ========  ========
weight_err_fs_pct, layout           0.230     0.188     0.230     0.236
weight_err_fs_pct, schematic        0.215     0.173     0.214     0.224
iref_err_fs_pct, layout             0.138     0.737     0.500     0.417
shape_err_fs_pct, layout            0.043     0.045     0.041     0.046
shape_err_fs_pct, schematic         0.013     0.016     0.010     0.017
scale_err_pct, layout (%)           0.120     0.725     0.486     0.411
==================================  ========  ========  ========  ========

Against twice the IREF current the error reaches 0.74 % FS at ss_cold,
which 0.5 % FS would not allow. It is a common scale of all 16 currents
(the shape error stays under 0.05 %), set by the input mirror and the
reference on the schematic as well, and IBVI carries it too, so it moves
neither the phase nor the split fraction. The layout adds about 0.03 % FS of
shape error, from finger widths rounded to the 10 nm grid and from fingers
simulated one by one.

3.5 Planted fault
-----------------

The planted fault ``bias_width_typo`` (in signoff/fq_bias.toml) is a slip in
the size table of the layout script: the total width of ``xma3`` is typed as
373.62 um in place of 376.62 um, so every finger of the code 3 cosine device
and of its copy is drawn 0.8 % narrow. LVS compares sizes within 1 % and
still reports a match, so only the block row can see it. On the extracted
netlist of the patched copy the row ``array_weight_error`` reads 0.68 to
0.77 % FS over the four corners against its limit of 0.5 % FS, and
``signoff run signoff/fq_bias.toml`` reports the fault caught by that row.
The fault adds about 130 s to the configuration on two cores.

4. fq_vga_pair
==============

4.1 Build and floorplan
-----------------------

The cell holds two instances of one half cell, the Q half mirrored about a
vertical axis, so every device, wire and port of the I path has its image
in the Q path. The halves touch only at the VCC and GND bridges on the
axis, where the two ports are labelled. The script lists the devices of a
half by rows and the net of each pin. A helper, ``fq_vga_pair_devices.py``,
called from the script, draws every npn13G2, rppd, rsil and cmim from the
SG13_dev PCells into one GDS, which is read into Magic read-only. The PMOS
come from Magic's generator with a guard ring each, so every well is tied
to its own body net. The drawing follows the present netlist of
``fq_vga_pair`` (232 devices), and the inductors of ``fq_vga_lc`` stay
outside the cell.

Devices stand in rows. Each pin rises to a Metal3 track in the channel
above or below its row (Metal2 from Metal1 pads, Metal4 from emitters,
buses and capacitor plates). A net on tracks in more than one channel
joins on a Metal4 trunk left of the rows. Every channel carries a
substrate tie on its own GND track. The 205 um rsil reference stands
along the left edge, outside the rows. The script checks the spacing of
the wires that it draws before it writes the cell.

The rows of a half are listed below from the bottom up.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Row
     - Devices
   * - 1
     - Common-base bypass (2 pF), the 1 pF helper capacitor and the 3 pF
       bypass of the dump collectors
   * - 2
     - Degeneration (16 rppd, four groups of four in series), the eight
       input units (Nx = 2), the reference diode and base helper with their
       collector resistors
   * - 3
     - The feedback capacitor, the 16 steering units, output and dump in
       common centroid (o d d o, four times), and the 84 ohm dump feed
   * - 4, 5
     - The 32 core diodes, each over the steering unit that it mirrors,
       and the two rsil emitter resistors
   * - 6
     - Both 7.35 pF base bypass capacitors with the base feedback resistor
       between them
   * - 7
     - The B2 follower and its replica, the input reference mirror, and
       their resistors
   * - 8
     - The 16 bias units (pin diode, I0v sink, reference copy) in common
       centroid, and the B2 replica sink and base helper sink
   * - 9, 10
     - The emitter resistors of the bias units

.. image:: ../plots/layout_fq_vga_pair.png
   :width: 100%

4.2 Matching
------------

The mirror makes the I and Q paths equal in every extracted capacitance,
not only at the ports. The output and dump units alternate in a
symmetric pattern, so both groups have their centroid at the middle of
the row and see the same gradient. Each D1 unit stands directly over an
output unit and each D2 unit over a dump unit, in both diode rows, so a
core diode shares heat with the transistor that it mirrors. The two
diode rows are joined unit by unit on Metal2 through the channel between
them. The pin diode, I0v sink and reference copy units (4, 8 and 4) stand
in the pattern r s p s s p s r twice on one row, which puts the three
centroids at the middle of the row.

4.3 Output to steering emitter
------------------------------

A capacitance from the output to the steering emitter carries the
emitter voltage straight into the output, past the split, so it adds a
phase lead that grows as 1 / alpha and is largest at the smallest control
current. The series feedback gives a lag proportional to 1 - alpha and
cannot cancel it. The drawing therefore keeps the emitter track in the
channel below the steering row, with the bases, and takes every collector
upwards.

Most of the coupling lies inside the kit's npn13G2 cell, where the
emitter Metal1 and the Metal2 plate over it end 0.24 um from the
collector pad. A unit of the PCell, extracted alone, has 0.143 fF from
collector to emitter. The 16 steering units are therefore drawn from a
copy of the PCell (``fq_vga_npn1_t``) whose emitter Metal1 narrows from
0.7 to 0.3 um above the middle of the emitter and ends at the top of the
emitter window, and whose emitter Metal2 and Via1 keep only their lower
half (four vias). That leaves 0.044 fF in a unit extracted alone. The
device layers are those of the PCell, and DRC and LVS accept the cell.
The dump units have the same cut, so the two groups stay equal. Extracted with the whole
cell, the coupling of OUTI to ESTI fell from 1.385 fF with the PCell as
drawn to 1.128 fF with the Metal2 cut, 0.625 fF with the Metal1 shortened
as well, and 0.518 fF with it also narrowed. Of the 0.518 fF, 0.35 fF is
the eight output units themselves and 0.05 fF the wiring alone, as
extracted with the steering units left out. The unit extractions are
hand runs of Magic, which are not kept in the tree.

4.4 Checks and size
-------------------

The table gives the figures of the sign-off run.

=====================================  ==============================
Item                                   Result
=====================================  ==============================
Size                                   358.7 x 285.3 um, 0.100 mm2
DRC, kit KLayout deck                  0 errors
LVS                                    match (152 npn13G2, 60 rppd and rsil, 12 cmim, 144 PMOS fingers)
Wiring capacitance, all nets           2.70 pF
=====================================  ==============================

The extracted wiring capacitance of each port and of the larger inner nets
of the I half, summed over its coupling to every other net, is given
below from the merged netlist. Every I net and its Q image extract to the
same value to the last digit that Magic writes.

================================  ==============
Net                               C (fF)
================================  ==============
INI, INQ                          9.34, 9.34
OUTI, OUTQ                        14.91, 14.91
CTRLI, CTRLQ                      115.77, 115.77
IBVI, IBVQ                        34.53, 34.53
Steering emitter (ESTI)           38.7
OUTI to ESTI                      0.518
CTRLI to ESTI, beside Xcc         7.50
B2I, CBI, VBI, DCI                265, 32.2, 104, 64.1
VCC, GND                          386, 1533
================================  ==============

4.5 Block row
-------------

The vgalay_spread bench loads each VGA with its tuned load (fq_vga_lc),
an S2D stage and a balun of its own, so neither path reaches the other
through the load. It feeds IBVI and IBVQ with 100 uA and CTRLI and CTRLQ
with the 16 control currents (I0 = 200 uA), each beside 10 Mohm, drives
each input from 50 ohm in turn, and takes the insertion phase at
14.5 GHz against the largest current of each path. The row
``vga_phase_spread`` is the largest less the smallest of the 16 phases,
the worse of I and Q. Its limit of 2 deg keeps a third of the 3 deg that
the forquad architecture, Section 3, Table 6, allots to it. The layout
figures come from ``signoff run -j 2 signoff/fq_vga_pair.toml`` (SIGNOFF
PASS), the schematic figures from ``signoff sim -j 2
signoff/fq_vga_pair.toml vgalay_spread --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 --schematic``. The gain at the largest current is 7.77 to
8.57 dB on the layout and 7.38 to 8.19 dB on the schematic, and I and Q
agree within 1e-9 dB and 1e-9 deg on both.

==================================  ========  ========  ========  ========
Figure (deg)                        tt        ss_cold   ss_hot    ff_cold
==================================  ========  ========  ========  ========
phase_spread_deg, layout            1.06      0.71      1.65      1.07
phase_spread_deg, schematic         0.46      0.80      0.28      0.70
==================================  ========  ========  ========  ========

At tt, ss_hot and ff_cold the largest phase on the layout is that of the
smallest current (code 8, 9.8 uA), which leads the other 15 by 0.85 to
1.05 deg through the 1 / alpha term of Section 4.3, while those 15 lie
within 0.65 deg of one another. At ss_cold the smallest current leads
least and the spread is set by the middle currents, as on the schematic.
The 0.5 deg aimed for at tt is missed (Section 5). The series feedback
keeps its schematic values, because a retune does not pay on the layout
(forquad VGA notes, Section 7.2).

5. Failures met
===============

The table lists each failure met while drawing, with its cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - fq_swap DRC: 16 Metal2 notches (M2.b) where the gate risers leave
       the gate strip.
     - The generator's gate strip carries a wider pad at each gate via, and
       a riser edge between two pads leaves a 0.06 um notch.
     - The riser covers the pads of the middle gates whole.
   * - fq_bias LVS: no rppd in the layout, and the mirror, refdrain and
       cascode nets unmatched.
     - Magic writes its own rppd without EXTBlock (111/0), so the written
       GDS holds no resistor.
     - Both rppd come from the kit's KLayout PCell and are read into Magic
       read-only, which keeps their layers.
   * - fq_bias LVS: one PMOS more in the layout than in the schematic, with
       source and drain both on VCC.
     - The dummies had their gates on the mirror line, so they were not
       dropped as shorted devices.
     - Dummy gate contact on top, tied to its own VCC strip, and the
       mirror line passes beneath.
   * - fq_bias DRC: NWell enclosure of the ntap strips (NW.e1, 0.5 um
       against 0.62 um) and Metal1 end cap over their contacts (M1.c1).
     - Strips ended 0.5 um inside the well, and Metal1 only as wide as the
       contact area.
     - Strips end 1 um inside the well, with Metal1 drawn 0.1 um past the
       contacts.
   * - fq_bias DRC: Via1 enclosure (V1.c, V1.c1) at the rppd pads.
     - The read-only cell was placed by its Magic bounding box, which starts
       at the poly, 0.18 um inside the cell's origin.
     - The cell is placed by its origin.
   * - The first bias bench took 4 minutes a corner.
     - 24 operating points, each from zero through dynamic gmin stepping on
       some 1250 extracted transistors.
     - One DC sweep of the eight codes for each CTRL level, which converges
       each code from the last without gmin stepping (57 s a corner with
       extraction).
   * - fq_vga_pair DRC: Metal2 space (M2.b) at every source and drain
       strip of the PMOS, 264 markers.
     - With gate vias (viagate) and full source and drain vias, the
       generator ends the strip Metal2 0.105 um from the gate bar when
       l is 0.42 um or more.
     - Source and drain vias cover 80 % of the finger (viasrc, viadrn 80),
       and the buses over the fingers sit inside that span.
   * - fq_vga_pair LVS: one end of the rsil reference open, and Metal3
       under its minimum area at the substrate ties (M3.d).
     - The ties were drawn after the tracks, so in channels where only a
       tie used GND the track never reached the trunk.
     - Ties are drawn before the trunks are laid out.
   * - fq_vga_pair phase spread 5.44 deg at tt and 5.86 deg at ss_hot on
       the layout, against 0.25 and 0.73 deg on the schematic.
     - 2.8 fF from the output to the steering emitter. The steering row
       stood upside down, with the emitter risers running down beside the
       collector straps into the channel of the output.
     - The emitters and bases share the channel below the steering row and
       the collectors leave upwards (1.39 fF, 2.56 and 3.34 deg). An order
       with the emitter track next to the steering row, tried first, gave
       4.5 fF, because the emitter risers of the input units then ran past
       the output risers. Moving the emitter via to the far end of the
       emitter changed nothing (1.39 fF). The rest is the units' own metal
       (Section 4.3).
   * - fq_vga_pair redrawn for the present netlist: phase spread 2.48 deg
       at tt, 2.85 deg at ss_hot and 2.57 deg at ff_cold on the layout.
     - 1.385 fF from OUTI to ESTI, 1.14 fF of it inside the eight output
       units (0.143 fF each, the PCell's emitter metal 0.24 um from its
       collector pad). The lead at the smallest current grows as
       1 / alpha, which the series feedback cannot follow: a sweep of Xrg
       (2.5 to 20 ohm) and Xcc (23 to 190 fF) reached no better than
       2.39 deg at tt.
     - Steering units from a PCell copy with the emitter Metal2 and Via1
       cut to their lower half (1.128 fF, 1.30 deg at tt), then also the
       emitter Metal1 cut to the emitter window (0.625 fF, 1.23 deg at
       tt, 1.79 deg at ss_hot), then that Metal1 narrowed to 0.3 um
       (0.518 fF, 1.06 deg at tt, 1.65 deg at ss_hot). Still above the
       0.5 deg aimed for at tt.
   * - Against twice the IREF current the array error was 0.74 % FS at
       ss_cold and 0.4995 % FS at ss_hot.
     - A common scale of the input mirror and reference, present on the
       schematic, with the shape error under 0.05 %.
     - Not a layout fault. The row takes full scale from IBVI, which the
       VGA's I0v follows, and the bias configuration runs ss_cold as well.

6. Not done
===========

The following was not run or not drawn.

* Wire resistance is not extracted (parasitics "c"), so no IR drop along
  the VCC buses and gate lines enters the figures.
* No mismatch samples are run in either configuration.
* The code settling of bias_codes and the monitor path were not run on the
  extracted cells.
* The VGA pair configuration runs no ss_cold corner (ss_cold was run once
  by hand, Section 4.5) and no mismatch samples.
* The routes between the blocks of the core are not drawn. The estimated
  loads on the nets of the VGA pair (QI, QQ, OUTI, OUTQ, CTRLI, CTRLQ)
  were taken out of fq_core and the VGA benches when the extracted cell
  came in, so no route outside the cell loads these nets.
* Metal widths of the VGA pair were not checked against current density.
