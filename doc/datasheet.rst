.. Generated from the sign-off run of commit 69de0be (2026-12-22, .ci/run on
   a clean clone) by the command below. Do not edit it, but run the command
   again on a new run folder.

   python3 scripts/datasheet.py build/ci_run/signoff --commit 69de0be --date 2026-12-22 --command '.ci/run on a clean clone' --mon-range build/monrange.csv --mon-range-run 'make monrange at commit 648f514, 2026-12-22' --model-records build/model --model-records-run 'make model-records at commit f105a87, 2026-12-22'

================================================================================
forquad datasheet
================================================================================

forquad is a 6-bit vector-sum phase shifter hard macro for 13.5 to 15.5 GHz
phased-array receivers on IHP SG13G2. It sits after the LNA of each channel and
sets 64 phase states at odd multiples of 2.8125 deg with equal gain. The RF
path is npn13G2 and sg13_hv devices on a 2.5 V supply, the control logic is 1.2
V sg13_lv standard cells, and a DC test mode lets a production tester check
every bias state without RF equipment. All errors are untrimmed, and there is
no calibration.

Every figure of this datasheet comes from the sign-off run of commit 69de0be,
made on 2026-12-22 by .ci/run on a clean clone, unless the text says otherwise.

1. Description
================================================================================

A passive quadrature generator (pi low-pass and T high-pass) splits RFIN into I
and Q vectors. Each drives a VGA, a common-base HBT input at constant current
followed by a current-steering pair whose gain is linear in its DC control
current. Single-to-differential stages with HBT polarity quads add the two
weighted vectors, and a lumped balun drives RFOUT. Two PMOS mirror arrays (A,
cosine, and B, sine) hold the eight current pairs. A double-pole double-throw
switch exchanges the two currents between the I and Q VGAs, so the states theta
and 90 - theta share one pair (half-quadrant control), and the polarity quads
cover the four quadrants.

::

                +--------+  QI  +-------+ OUTI +-------------+
    RFIN -||--> |  QGEN  |----->| VGA I |----->| S2D I + quad|---+ OUTP/OUTN
     (50 ohm)   | pi-LPF |  QQ  +-------+ OUTQ +-------------+   +--> BALUN --> RFOUT (50 ohm)
                | T-HPF  |----->| VGA Q |----->| S2D Q + quad|---+
                +--------+      +---^---+      +------^------+
                            CTRLI|   |CTRLQ     POLI,POLQ
                             +---+---+---+
       IREF --> BIAS arrays A (cos), B (sin) --> SWAP (DPDT) --> MONMUX --> MON
                      ^ CODE[7:0]          ^ SWAP          ^ MONI, MONQ
       P[5:0], TEST, TCK, RST_N --> fq_ctrl (1.2 V logic) --> level shifters (2.5 V)

2. Pins
================================================================================

The macro pins are listed below.

========  ==========  ==================================================
Pin       Type        Function
========  ==========  ==================================================
RFIN      RF in       RF input, 50 ohm, DC-blocked inside
RFOUT     RF out      RF output, 50 ohm, DC-blocked inside
IREF      analog in   bias reference, sunk by the macro
MON       analog out  monitor current in test mode, forced by the tester
P5 to P0  logic in    phase word, state n = P[5:0]
TEST      logic in    high selects the DC test mode
TCK       logic in    tester clock, one test step a rising edge
RST_N     logic in    low clears the test step counter
VCC       supply      2.5 V, RF path, bias and level shifters
VDDL      supply      1.2 V, control logic
GND       supply      ground
========  ==========  ==================================================

3. Control
================================================================================

The phase word P[5:0] selects state n = P[5:0] with the phase (2n + 1) x 2.8125
deg. P[2:0] selects the pair, P[3] the half of the quadrant and P[5:4] the
quadrant. The decode is combinational. CODE is one-hot (CODEBk low in the core
selects pair k), SWAP high gives array B to the I VGA and array A to the Q VGA,
and POLI and POLQ invert the I and the Q vector. The table is written by script
from the decode of the control logic, and the phase of each row is checked
against its I and Q currents. The I and Q columns give the array and pair that
each VGA receives, with the sign that its polarity quad applies. Ak is cos((2k
+ 1) x 2.8125 deg) and Bk is sin((2k + 1) x 2.8125 deg) of the array full
scale, which is 2 IREF.

==  ======  ===========  ====  ====  ====  ====  =====  =====
n   P[5:0]  Phase (deg)  CODE  SWAP  POLI  POLQ  I VGA  Q VGA
==  ======  ===========  ====  ====  ====  ====  =====  =====
0   000000  2.8125       0     0     0     0     +A0    +B0
1   000001  8.4375       1     0     0     0     +A1    +B1
2   000010  14.0625      2     0     0     0     +A2    +B2
3   000011  19.6875      3     0     0     0     +A3    +B3
4   000100  25.3125      4     0     0     0     +A4    +B4
5   000101  30.9375      5     0     0     0     +A5    +B5
6   000110  36.5625      6     0     0     0     +A6    +B6
7   000111  42.1875      7     0     0     0     +A7    +B7
8   001000  47.8125      7     1     0     0     +B7    +A7
9   001001  53.4375      6     1     0     0     +B6    +A6
10  001010  59.0625      5     1     0     0     +B5    +A5
11  001011  64.6875      4     1     0     0     +B4    +A4
12  001100  70.3125      3     1     0     0     +B3    +A3
13  001101  75.9375      2     1     0     0     +B2    +A2
14  001110  81.5625      1     1     0     0     +B1    +A1
15  001111  87.1875      0     1     0     0     +B0    +A0
16  010000  92.8125      0     1     1     0     -B0    +A0
17  010001  98.4375      1     1     1     0     -B1    +A1
18  010010  104.0625     2     1     1     0     -B2    +A2
19  010011  109.6875     3     1     1     0     -B3    +A3
20  010100  115.3125     4     1     1     0     -B4    +A4
21  010101  120.9375     5     1     1     0     -B5    +A5
22  010110  126.5625     6     1     1     0     -B6    +A6
23  010111  132.1875     7     1     1     0     -B7    +A7
24  011000  137.8125     7     0     1     0     -A7    +B7
25  011001  143.4375     6     0     1     0     -A6    +B6
26  011010  149.0625     5     0     1     0     -A5    +B5
27  011011  154.6875     4     0     1     0     -A4    +B4
28  011100  160.3125     3     0     1     0     -A3    +B3
29  011101  165.9375     2     0     1     0     -A2    +B2
30  011110  171.5625     1     0     1     0     -A1    +B1
31  011111  177.1875     0     0     1     0     -A0    +B0
32  100000  182.8125     0     0     1     1     -A0    -B0
33  100001  188.4375     1     0     1     1     -A1    -B1
34  100010  194.0625     2     0     1     1     -A2    -B2
35  100011  199.6875     3     0     1     1     -A3    -B3
36  100100  205.3125     4     0     1     1     -A4    -B4
37  100101  210.9375     5     0     1     1     -A5    -B5
38  100110  216.5625     6     0     1     1     -A6    -B6
39  100111  222.1875     7     0     1     1     -A7    -B7
40  101000  227.8125     7     1     1     1     -B7    -A7
41  101001  233.4375     6     1     1     1     -B6    -A6
42  101010  239.0625     5     1     1     1     -B5    -A5
43  101011  244.6875     4     1     1     1     -B4    -A4
44  101100  250.3125     3     1     1     1     -B3    -A3
45  101101  255.9375     2     1     1     1     -B2    -A2
46  101110  261.5625     1     1     1     1     -B1    -A1
47  101111  267.1875     0     1     1     1     -B0    -A0
48  110000  272.8125     0     1     0     1     +B0    -A0
49  110001  278.4375     1     1     0     1     +B1    -A1
50  110010  284.0625     2     1     0     1     +B2    -A2
51  110011  289.6875     3     1     0     1     +B3    -A3
52  110100  295.3125     4     1     0     1     +B4    -A4
53  110101  300.9375     5     1     0     1     +B5    -A5
54  110110  306.5625     6     1     0     1     +B6    -A6
55  110111  312.1875     7     1     0     1     +B7    -A7
56  111000  317.8125     7     0     0     1     +A7    -B7
57  111001  323.4375     6     0     0     1     +A6    -B6
58  111010  329.0625     5     0     0     1     +A5    -B5
59  111011  334.6875     4     0     0     1     +A4    -B4
60  111100  340.3125     3     0     0     1     +A3    -B3
61  111101  345.9375     2     0     0     1     +A2    -B2
62  111110  351.5625     1     0     0     1     +A1    -B1
63  111111  357.1875     0     0     0     1     +A0    -B0
==  ======  ===========  ====  ====  ====  ====  =====  =====

The insertion phase rises with n, because the Q vector leads the I vector by 90
deg. The table gives the phase relative to the macro's own insertion phase,
which is common to every state.

4. Power-up
================================================================================

VCC and IREF are applied first and VDDL after them, with TEST and RST_N low and
the phase word no higher than VDDL. While VDDL is at 0 the level shifters hold
a defined state of their own, with CODEB0 to CODEB7 high, so that no array
device is selected, and SW, POLI and POLQ low. Neither control core then
receives current, and the RF path carries no signal. When VDDL has ramped, the
macro takes the state of the phase word.

The power-up bench (ps_powerup) holds VCC and IREF up from its operating point,
keeps VDDL at 0 for 300 ns and then ramps it in 100 ns, with phase word 21
following VDDL. With VDDL off it held 11 of the 11 lines at their defined
levels at its worst corner, at most 0.0007455 uA flowed into either control
core, and the phase word took effect at 4 of 4 corners (rows
powerup_lines_defined, powerup_ctrl_off and powerup_state_reached). The order
VDDL before VCC was not simulated.

5. Recommended operating conditions
================================================================================

The macro is specified and simulated over the conditions below. The RF input
limit is the level that every corner holds with no device beyond the PDK's
operating limits. Stronger inputs were not simulated.

=====================================  =====  ===  =====  ====  ================
Parameter                              Min    Typ  Max    Unit  Covered by
=====================================  =====  ===  =====  ====  ================
VCC                                    2.375  2.5  2.625  V     every corner
VDDL                                   1.08   1.2  1.32   V     every corner
Temperature                            -40    27   85     C     every corner
IREF, sunk by the macro                90     100  110    uA    op_limits_iref
RF input power, available from 50 ohm  —      —    0      dBm   overdrive_limits
MON in test mode, forced               —      1.8  —      V     ps_monitor
=====================================  =====  ===  =====  ====  ================

The sign-off corners are the following. Resistors, capacitors and HBTs take the
PDK's worst-case or best-case sets as listed.

=======  =======  =======  ========  ===============  =========================
Corner   Process  VCC (V)  VDDL (V)  Temperature (C)  res, cap, hbt
=======  =======  =======  ========  ===============  =========================
tt       tt       2.5      1.2       27               typical, typical, typical
ss_cold  ss       2.375    1.08      -40              wcs, wcs, wcs
ss_hot   ss       2.375    1.08      85               wcs, wcs, wcs
ff_cold  ff       2.625    1.32      -40              bcs, bcs, bcs
=======  =======  =======  ========  ===============  =========================

6. Electrical characteristics
================================================================================

Each row of the sign-off run is given over the corners (least, typical-corner
and greatest figure) and, where it has them, over its mismatch samples (least,
mean and greatest). The Netlist column tells what was simulated.

================  ===================================================================
Netlist           Meaning
================  ===================================================================
extracted core    the macro with its drawn blocks from their extracted layouts
schematic         the macro from its schematics alone
extracted layout  one drawn block alone, from its extracted layout
model             the complex-gain model of the 64 states
command           a figure of a project command (logic bench, logic flow), as printed
================  ===================================================================

In this run the extracted core holds fq_vga_pair, fq_bias and fq_swap from
their extracted layouts, and fq_ind, fq_qgen, fq_vga_lc, fq_s2d, fq_balun,
fq_monmux and fq_lshift as schematics with estimated route loads. The sign-off
report calls its rows met on the schematic, because not every block is drawn.

6.1 Macro
--------------------------------------------------------------------------------

The table gives every row of the macro configuration, in the order of the
specification, for the run of commit 69de0be (2026-12-22).

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 9 8 6 10 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
   * - States in order at 14.5 GHz (phase step from the state before between 0 and 11.25 deg, gain within 3 dB of the mean), typical corner (``main_states_tt``)
     - tt
     - 64
     - 64
     - 64
     - states
     - at least 64
     - extracted core
   * - States in order at 14.5 GHz (phase step from the state before between 0 and 11.25 deg, gain within 3 dB of the mean) (``main_states``)
     - every corner
     - 64
     - 64
     - 64
     - states
     - at least 64
     - extracted core
   * - RMS phase error, 64 states, worst frequency from 13.5 to 15.5 GHz (``rms_phase_error``)
     - every corner
     - 0.4542
     - 0.4542
     - 0.788
     - deg
     - at most 5
     - extracted core
   * - RMS phase error with mismatch, 64 states, worst frequency from 13.5 to 15.5 GHz (``rms_phase_error_mismatch``)
     - tt, 8 samples
     - 0.2988
     - 1.048 (mean)
     - 1.825
     - deg
     - at most 5
     - extracted core
   * - RMS phase error, stretch goal (``rms_phase_error_stretch``)
     - every corner
     - 0.4542
     - 0.4542
     - 0.788
     - deg
     - at most 3 (stretch)
     - extracted core
   * - RMS gain error, 64 states, worst frequency from 13.5 to 15.5 GHz (``rms_gain_error``)
     - every corner
     - 0.08501
     - 0.08501
     - 0.1294
     - dB
     - at most 1.2
     - extracted core
   * - Gain averaged over the 64 states at 14.5 GHz (``mean_gain``)
     - every corner
     - -0.8751
     - 1.295
     - 2.751
     - dB
     - at least -3
     - extracted core
   * - Input return loss, worst state and frequency from 13.5 to 15.5 GHz (``input_return_loss``)
     - every corner
     - 21.41
     - 22.16
     - 23.29
     - dB
     - at least 10
     - extracted core
   * - Input 1 dB compression point at 14.5 GHz, highest-gain state, one stepped-amplitude transient (``input_p1db``)
     - every corner
     - -5.696
     - -4.181
     - -2.965
     - dBm
     - at least -10
     - extracted core
   * - Input 1 dB compression point, stretch goal (``input_p1db_stretch``)
     - every corner
     - -5.696
     - -4.181
     - -2.965
     - dBm
     - at least -6 (stretch)
     - extracted core
   * - Least stability factor mu of the two-port over every state, 0.1 to 50 GHz (``stability``)
     - every corner
     - 1.047
     - 1.052
     - 1.058
     - —
     - at least 1
     - extracted core
   * - Largest difference between the monitor current and the current its VGA receives, 16 test steps (``monitor_error``)
     - every corner
     - 0.07011
     - 0.07011
     - 0.1832
     - %
     - at most 3
     - extracted core
   * - Monitor current error with mismatch, 16 test steps (``monitor_error_mismatch``)
     - tt, 8 samples
     - 0.2374
     - 0.35 (mean)
     - 0.5033
     - %
     - at most 3
     - extracted core
   * - Power from both supplies in the worst of the 64 states, taken from a transient (``supply_power``)
     - tt
     - 36.91
     - 36.91
     - 36.91
     - mW
     - at most 40
     - extracted core
   * - RMS difference between the complex-gain model and the transistors over the 64 states at 14.5 GHz (``model_agreement``)
     - every corner
     - 0.02981
     - 0.02981
     - 0.0303
     - deg
     - at most 0.5
     - model
   * - Self-checking bench of the control logic against the state map (``ctrl_bench``)
     - no analog corner
     - 0
     - 0
     - 0
     - checks
     - at most 0
     - command
   * - Outputs still unknown after reset (``ctrl_reset``)
     - no analog corner
     - 0
     - 0
     - 0
     - outputs
     - at most 0
     - command
   * - Worst setup slack after routing, slow corner, 5% derate (``ctrl_setup_slack``)
     - no analog corner
     - 57.99
     - 57.99
     - 57.99
     - ns
     - at least 0
     - command
   * - Worst hold slack after routing, fast corner, 5% derate (``ctrl_hold_slack``)
     - no analog corner
     - 0.1682
     - 0.1682
     - 0.1682
     - ns
     - at least 0
     - command
   * - Detailed-routing and DRC violations of the routed control logic (``ctrl_route``)
     - no analog corner
     - 0
     - 0
     - 0
     - violations
     - at most 0
     - command
   * - RFOUT 2 to 3 ns after a 30 ps kick at RFIN against its first peak, worst of 16 states; an oscillation reads near 0 dB (``settle_ringing``)
     - every corner
     - -66.38
     - -64.34
     - -61.22
     - dB
     - at most -40
     - extracted core
   * - States whose operating point, with the decoded controls set at the level-shifter inputs, holds them; any device-limit warning fails the run (``op_limits``)
     - every corner
     - 64
     - 64
     - 64
     - states
     - at least 64
     - extracted core
   * - The same check with IREF and every current derived from it 10 % low and 10 % high, both in each run (``op_limits_iref``)
     - every corner, iref_spread 0.1
     - 64
     - 64
     - 64
     - states
     - at least 64
     - extracted core
   * - Largest Newton iteration count of one operating point in ps_ac; an operating point that falls back to gmin stepping counts several hundred (``newton_iterations``)
     - every corner
     - 19
     - 20
     - 20
     - iterations
     - at most 100
     - extracted core
   * - States whose operating point, reached through the logic in the 64-state power transient, holds its decoded controls; any device-limit warning fails the run (``op_limits_logic``)
     - tt
     - 64
     - 64
     - 64
     - states
     - at least 64
     - extracted core
   * - States whose operating point holds its decoded controls and passes the device-limit check, with mismatch (``op_limits_mismatch``)
     - tt, 8 samples
     - 64
     - 64 (mean)
     - 64
     - states
     - at least 64
     - extracted core
   * - The device-limit check with mismatch at the slow and cold corner, where the steering Vce margin is least (``op_limits_mismatch_cold``)
     - ss_cold, 8 samples
     - 64
     - 64 (mean)
     - 64
     - states
     - at least 64
     - extracted core
   * - 0 dBm available held at 14.5 GHz with array B's code 0, the smallest weight, in the I VGA; any device-limit warning fails the run (``overdrive_limits``)
     - every corner
     - 3
     - 3
     - 3
     - ns
     - at least 2.5
     - extracted core
   * - Largest current into either control core with VCC and IREF up and VDDL at 0, through the logic (``powerup_ctrl_off``)
     - every corner
     - 1.007e-14
     - 4.251e-05
     - 0.0007455
     - uA
     - at most 1
     - extracted core
   * - CODEB0 to 7 high, SW, POLI and POLQ low while VDDL is at 0 (``powerup_lines_defined``)
     - every corner
     - 11
     - 11
     - 11
     - lines
     - at least 11
     - extracted core
   * - The phase word holds its decoded controls after VDDL has ramped up (``powerup_state_reached``)
     - every corner
     - 1
     - 1
     - 1
     - —
     - at least 1
     - extracted core
   * - RMS phase error of the 64 states that the complex-gain model predicts from the block runs, worst frequency from 13.5 to 15.5 GHz (``model_phase_error``)
     - every corner
     - 0.4386
     - 0.4386
     - 0.7712
     - deg
     - at most 1.5
     - extracted core
   * - Largest difference between the monitor current and the current its VGA receives at the end of each 200 ns dwell, 16 test steps taken through the logic on TCK (``monitor_error_transient``)
     - every corner
     - 0.0885
     - 0.0885
     - 0.2707
     - %
     - at most 3
     - extracted core
   * - Test steps whose control lines, reached through the logic, hold their decode at the end of the dwell; any device-limit warning in the transient fails the run (``testmode_limits_logic``)
     - every corner
     - 16
     - 16
     - 16
     - steps
     - at least 16
     - extracted core
   * - Normal mode into test steps 0 and 1 and back with the phase word held: each dwell ends with its own control lines and both control-core currents end within 0.1 % of their values before; any device-limit warning fails the run (``modechange_state_ok``)
     - tt, ff_cold
     - 1
     - 1
     - 1
     - —
     - at least 1
     - extracted core

6.2 Drawn blocks alone
--------------------------------------------------------------------------------

Each drawn block has its own configuration with DRC, LVS and its own rows on
the extracted cell, in the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 14 8 9 8 6 10 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Netlist
   * - Largest error of the 16 array currents (A and B, 8 codes) against the cosine and sine weights, in % of full scale taken as twice the IBVI current (the VGA's I0v follows IBVI), CTRL 0.45 and 0.6 V below VCC; 0.5 % FS in one weight is about 0.3 deg of phase. ss_cold is in the corners because it is the worst for this block (``array_weight_error``)
     - every corner
     - 0.1882
     - 0.2296
     - 0.2358
     - %
     - at most 0.5
     - extracted layout
   * - Main current entering the switch less the current reaching CTRLI or CTRLQ, in % of the current entering, worst of 8 codes, both swap positions and CTRL 0.45 and 0.6 V below VCC; 0.1 % is a fifth of the array weight limit (``swap_loss``)
     - tt, ss_hot, ff_cold
     - 1.05e-09
     - 6.026e-07
     - 0.0002517
     - %
     - at most 0.1
     - extracted layout
   * - VGA insertion phase at 14.5 GHz over the 16 control currents, largest less smallest, worse path; 2 deg keeps a third of the 3 deg allotment of the forquad architecture, Section 3, Table 6 (``vga_phase_spread``)
     - every corner
     - 0.6435
     - 0.9917
     - 1.666
     - deg
     - at most 2
     - extracted layout
   * - Phase margin of the VGA input-bias loop (base helper, reference transistor, 1 pF pole at N1), loop gain by double injection at the N1 end of the reference collector resistor, worse path (``vga_loop_phase_margin``)
     - every corner
     - 70.8
     - 73.2
     - 76.43
     - deg
     - at least 45
     - extracted layout

7. Typical performance
================================================================================

The plots are drawn from the records of the same run, at every corner. The RMS
errors are taken after the common phase offset and the mean gain are removed.

.. figure:: plots/ds_states.png

   Gain and phase of the 64 states at the centre frequency, from ps_ac.

.. figure:: plots/ds_band_errors.png

   RMS phase and gain error over the band, from ps_ac, with the mismatch samples at the typical corner in grey.

.. figure:: plots/ds_return_loss.png

   Input return loss of the worst state over the band, from ps_ac.

.. figure:: plots/ds_compression.png

   Gain of the highest-gain state against the available input power, from the stepped transient of ps_p1db.

7.1 Model from 12 to 17 GHz
--------------------------------------------------------------------------------

Beyond the band the figures come from the complex-gain model, fitted to the
block runs of each corner (make model-records at commit f105a87, 2026-12-22,
extracted drawn blocks and the schematics of the other cells), which agrees
with the transistors at 14.5 GHz as the model_agreement row gives. The table
gives the worst figure of each corner from 12 to 17 GHz and the frequency where
it falls.

=======  ====================  ===================  =================
Corner   RMS phase error       RMS gain error       Mean gain
=======  ====================  ===================  =================
tt       0.96 deg at 17.0 GHz  0.16 dB at 12.0 GHz  -1.53 to 1.30 dB
ss_cold  1.45 deg at 17.0 GHz  0.25 dB at 17.0 GHz  -3.24 to 0.63 dB
ss_hot   1.48 deg at 17.0 GHz  0.26 dB at 17.0 GHz  -4.64 to -0.55 dB
ff_cold  1.99 deg at 12.0 GHz  0.41 dB at 12.0 GHz  -1.23 to 2.99 dB
=======  ====================  ===================  =================

.. figure:: plots/ds_model_band.png

   RMS phase error of the 64 states from the model, 12 to 17 GHz, with the band shaded.

8. Layout of the drawn blocks
================================================================================

The bias arrays, the swap switch and the VGA pair are drawn from the PDK's
device generators. The pictures come from the drawing scripts.

.. figure:: plots/layout_fq_bias.png
   :width: 60%

   Bias arrays (fq_bias) with arrays A and B, the balance array and the copies.

.. figure:: plots/layout_fq_swap.png
   :width: 60%

   Swap switch (fq_swap) with the main and copy DPDT switches.

.. figure:: plots/layout_fq_vga_pair.png
   :width: 60%

   VGA pair (fq_vga_pair) with both VGAs and their control cores.

9. DC test mode
================================================================================

With TEST high, a copy of the control current of either VGA is routed to MON.
The copy arrays equal arrays A and B and share their gate line, and the copies
pass a swap switch of their own driven by SW, so each copy follows what its VGA
receives. A 4-bit step counter advances on each rising TCK edge and is cleared
by RST_N low. Steps 0 to 7 select pair 0 to 7 with the I copy on MON (MONI),
steps 8 to 15 the same pairs with the Q copy (MONQ). SWAP, POLI and POLQ still
follow P[5:0], so the tester covers both swap positions by repeating the
sequence with P[3] high.

9.1 Set-up
--------------------------------------------------------------------------------

The tester connects the following.

===========  ==========================================================
Pin          Setting
===========  ==========================================================
VCC, VDDL    within the ranges of Section 5
IREF         100 uA sunk by the macro, from the tester's current source
MON          forced to 1.8 V, current measured
RFIN, RFOUT  terminated in 50 ohm, no RF applied
P[5:0]       000000 for the first pass, 001000 for the second
TEST         high for the whole test
RST_N        one low pulse, with TCK low, before the first pass
TCK          low at the start, one rising edge after each measurement
===========  ==========================================================

9.2 Sequence
--------------------------------------------------------------------------------

The sequence is the following.

#. Apply VCC, IREF and then VDDL (Section 4), with TEST and RST_N low.
#. Force MON, set P[5:0] = 000000 and take TEST high.
#. Pulse RST_N low with TCK low. The counter is at step 0.
#. Measure the MON current, then give one rising TCK edge. Repeat for steps 0 to 15.
   The sixteenth edge returns the counter to step 0.
#. Set P[5:0] = 001000 (SWAP high) with TCK low and repeat the 16 measurements.
#. Take TEST low. The macro returns to the state of the phase word.

The logic is timed for a TCK period of 100 ns or more. P, TEST and RST_N change
only while TCK is low.

9.3 Expected MON current
--------------------------------------------------------------------------------

The table gives the MON current of each step in units of the tester's IREF. The
nominal value is the array weight of Section 3 at the full scale of 2 IREF. The
least and greatest values are those of the ps_monitor runs at the corners tt,
ss_cold, ss_hot and ff_cold, and of its 8 mismatch samples at tt (12 runs, each
at IREF = 100 uA and MON = 1.8 V, extracted core). The test limits must contain
them, widened by the tester's own accuracy. The same runs hold the monitor
current within 0.1832 % of the current its VGA receives over the corners and
within 0.5033 % over the mismatch samples (rows monitor_error and
monitor_error_mismatch).

====  ====  ======  ===  =======  =======  ======  ========  ====================
Pass  Step  P[5:0]  VGA  Copy of  Nominal  Least   Greatest  Least, greatest at
====  ====  ======  ===  =======  =======  ======  ========  ====================
1     0     000000  I    A0       1.9976   1.9833  2.0078    ss_cold, ff_cold
1     1     000000  I    A1       1.9784   1.9637  1.9879    ss_cold, ff_cold
1     2     000000  I    A2       1.9401   1.9232  1.9498    tt sample 2, ff_cold
1     3     000000  I    A3       1.8831   1.8694  1.8923    ss_cold, ff_cold
1     4     000000  I    A4       1.8080   1.7948  1.8168    ss_cold, ff_cold
1     5     000000  I    A5       1.7155   1.7023  1.7239    tt sample 2, ff_cold
1     6     000000  I    A6       1.6064   1.5962  1.6156    ss_cold, ff_cold
1     7     000000  I    A7       1.4819   1.4718  1.4896    ss_cold, ff_cold
1     8     000000  Q    B0       0.0981   0.0976  0.0987    tt sample 2, ff_cold
1     9     000000  Q    B1       0.2935   0.2909  0.2950    tt sample 2, ff_cold
1     10    000000  Q    B2       0.4860   0.4819  0.4887    tt sample 2, ff_cold
1     11    000000  Q    B3       0.6738   0.6700  0.6779    ss_cold, ff_cold
1     12    000000  Q    B4       0.8551   0.8498  0.8599    ss_cold, ff_cold
1     13    000000  Q    B5       1.0282   1.0213  1.0335    ss_cold, ff_cold
1     14    000000  Q    B6       1.1914   1.1807  1.1977    tt sample 2, ff_cold
1     15    000000  Q    B7       1.3431   1.3340  1.3501    ss_cold, ff_cold
2     0     001000  I    B0       0.0981   0.0976  0.0987    tt sample 2, ff_cold
2     1     001000  I    B1       0.2935   0.2909  0.2950    tt sample 2, ff_cold
2     2     001000  I    B2       0.4860   0.4819  0.4887    tt sample 2, ff_cold
2     3     001000  I    B3       0.6738   0.6700  0.6779    ss_cold, ff_cold
2     4     001000  I    B4       0.8551   0.8498  0.8599    ss_cold, ff_cold
2     5     001000  I    B5       1.0282   1.0213  1.0335    ss_cold, ff_cold
2     6     001000  I    B6       1.1914   1.1807  1.1977    tt sample 2, ff_cold
2     7     001000  I    B7       1.3431   1.3340  1.3501    ss_cold, ff_cold
2     8     001000  Q    A0       1.9976   1.9833  2.0078    ss_cold, ff_cold
2     9     001000  Q    A1       1.9784   1.9637  1.9879    ss_cold, ff_cold
2     10    001000  Q    A2       1.9401   1.9232  1.9498    tt sample 2, ff_cold
2     11    001000  Q    A3       1.8831   1.8694  1.8923    ss_cold, ff_cold
2     12    001000  Q    A4       1.8080   1.7948  1.8168    ss_cold, ff_cold
2     13    001000  Q    A5       1.7155   1.7023  1.7239    tt sample 2, ff_cold
2     14    001000  Q    A6       1.6064   1.5962  1.6156    ss_cold, ff_cold
2     15    001000  Q    A7       1.4819   1.4718  1.4896    ss_cold, ff_cold
====  ====  ======  ===  =======  =======  ======  ========  ====================

9.4 Reading a failure
--------------------------------------------------------------------------------

Array A code k is seen at step k of the first pass (I copy) and at step 8 + k
of the second (Q copy), array B code k at step 8 + k of the first and step k of
the second. The pattern of the steps outside their limits points to the part
below. Instance names are those of the block netlists.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Steps outside the limits
     - Points to
   * - One code of one array in both passes (for example step 3 of pass 1 and step 11 of pass 2)
     - that copy device or its code switch (xmac3 or xsac3 for A3, xmbc3 or xsbc3 for B3)
   * - Steps k and 8 + k of the same pass, in both passes
     - code line CODEBk: its level shifter or the decode
   * - Steps 0 to 7 of pass 1 only
     - copy swap switch xsaci (A to the I copy, SW low)
   * - Steps 8 to 15 of pass 1 only
     - copy swap switch xsbcq (B to the Q copy, SW low)
   * - Steps 0 to 7 of pass 2 only
     - copy swap switch xsbci (B to the I copy, SW high)
   * - Steps 8 to 15 of pass 2 only
     - copy swap switch xsacq (A to the Q copy, SW high)
   * - Every step of one array in both passes
     - copy enable switch of that array (xsac for A, xsbc for B)
   * - Steps 0 to 7 of both passes
     - I monitor gate (xpi, xni) or the MONI line
   * - Steps 8 to 15 of both passes
     - Q monitor gate (xpq, xnq) or the MONQ line
   * - Every step by about the same ratio
     - the reference: IREF, the input mirror (xnin, xnsink) or the PMOS reference xpref
   * - No MON current in any step
     - TEST, MONEN or the copy enable inverter (xpen, xnen)
   * - Currents of other steps, in a shifted or repeated order
     - the step counter, TCK or RST_N

The test measures the copy arrays and the copy switches. A fault confined to a
device of array A or B itself, or to a main swap switch, does not reach MON.
Those devices share the gate line, the code lines and SW with the copies, so a
fault on a shared line is seen.

9.5 Test time
--------------------------------------------------------------------------------

Each step is given a dwell of 1000 ns. The MON current is measured no sooner
than 200 ns after the TCK edge, which leaves 800 ns for the measurement. With
this dwell the 32 steps of both passes take 32 us, plus the supply ramp, the
RST_N pulse and the repeated readings below. A tester whose current measurement
takes longer lengthens the dwell to 200 ns plus its measurement time.

Two steps of each pass settle more slowly than a code change. They are step 0,
where TEST rises in the first pass and MONI replaces MONQ in the second, and
step 8, where MONQ replaces MONI. These events change the channel charge of the
copy devices on the shared gate line, which the balance array does not cover. A
hand run of the bias block's code bench at tt, on the schematic, gave weight
errors of 0.64 % at the end of step 0, 1.4 us after TEST rose, and 0.53 % at
the end of step 8, against 0.13 % after a code change in normal mode (forquad
bias notes, Section 5). The copy still follows its VGA current there, but the
absolute MON current has not settled, so the tester repeats the reading at
these two steps until two readings agree within its accuracy.

The test-step transient through the logic (ps_testmode) takes the 16 steps of
the first pass on TCK with a 200 ns dwell at tt, ss_cold, ss_hot and ff_cold,
the change from MONI to MONQ at step 8 and the reset back to step 0 after MONQ
included, from an operating point already in test mode. At the end of each 200
ns dwell the monitor error is at most 0.2707 %, and MON stays within 0.1 % of
its reading at the end of that dwell from 163 ns after each change at the
latest. The rise of TEST itself was not simulated with MON read.

The reading at the end of a 200 ns dwell is not the settled value of MON. A
hand run of ps_testmode at ss_hot with a 1 us dwell in place of 200 ns (signoff
sim with --at dwell=1u, commit d55a8fc, 2026-12-22, on the same netlists), read
step by step from its record with the bench's own settling function against MON
1 ns before the end of the 1 us dwell, gave these figures. 199 ns after each of
the 14 ordinary code changes, MON was 0.07 to 0.15 % above its settled value,
and it stayed within 0.1 % of that value only from 139 to 268 ns after the edge
on (step 8: 412 ns, step 0 after the reset: 379 ns), as the tail of the bias
gate line, whose time constant is about 150 ns, leads one to expect. A reading
taken later than 200 ns can therefore differ from the reading at 200 ns by more
than 0.1 %. The monitor error stays far inside the limit: at most 0.274 % 199
ns after an edge (step 8) and 0.215 % at the end of the 1 us dwell. The same
run at tt stopped with timestep too small at 3.03 us, on the TCK edge of step
4.

9.6 MON voltage range
--------------------------------------------------------------------------------

The monitor error stays within 1 % at every corner for MON forced from 0 to
1.85 V (make monrange at commit 648f514, 2026-12-22, on the extracted drawn
blocks and the schematics of the other cells, with the largest and smallest
current of each copy). The table gives each corner.

=======  ==========  ===========  ==============
Corner   Lowest MON  Highest MON  Error at 1.8 V
=======  ==========  ===========  ==============
tt       0 V         2.05 V       0.070 %
ss_cold  0 V         1.95 V       0.118 %
ss_hot   0 V         1.85 V       0.178 %
ff_cold  0 V         2.25 V       0.129 %
=======  ==========  ===========  ==============

10. S-parameter views
================================================================================

``make touchstone`` writes one Touchstone file a state
(build/touchstone/tt/fq_state_NN.s2p, port 1 RFIN, port 2 RFOUT, 50 ohm, real
and imaginary parts) from the ps_ac run at the typical corner that ``make ac``
leaves. Each file names its state, phase word and source sweep in its first
lines. The files are for system simulation and are not kept in the repository.
The conversion fails when a sweep lacks any of s11, s21, s12 and s22.
