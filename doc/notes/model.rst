==================
Complex-gain model
==================

1. Model
========

The model in ``forquad/model.py`` predicts the gain of every state from
block runs of the same corner. State n selects code k, SWAP, POLI and POLQ
as ``rtl/fq_ctrl.sv`` decodes it (``forquad.control.decode``), and its gain
is the sum of the I and Q paths::

    S21(n, f) = 2 sum over p in (I, Q) of
                QGEN_p(f) VGA_p(i_p(n), f) [s_p(n) D_p(f) + C_p(f)]

The terms are listed below.

==========  ================================================================
Term        Meaning
==========  ================================================================
QGEN_p      voltage at QI or QQ over the EMF of the 50 ohm source, with the
            VGA pair and all that follows it as load; QGEN_Q / QGEN_I is the
            I/Q amplitude and phase imbalance, ideally j
i_p(n)      control current that arrays A (cos) and B (sin) deliver through
            SWAP into the control core of path p
VGA_p       VGA output voltage over input voltage at i_p, interpolated
            linearly in VGA_p / i between the 16 currents of the block run
s_p(n)      +1 with the polarity bit of path p low, -1 with it high
D_p, C_p    differential and common parts of the S2D and BALUN transfer
            (RFOUT voltage over VGA output voltage, RFOUT into 50 ohm), so
            the transfer is D_p + C_p with the polarity low and -D_p + C_p
            with it high
==========  ================================================================

The factor 2 makes the RFOUT voltage over the source EMF an S21 of a 50 ohm
system. The model is compared with the transistors state by state at
14.5 GHz. The phase difference of each state (model minus macro) has its
common offset removed, as in the RMS phase error of the 64 states, and the
RMS of what is left is ``rms_phase_diff_deg``. The offset and the mean and
RMS gain differences are printed beside it.

2. Block runs
=============

The bench ``model`` (``scripts/model_bench.py compare``) runs three decks of
``benches/model`` in its run folder, one ngspice process after the other.
``$SIGNOFF_NETLIST`` gives the extracted netlists of fq_bias, fq_swap and
fq_vga_pair (parallel fingers merged) and the schematics of the other
blocks, so the block runs and the macro states simulate the same netlists.
The block decks place the blocks of ``fq_core`` other than fq_qgen at their
top level (``benches/model/loads.inc``) with the core's instance and net
names and wire loads. Their start levels are those of
``benches/fq_shifted_guess.inc`` with the prefix ``xdut.xcore.`` taken off,
which the bench writes to ``blocks_guess.inc``. Every operating point of the
block decks converges by direct Newton in 15 to 20 iterations at the four
corners.

The decks and what each gives are listed below.

==========  =====================================================  ==========================
Deck        Circuit and analysis                                   Gives
==========  =====================================================  ==========================
qgen.sp     50 ohm source, fq_qgen, and the core behind it at      QGEN_I, QGEN_Q
            code 0 with SWAP and both polarities low; one
            S-parameter run
blocks.sp   fq_bias, fq_swap, fq_monmux, fq_vga_pair,              i_I, i_Q, VGA_I, VGA_Q at
            fq_vga_lc, both fq_s2d and fq_balun, the VGA           16 currents each;
            inputs driven from 50 ohm through 100 pF; for each     D_p and C_p from code 0
            code and SWAP an operating point (the control          with SWAP low
            currents, read in 0 V sources between fq_swap and
            the control cores) and one S-parameter run; one more
            run with both polarities high
states.sp   fq_shifted driven at the level-shifter inputs as       macro S21 of the 64 states
            in ps_ac, one reset and one S-parameter point at
            14.5 GHz per state
==========  =====================================================  ==========================

Every port has its own excitation in one S-parameter run, which shares one
operating point. The VGA outputs carry 1 Gohm ports, which sense the output
voltage while a VGA input is driven and act as current sources into the
output node when they are driven themselves, so one run gives both VGA gains
and both S2D and BALUN transfers. The block decks run from 13.5 to 15.5 GHz
on a 0.2 GHz grid.

3. Agreement with the transistors
=================================

The figures below come from
``signoff sim signoff/forquad.toml model --corner tt,ff_cold --samples 0``
and the same with ``--corner ss_cold,ss_hot``, at commit cd64b13. Both the
block runs and the macro states use the extracted fq_bias, fq_swap and
fq_vga_pair and the schematics of the other blocks.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
rms_phase_diff_deg (limit 0.5 deg)          0.0298   0.0302   0.0303   0.0302
max_phase_diff_deg                          0.048    0.050    0.050    0.047
phase_offset_deg                            -0.006   -0.007   -0.005   -0.006
rms_gain_diff_db                            0.0024   0.0021   0.0025   0.0024
gain_offset_db                              0.0026   0.0021   0.0025   0.0029
RMS phase error at 14.5 GHz, macro (deg)    0.400    0.533    0.505    0.724
RMS phase error at 14.5 GHz, model (deg)    0.378    0.523    0.494    0.707
==========================================  =======  =======  =======  =======

The agreement rests on the measured dependence of each VGA on its control
current. Recomputed from the runs above with VGA_p / i held at its
full-scale value, rms_phase_diff_deg is 0.24 deg at tt and 0.39 to 0.57 deg
at the other corners. With the common part C_p left out it is 0.031 to
0.032 deg.

The command alone took 88.5 s of user and system time at tt and 87.2 s at
ff_cold (``/usr/bin/time -v``, two corners at a time on the shared machine).
The block runs and the model alone (``scripts/model_bench.py fit``) took
12.4 s at tt. ``signoff sim`` of the two corners took 188.4 s with its own
work.

4. Model figures
================

The model's own figures over 13.5 to 15.5 GHz, worst frequency of the band,
come from the block runs of ``model_fit``
(``signoff sim signoff/forquad.toml model_fit --corner tt,ss_cold,ss_hot,ff_cold --samples 0``,
commit cd64b13).

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
model_rms_phase_error_deg                   0.439    0.683    0.676    0.771
model_max_phase_error_deg                   0.908    1.437    1.395    1.528
model_rms_gain_error_db                     0.084    0.128    0.123    0.089
model_mean_gain_db, 14.5 GHz                1.30     0.36     -0.87    2.75
qgen_amp_imbalance_db, 14.5 GHz             -0.129   -0.101   -0.101   -0.155
qgen_phase_error_deg, 14.5 GHz              0.175    0.375    0.378    0.740
==========================================  =======  =======  =======  =======

``make model-records`` runs the same block runs from 12 to 17 GHz on a
0.1 GHz grid at the four corners (bench ``model_band``, which no row names)
and writes the 64 states to ``build/model/states_CORNER.csv`` and the band
figures to ``build/model/band_CORNER.csv``. The run of commit f95a154
(``make model-records JOBS=2``) gave the figures below, from the model.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
RMS phase error, 12 GHz (deg)               0.88     0.77     0.70     1.99
RMS phase error, 17 GHz (deg)               0.96     1.45     1.48     0.99
Worst RMS phase error, 12 to 17 GHz (deg)   0.96     1.45     1.48     1.99
Worst RMS gain error, 12 to 17 GHz (dB)     0.16     0.25     0.26     0.41
Mean gain, 12 GHz (dB)                      -1.53    -1.21    -2.28    -1.23
Mean gain, 17 GHz (dB)                      -1.37    -3.24    -4.64    1.60
==========================================  =======  =======  =======  =======

5. Model row and planted fault
==============================

The row ``model_phase_error`` holds ``model_fit.model_rms_phase_error_deg``
to at most 1.5 deg at every corner, about twice the worst corner of the
design. ``model_fit`` runs only the block runs (12.4 s at tt), so the planted
fault that the row guards stays cheap.

The fault ``qgen_shunt_coil`` (``tests/faults/qgen_shunt_coil.patch``) types
the shunt coil of the T high-pass as 0.469 nH for 0.649 nH. The figures
below come from ``model_fit`` at the four corners on a copy of commit
cd64b13 with the patch applied.

==========================================  =======  =======  =======  =======
Figure                                      tt       ss_cold  ss_hot   ff_cold
==========================================  =======  =======  =======  =======
model_rms_phase_error_deg, design           0.439    0.683    0.676    0.771
model_rms_phase_error_deg, fault            3.444    3.414    3.408    3.865
qgen_phase_error_deg, fault                 8.66     8.91     8.90     9.25
==========================================  =======  =======  =======  =======

In the model the fault stays under the specification's 5 deg at every
corner. ps_ac was not run on it.
