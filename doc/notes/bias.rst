=============================================
Bias arrays, swap, monitor and level shifters
=============================================

1. Design
=========

``fq_bias`` takes the 100 uA reference into IREF, where it meets an
hv NMOS diode (40/4 um). A 2:1 NMOS copy pulls 200 uA through the PMOS
reference (400/4 um) and two rppd in series. The upper rppd sets the
reference drain about 0.6 V above the gate line, so the reference works at a
Vsd of 0.43 to 0.50 V, close to that of the array devices. The arrays copy
it with no cascode and without the usual error of a diode-connected
reference, and the drop left for the arrays and switches is what the
headroom needs. The lower rppd sets the gate of the cascodes on the four
100 uA bias outputs (IBVI, IBVQ, IBTI, IBTQ), which puts their mirror
devices at the same Vsd as the reference.

Array A holds eight PMOS devices of 400 um x cos(theta_k) and array B eight
of 400 um x sin(theta_k), all with L = 4 um and fingers of at most 10 um, so
400 um gives I0 = 200 uA. Each device reaches IA or IB through its own PMOS
code switch (L = 0.4 um), whose width follows the weight for a drop of about
20 mV. CODEBk low selects code k. The copy arrays are equal to A and B and
reach IAC and IBC through code switches of half width and one copy-enable
switch per array, driven by an inverted MONEN. With MONEN low the copy
devices sit at zero Vds and draw nothing.

The gate line of all arrays carries about 190 pF. A code change moves
channel charge onto it, because the device that turns off fills its channel
at zero Vds and the one that turns on empties part of its channel into
saturation. A balance array of seven devices, selected by the same code and
drained to ground, tops the selected A and B pair up to the constant width
400 um x (cos 42.1875 deg + sin 42.1875 deg). The net charge of a code change
is then zero and the supply current does not depend on the code. This
follows the switched current arrays of Control circuits for integrated
D-band phased-array transceivers, Section V, in using PMOS mirrors with
switches sized toward the large weights.

``fq_swap`` is two PMOS DPDT switches (100/0.4 um for the main currents,
50/0.4 um for the copies). SW low connects IA to CTRLI and IB to CTRLQ, and
SW high exchanges them. The copies follow the same SW, so each copy is a
copy of what its VGA receives (forquad architecture, Section 2.3).

``fq_monmux`` connects CPI to MON with MONI high and CPQ to MON with MONQ
high, through transmission gates of 50/0.4 um PMOS and 10/0.45 um NMOS.
With MON at 1.8 V only the PMOS conducts. The copy that is not selected
floats to VCC and its device draws nothing.

``fq_lshift`` has an sg13_lv inverter on VDDL for the complement input, a
cross-coupled hv stage (4/0.45 um NMOS pull-downs against 1/1 um PMOS
loads, so the pull-downs win with only 1.08 V on their gates at ss_cold) and
two hv inverters (8/0.4 and 4/0.45 um) that drive Y = A and YB = not A. It
draws no static current.

2. Ports and levels
===================

The ports are in the order of forquad architecture, Section 2. The table
gives the DC level of each port.

============  =============================================  ==============================
Cell          Port                                           Level
============  =============================================  ==============================
fq_bias       IREF (100 uA in)                               1.00 to 1.11 V
fq_bias       CODEB0 to CODEB7, MONEN                        0 or VCC
fq_bias       IA, IB (sourced)                               VCC - 0.48 V with CTRL at VCC - 0.5 V
fq_bias       IAC, IBC (sourced, MONEN high)                 1.87 to 1.90 V with MON at 1.8 V
fq_bias       IBVI, IBVQ, IBTI, IBTQ (100 uA sourced)        0.6 to 1.2 V, set by the load diode
fq_swap       IA IB IAC IBC, SW SWB, CTRLI CTRLQ CPI CPQ     as above, controls 0 or VCC
fq_monmux     CPI CPQ, MONI MONIB MONQ MONQB, MON            MON forced to 1.8 V in test mode
fq_lshift     A (VDDL logic), Y YB (VCC logic)               0 or VDDL in, 0 or VCC out
============  =============================================  ==============================

The table gives the inner levels at code 0 from the bias_ratio runs, with
CTRL held 0.5 V below VCC and MON at 1.8 V.

=====================================  =======  =======  =======  =======
Level                                  tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
IREF pin (V)                           1.047    1.113    1.098    0.998
Mirror gate line (V)                   1.465    1.259    1.311    1.624
Reference Vsd (V)                      0.461    0.495    0.429    0.487
Array A device Vsd, code 0 (V)         0.467    0.463    0.455    0.477
Copy A device Vsd, code 0 (V)          0.548    0.423    0.394    0.700
=====================================  =======  =======  =======  =======

3. Currents
===========

With MONEN low the supply current of ``fq_bias`` is 200 uA for the
reference, 1.4125 I0 = 283 uA for the selected A, B and balance devices, and
400 uA for the four bias outputs. The bias_ratio runs give 876 to 885 uA at
the four corners, against the budget of 1.0 mA. In test mode the selected
copy adds up to 200 uA. ``fq_swap``, ``fq_monmux`` and ``fq_lshift`` draw
no static current.

4. Block figures
================

Every figure below comes from the schematic, with the kit's operating-limit
warnings on. No run.log holds an "exceeded" line.

4.1 Ratios, copies and headroom
-------------------------------

The bias_ratio bench holds CTRLI, CTRLQ and MON at fixed levels and steps
the codes with DC controls. A weight error is the current against
Table 1 x 200 uA. The alpha error is the current against Table 1 x twice the
IBVI current, which is what the VGA split fraction alpha sees, because its
I0v is derived from IBVI. The copy error is MON against the CTRL current of
the same path, for every code, both swap positions and CTRL at VCC - 0.45 V
and VCC - 0.6 V. The headroom error is the current with 0.42 V across array,
code switch and swap switch against the current with 0.6 V.
The figures were made by
``signoff sim benches/blocks/bias.toml bias_ratio --corner tt,ss_cold,ss_hot,ff_cold -j 2``.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
weight_err_max_pct (%)                 0.069    0.684    0.423    0.374
alpha_err_max_pct (%)                  0.153    0.124    0.127    0.186
copy_err_max_pct (%)                   0.221    0.143    0.313    0.269
headroom_err_max_pct (%)               0.241    0.202    0.395    0.189
leak_monen_low_na (nA)                 0.0043   <0.001   0.099    <0.001
idd_bias_ua (uA)                       881.5    876.3    878.4    884.8
ibias_err_max_pct (%)                  0.175    0.750    0.497    0.192
=====================================  =======  =======  =======  =======

The weight errors of one corner are nearly equal for all 16 weights (within
0.1 %). They are the gain error of the input mirror and the reference, and
IBVI carries the same error, so the alpha error stays under 0.2 %.

The mismatch run
``signoff sim benches/blocks/bias.toml bias_ratio --corner tt --samples 8 -j 2``
gave the ranges in the table over the eight samples.

=====================================  ====================
Figure                                 8 samples at tt
=====================================  ====================
weight_err_max_pct (%)                 0.18 to 1.02
alpha_err_max_pct (%)                  0.17 to 0.61
copy_err_max_pct (%)                   0.45 to 0.75
headroom_err_max_pct (%)               0.238 to 0.242
ibias_err_max_pct (%)                  0.09 to 1.18
idd_bias_ua (uA)                       875 to 884
=====================================  ====================

4.2 Codes through swap and monitor
----------------------------------

The bias_codes bench drives every control through a 50 ohm port with
100 ps edges, a kit sg13g2_buf_1 and its own ``fq_lshift``. Nine normal-mode
steps of 200 ns (codes 0, 7, 1, 6, 2, 5, 3, 4, 0) are followed by MONEN high,
1.2 us of wait, and the 16 test steps (codes 0 to 7 with MONI, then with
MONQ). The settle error is the current 100 ns after a normal-mode code
change against the current at the end of the step. The figures were made by
``signoff sim benches/blocks/bias.toml bias_codes --corner ss_cold,ff_cold -j 2``
and by the same command with ``--corner tt,ss_hot``.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
code_weight_err_max_pct (%)            0.134    0.714    0.583    0.447
code_settle_err_max_pct (%)            0.014    0.011    0.007    0.022
test_weight_err_max_pct (%)            0.636    1.040    1.002    0.935
code_copy_err_max_pct (%)              0.147    0.044    0.095    0.198
ctrl_headroom_min_v (V)                0.453    0.473    0.438    0.472
idd_normal_ua (uA)                     889.2    882.9    885.3    893.3
idd_test_ua (uA)                       1019     1011     1014     1024
=====================================  =======  =======  =======  =======

The test-mode weight error is larger than the normal-mode one at the first
step after MONEN rises and at the step where MONQ replaces MONI, because
those events change the copy devices' channel charge and the balance array
does not cover them. The copy error is not affected, because the copy and
its VGA current share the gate line.

4.3 Level shifter
-----------------

The bias_lshift bench drives ``fq_lshift`` from a kit sg13g2_buf_1 behind a
50 ohm port with 100 ps edges and loads Y and YB with the SW and SWB gates
of an ``fq_swap`` whose channels are held 0.45 V below VCC. The figures were
made by
``signoff sim benches/blocks/bias.toml bias_lshift --corner tt,ss_cold,ss_hot,ff_cold -j 2``.
The VDDL current includes the kit buffer.

=====================================  =======  =======  =======  =======
Figure                                 tt       ss_cold  ss_hot   ff_cold
=====================================  =======  =======  =======  =======
tpd_max_ns (ns)                        1.95     2.36     3.04     1.34
slew_y_ns, 10 to 90 % (ns)             1.01     1.07     1.36     0.75
high_min_v (V)                         2.500    2.375    2.375    2.625
vcc_static_na (nA)                     0.0014   <0.001   0.078    0.0015
vddl_static_na (nA)                    0.15     0.006    0.14     0.22
=====================================  =======  =======  =======  =======

4.4 Stand-in loads
------------------

The table lists the stand-ins used in place of the next stages.

=====================  =============================================================
Bench                  Stand-in
=====================  =============================================================
bias_ratio             CTRLI, CTRLQ held at VCC - 0.42, 0.45, 0.5 or 0.6 V; MON held at 1.8 V; bias pins held at 0.6, 0.9 or 1.2 V
bias_codes             per path a diode-connected npn13G2 D1 (Nx = 1) on CTRL with 3 pF cap_cmim, a diode-connected D2 from B2 held at VCC - 0.54 V, emitters sunk by an ideal 210 uA; bias pins into diode-connected npn13G2; MON held at 1.8 V
bias_lshift            SW and SWB gates of an fq_swap, channels held at VCC - 0.45 V
=====================  =============================================================

5. Open points
==============

In test mode the main and copy currents move together but are not fully
settled at two steps. In a hand run of the bias_codes deck at tt that
printed every step, the largest errors against Table 1 are 0.64 %
at the end of the first test step, 1.4 us after MONEN rises, and 0.53 % at
the end of the step where MONQ replaces MONI, against 0.13 % in normal mode.
The copy error stays under 0.2 %, so the monitor figure is not affected,
but a tester that also checks the absolute MON current should allow a
longer first step. The settling time after MONEN was not measured further.

At tt, in bias_ratio (including the eight mismatch samples) and in
bias_codes, some operating points fail gmin stepping and then converge by
source stepping. None of them fails, and the transient of bias_codes starts
from a converged operating point.

The arrays, swap and copy paths were checked at the four corners only.
The crossings that the specification asks for (slow and cold, fast and hot
at low supply) were not run. Mismatch was run at tt only, on bias_ratio.

The design failures met while building these blocks, with cause and fix, are
in the forquad design notes, Section 4.
