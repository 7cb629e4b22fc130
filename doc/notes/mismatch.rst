=================================
Mismatch share of the phase error
=================================

1. Model of the mismatch
========================

The kit's mismatch models draw each device instance on its own. The four
kinds of device in the macro are drawn as follows, which decides where the
phase error with mismatch comes from.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Device
     - Mismatch drawn for each instance
   * - npn13G2
     - Area factor of 10 % sigma, whatever Nx. It scales the saturation
       current, the junction capacitances and divides the parasitic
       resistances, so Nx = 2 in one instance matches no better than Nx = 1.
       Only separate instances average out.
   * - sg13_hv_pmos, sg13_hv_nmos
     - Threshold of 4.5 mV um (PMOS) and 7 mV um (NMOS) over the square root
       of W L, and mobility of 0.4 % um (PMOS). The arrays of ``fq_bias``
       (L = 4 um, up to 400 um wide) are far below the HBT figures.
   * - rppd
     - Sheet resistance (1.5 % in the model card), width and length (10 nm
       each).
   * - cap_cmim
     - 1 % um over the square root of the area.

An error dA/A in the amplitude of one path turns a state by
(dA/A) sin(theta) cos(theta) rad. The sign of that product changes from one
quadrant to the next, so its RMS over the 64 states is (dA/A) / sqrt(8) rad,
about 0.2 deg for each percent of I/Q gain ratio. A phase error between the
paths turns the states by up to its own size, 0.35 times it in RMS. Both
are exact in the share script below, which composes the 64 states from block
gains with the decode of the control logic.

2. Block runs
=============

Each block bench holds one block, or one group, with its neighbours
replaced by ideal bias currents or fixed loads, so that only that block
carries mismatch. The benches are in benches/blocks and their configuration
is ``mm_blocks.toml``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - What it holds and prints
   * - mm_bias
     - ``fq_bias`` and ``fq_swap`` at DC with CTRLI and CTRLQ held 0.5 V
       below VCC: the two control currents of the 8 codes in both swap
       positions, and IBVI and IBVQ, which set I0v of each VGA.
   * - mm_vga
     - ``fq_vga_pair`` with ``fq_vga_lc``, the S2D stages and the balun as
       loads, ideal control currents: the complex gain of each path over
       the 16 currents at 13.5, 14.5 and 15.5 GHz (each path driven alone
       from 50 ohm), and the DC share of the steering current that reaches
       each output.
   * - mm_s2d
     - Both ``fq_s2d`` stages and ``fq_balun``, each input driven alone from
       120 ohm at the VGA output level: the gain of each path to RFOUT in
       both polarities.
   * - mm_qgen
     - ``fq_qgen`` into 50 ohm, the emitter choke and the wire load: the
       ratio QQ over QI.
   * - mm_path
     - The whole RF path (``fq_qgen``, the VGA pair and loads, both S2D
       stages, the balun) with ideal control currents and polarity levels:
       S21 of all 64 states, as ps_ac measures it, without the bias block
       and the logic.

Every run was made at tt on the schematics, 30 samples with the seed
20261221, for example::

    signoff sim -j 2 benches/blocks/mm_blocks.toml mm_path --corner tt --samples 30 --seed 20261221 --out build/sim/mm_path
    signoff sim benches/blocks/mm_blocks.toml mm_path --corner tt --samples 0 --out build/sim/mm_path0

and turned into the 64-state RMS phase error by ``scripts/mismatch_share.py``.
The block gains are placed on the ideal cosine and sine weights, so each run
gives the phase error that its block alone would cause. The errors of the
same bench without mismatch are taken off sample by sample, which leaves the
part that mismatch adds::

    python3 scripts/mismatch_share.py path:build/sim/mm_path:mm_path:build/sim/mm_path0

Mean squares of independent blocks add, so the shares are compared in deg
squared.

3. Shares
=========

The table gives the RMS phase error over the 64 states that each block's
mismatch adds, worst of the three frequencies, over 30 samples at tt
(schematic). The last column is the mean square over the samples.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 12 11 11

   * - Block (bench, part)
     - Mean (deg)
     - Sigma (deg)
     - Mean + 3 sigma (deg)
     - Largest (deg)
     - Share (deg^2)
   * - RF path, all blocks but bias (mm_path)
     - 1.14
     - 0.61
     - 2.97
     - 2.73
     - 1.65
   * - VGA pair (mm_vga, OUT over IN)
     - 0.77
     - 0.43
     - 2.06
     - 1.91
     - 0.77
   * - of it, gain magnitude only
     - 0.65
     - 0.43
     - 1.95
     - 1.84
     - 0.60
   * - of it, gain phase only
     - 0.36
     - 0.27
     - 1.16
     - 1.16
     - 0.20
   * - of it, DC split of the steering pair
     - 0.60
     - 0.40
     - 1.79
     - 1.57
     - 0.51
   * - S2D stages and balun (mm_s2d)
     - 0.71
     - 0.42
     - 1.97
     - 1.56
     - 0.68
   * - Quadrature generator (mm_qgen)
     - 0.10
     - 0.09
     - 0.36
     - 0.28
     - 0.017
   * - Bias arrays and swap switch (mm_bias)
     - 0.045
     - 0.015
     - 0.091
     - 0.076
     - 0.002

The three rows under the VGA pair are views of the same runs, magnitude
and phase of the RF gain taken apart and the DC split put in place of the
gain, so they do not add up to the pair's share.

Without mismatch the RF path has 0.386 deg at tt (mm_path), the VGA pair
alone 0.364 deg and the bias block alone 0.004 deg. The RF path with
mismatch, nominal errors included, gives a mean of 1.19 deg, a sigma of
0.58 deg and a mean plus three sigma of 2.92 deg, largest 2.84 deg.

The blocks add up to 1.47 deg^2 against 1.65 deg^2 for the whole path. The
rest comes from the loading of one block by the next (the VGA input on the
generator, the S2D input on the VGA tank), which the separate benches hold
fixed.

The bias block carries almost nothing. Its PMOS arrays are 78 to 1600 um^2
a device, so the largest control current error is about 0.3 % (sigma
0.6 uA of 200 uA), and the I0v of each VGA follows IBVI from the same
mirror. The generator is passive with large capacitors. The phase error
with mismatch is carried by the HBTs of the VGA pair and of the S2D stages,
because the kit draws 10 % of area for each instance:

* The S2D driven transistor (``xq1``, and ``xq2``) is one instance of
  Nx = 2. Its parasitic emitter resistance (14 ohm) is a quarter of the
  56 ohm side resistance that sets the S2D gain, so each path's gain has
  a sigma of about 2.7 %. The Q over I gain ratio after the VGAs has a
  sigma of 3.8 % and its phase 0.6 deg (mm_s2d, 30 samples). The
  polarity quads add little (0.09 % and 0.25 deg between polarities),
  because the off side carries no current.
* The steering split of each VGA is set by four groups of units: output
  (8), dump (8), D1 (16) and D2 (16). The area errors give a sigma of the
  split ratio of 10 % x sqrt(1/8 + 1/8 + 1/16 + 1/16) = 6.1 %; the DC split
  of mm_vga shows 5.5 % (I) and 7.4 % (Q). An error e of the ratio moves
  the path gain by (1 - alpha) e, most at the small codes.
* The eight output units load the tuned VGA load with their collector
  junctions (about 2.5 fF each at zero bias), and their area errors move
  the tank by about 0.7 fF in sigma (estimate). The Q over I phase at full
  scale has a sigma of 1.1 deg.

4. Sizes
========

The carriers are in ``fq_s2d`` and ``fq_vga_pair``, whose netlists this
note leaves unchanged, so the sizes below are proposals. Each was tried on a
copy of the netlist with the same 30 samples. The copies were not
re-centred, so the nominal figures of the VGA copy are off (its tank is
detuned by the added units) and only the mismatch part of each trial
counts.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Trial
     - Share before (deg^2)
     - Share after (deg^2)
     - Mean + 3 sigma after, block alone (deg)
   * - S2D: ``xq1`` and ``xq2`` each four separate Nx = 1 instances, the
       22 ohm emitter rppd raised by the 7 ohm of parasitic emitter
       resistance that the wider device no longer has (l 0.58 to 0.854 um)
     - 0.68
     - 0.09
     - 0.62
   * - VGA: output, dump, D1 and D2 each doubled in separate Nx = 1 units
       (16, 16, 32, 32 a path), all other devices unchanged
     - 0.77
     - 0.47
     - 1.55
   * - of it, gain magnitude
     - 0.60
     - 0.18
     -
   * - of it, gain phase
     - 0.20
     - 0.26
     -

Twice the output units halve the split term but add their junction
capacitance and its spread to the tank, so the phase term grows. The dump,
D1 and D2 units are off the RF path. With 16 dump units and D2 at 32 units
against 16 for D1, which keeps the translinear ratio, the split sigma falls
from 6.1 % to 5.3 % by hand and the tank is not touched. Doubling all four
groups gives 4.3 %.

The mean plus three sigma of the macro is predicted from the path run by
taking off the share that each change removes and scaling the path's
mean plus three sigma (2.92 deg at 1.73 deg^2) by the square root of the
mean square. The bias block adds 0.002 deg^2.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Circuit
     - Mean square (deg^2)
     - Mean + 3 sigma, predicted (deg)
   * - As drawn (mm_path run)
     - 1.73
     - 2.92
   * - S2D pair of four units
     - 1.14
     - 2.37
   * - S2D pair of four units and VGA core doubled
     - 0.84
     - 2.03
   * - S2D pair of four units, run (mm_path on the copy)
     - 0.83
     - 2.07

The S2D change was also run on the whole RF path (mm_path on the copy, 30
samples, seed 20261221, schematic). It gives a mean of 0.81 deg, a sigma of
0.42 deg and a mean plus three sigma of 2.07 deg (largest 2.29 deg, 0.387 deg
without mismatch), better than predicted, because the S2D input also loads
the VGA tank. With the bias block added sample by sample the figures stay
the same (2.07 deg). The S2D change alone therefore leaves about 0.9 deg of
margin under 3 deg and touches no other block. Its cost is twice the emitter
area of the pair, so more base and collector capacitance at the VGA output
and a lower current density, which the S2D and VGA load must be re-centred
for. The copy's S2D gain at 14.5 GHz was 0.3 dB higher and its phase 4.6 deg
later than the original's (mm_s2d without mismatch). The arrays of ``fq_bias`` and the switches of ``fq_swap`` keep
their sizes, headroom and power, since no size of theirs moves the result.

The change applied to ``fq_s2d`` is the smaller one: each side of the pair
is two separate Nx = 1 units, the same emitter area as the one Nx = 2
device it replaces, so the current density, the capacitances and the
emitter resistance stay where they were (``fq_s2d_ac`` and ``fq_s2d_swing``
at tt and ss_hot agree with the Nx = 2 pair within 0.01 dB and 0.1 deg). It
halves the area variance of each side. mm_s2d on it (30 samples, seed
20261221, schematic) gives a mean of 0.48 deg, a sigma of 0.27 deg and a
share of 0.30 deg^2 against 0.68 deg^2, so the RF path is predicted at
1.35 deg^2 and a mean plus three sigma of about 2.6 deg. The four-unit pair
and the VGA changes stay proposals, because both need the S2D input and the
VGA load re-centred, and the VGA units are drawn.

5. Macro run
============

ps_ac was run once with mismatch at tt over CI's eight fixed samples, on the
circuit as drawn (swap switch and bias arrays extracted, the rest
schematic)::

    signoff sim signoff/forquad.toml ps_ac --corner tt --samples 8 -j 2 --out build/sim/mm_ps_ac8

The table gives each sample's figures. The run without mismatch gives
0.381 deg (mm_path 0.386 deg on the same circuit with ideal bias).

.. list-table::
   :header-rows: 1
   :widths: 20 27 27 26

   * - Sample
     - rms_phase_error_deg
     - max_phase_error_deg
     - rms_gain_error_db
   * - 1
     - 1.025
     - 1.733
     - 0.142
   * - 2
     - 1.721
     - 2.623
     - 0.228
   * - 3
     - 1.005
     - 1.646
     - 0.123
   * - 4
     - 2.634
     - 4.130
     - 0.214
   * - 5
     - 1.284
     - 2.444
     - 0.229
   * - 6
     - 1.645
     - 2.820
     - 0.195
   * - 7
     - 0.989
     - 1.646
     - 0.082
   * - 8
     - 0.740
     - 1.287
     - 0.072

Over the eight samples the RMS phase error has a mean of 1.38 deg and a
sigma of 0.61 deg, so the mean plus three sigma is 3.21 deg, and 64 states
are in order in every sample. The RF path bench predicted a mean of 1.19 deg
and a sigma of 0.58 deg over 30 samples. With eight samples the sigma is
known to about 25 %, so the two agree. The row rms_phase_error_mismatch
(at most 5 deg, every sample) holds with 2.63 deg, but the mean plus three
sigma of the circuit as drawn is at or just above 3 deg, which is why the
sizes of Section 4 are proposed. The 30-sample record (make mismatch30) was
not run.

After the S2D change and with the VGA pair extracted, the sign-off run of
commit e05dd1b (``.ci/run`` on a clean clone) gave for the same eight seeds
1.571, 1.520, 2.475, 1.343, 0.659, 1.407, 0.663 and 1.133 deg: a mean of
1.35 deg, a sigma of 0.58 deg and a mean plus three sigma of 3.08 deg, with
0.542 deg without mismatch. The drawn VGA pair carries its own nominal error
and its instance list differs from the schematic's, so these samples are
not draws of the same devices as the table above, and eight samples leave
the sigma uncertain by about a quarter.

The 30-sample record was then run on the tree after that commit, whose
circuit is the same (``make mismatch30``: ps_ac at tt, 30 samples, seed
20261221, bias arrays, swap switch and VGA pair extracted). Every sample
has 64 states in order. The RMS phase error runs from 0.39 to 2.32 deg,
with a mean of 1.00 deg, a sigma of 0.40 deg and a mean plus three sigma of
2.21 deg (RMS gain error 0.059 to 0.28 dB). Pooled with the eight CI samples
the 38 give a mean of 1.07 deg, a sigma of 0.46 deg and a mean plus three
sigma of 2.45 deg, under the 3 deg aimed at.

The S2D emitter resistors were then raised from 22 to 30 ohm and the VGA
input current by 6 % (forquad design notes, Section 5). The sign-off run of
commit c15f8c9 gave for the same eight seeds 1.613, 1.340, 2.377, 1.250,
0.635, 1.298, 0.667 and 1.101 deg: a mean of 1.29 deg, a sigma of 0.55 deg
and a mean plus three sigma of 2.95 deg, with 0.452 deg without mismatch.
The 30-sample record rerun on the tree of commit b188dce, whose circuit is
that of the sign-off run (``make mismatch30``, same seed), has 64 states in
order in every sample. Its RMS phase error runs from 0.37 to 2.18 deg, with
a mean of 0.92 deg, a sigma of 0.39 deg and a mean plus three sigma of
2.10 deg (RMS gain error 0.062 to 0.26 dB). The 38 samples together give a
mean of 1.00 deg, a sigma of 0.45 deg and a mean plus three sigma of
2.34 deg.

6. Design failures
==================

The table lists the failures met in this work with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The RF path with mismatch reaches a mean plus three sigma of 2.92 deg
       at tt (mm_path, 30 samples), against the aim of 3 deg with margin.
     - The kit draws 10 % of area for each HBT instance whatever its size.
       The S2D driven transistor is one Nx = 2 instance whose emitter
       resistance is a quarter of the side resistance (0.68 deg^2), and the
       VGA steering split rests on 8 output and 8 dump units (0.60 deg^2,
       with 0.20 deg^2 more from the output units on the tank).
     - Not applied. Proposed: the S2D pair as four Nx = 1 instances a side
       with the emitter rppd raised by 7 ohm (trial 0.09 deg^2; RF path
       2.07 deg on the copy), and if more margin is wanted the VGA dump, D1 and D2
       units doubled (Section 4).
   * - The first mm_vga run voided all 30 samples with "no such device or
       model name".
     - A ``foreach`` variable inside a device vector name
       (``@q.xpair.xqouti$u.qnpn13g2[ic]``) is not expanded where ngspice
       reads the name.
     - Each unit's collector current written out by name.
