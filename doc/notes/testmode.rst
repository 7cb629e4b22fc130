=============
DC test mode
=============

1. Design
=========

With TEST high, ``fq_ctrl`` counts rising TCK edges in a 4-bit step
counter, which RST_N low clears. Steps 0 to 7 select CODE = step with MONI
high, steps 8 to 15 select CODE = step - 8 with MONQ high, and SWAP, POLI and
POLQ follow the phase word as in normal mode (forquad architecture,
Section 2.3). MONEN (TEST itself) turns on the copy arrays of ``fq_bias``.
The copies pass the swap switch with the main currents, so the copy that
``fq_monmux`` routes to MON is a copy of what its VGA receives. The tester
forces MON to 1.8 V and reads the current that MON sources.

The table gives the test steps with the phase word at 0 (SWAP low), where
the I VGA takes array A and the Q VGA array B.

=========  ======  =========  ==================  ============
Step       CODE    Monitor    VGA monitored       Array
=========  ======  =========  ==================  ============
0 to 7     step    MONI       I (CTRLI)           A, cos
8 to 15    step-8  MONQ       Q (CTRLQ)           B, sin
=========  ======  =========  ==================  ============

A code change is break-before-make in the level shifters, so for about
10 ns after the make edge of the old code no array device is selected and
MON falls to zero. The monitor current then settles with the bias gate line,
whose time constant is about 150 ns (Bias arrays, swap, monitor mux and
level shifters, Section 1).

2. Test-step transient
======================

``ps_testmode`` runs the 16 steps through the logic at ``fq_top``. TEST,
TCK, RST_N and P5 to P0 come from the tester through 50 ohm with 1 ns edges,
each pin loaded by 100 fF for pin and route, and MON is forced to 1.8 V
through 50 ohm. The operating point is taken in test mode with RST_N low,
so the counter starts at step 0. RST_N is released at 10 ns, TCK steps the
counter through steps 1 to 15 from 30 ns on, one 200 ns dwell each, and a
20 ns reset pulse then returns it to step 0 for a last dwell, so every
dwell judged starts with a code change. TCK is high for 10 ns of each
period, so that its falling edge falls within the code change it started.
The phase word is 0. The kit's device-limit check is on through the whole
transient.

Each step is read 1 ns before the edge that ends its dwell. The monitor
error is the difference between the current out of MON and the current into
the control core of the VGA that the step monitors, the sum of the currents
of its two swap-switch devices (as in ``ps_monitor``), over the latter. A
step counts in ``steps_checked`` when CODEB0 to 7, MONI, MONQ, SW, POLI and
POLQ hold the step's decode at the read. ``settle_ns`` is the longest time
after a change until MON stays within 0.1 % of its value at the read, 1 ns
before the end of the 200 ns dwell. It is referred to that reading, not to
the value MON settles to later on the tail of the bias gate line.

The table gives the figures of the clean-clone sign-off run of commit
69de0be (``.ci/run``, 2026-12-22), with the logic netlist that buffers TCK
(Section 5) and a largest step of 5 ns, from the extracted bias arrays, swap
switch and VGA pair and the schematics of the other cells. The time is the
wall time of the run, one single-threaded ngspice process.

==========  ===============  ===========  ========  ================  ==========  =========
Corner      Monitor error    Worst step   Steps     Settle, 0.1 %     VCE of Xqf  Time
==========  ===============  ===========  ========  ================  ==========  =========
tt          0.088 %          8            16        163 ns            1.18 V      85 s
ss_cold     0.146 %          8            16        160 ns            0.98 V      98 s
ss_hot      0.271 %          8            16        158 ns            0.94 V      89 s
ff_cold     0.125 %          0            16        162 ns            1.37 V      100 s
==========  ===============  ===========  ========  ================  ==========  =========

Step 8, the change from code 7 of the I copy (148 uA) to code 0 of the Q
copy (9.8 uA), is the worst read at tt, ss_cold and ss_hot, and step 0,
after the reset, at ff_cold. In the earlier runs with a 10 ns step at tt
and ss_hot, MON was within 1 % of its final value 56 ns and 65 ns after the
change to step 8, 80 ns and 83 ns after the reset to step 0, and within
34 ns after every other change. The largest Vce of the
follower that buffers the VGA input bias (Xqf) stays far below the kit's
1.6 V. An earlier version of the deck (5 ns largest step, TCK high for half
the dwell, the reset pulse before the steps) ran through at ff_cold with a
monitor error of 0.124 % and the follower at 1.37 V at most, so the Vce of
1.616 V met on an earlier circuit (forquad design notes, Section 1) was not
seen again.

The transient uses gear integration, reltol = 1e-3 and a largest step of 5
ns (Section 5). With the 10 ns step the steps at tt spent about 100 time
points on each change (40 on the TCK edge and the break edge, 20 on the make
edge 12 ns later) and 5 to 6 Newton iterations per time point at about 5 ms
each, so the run is bounded by the 17 code changes, not by the dwell. A run
at reltol = 1e-4 of an earlier schedule of the same steps (tt) gave the
error of every step within 0.005 % of these.

3. Mode changes
===============

``ps_modechange`` holds phase word 45 (pair 2 with SWAP, POLI and POLQ
high, so no line of the test steps matches the word's own) and drives the
same pins as ``ps_testmode``. RST_N is released at 20 ns, TEST rises at
50 ns (step 0), TCK steps the counter to 1 after 200 ns, and TEST falls
200 ns later. The run counts as passed (``state_ok`` = 1) when each part
ends with its own lines and both control-core currents end within 0.1 % of
their values before TEST rose.

When TEST falls, the copy arrays turn off and move charge on the bias gate
line. Both main currents then rise by about 0.5 % and return with the
150 ns time constant of the line, which is slower than a code change, so
normal mode is held for 400 ns. The table gives the figures of
``signoff sim signoff/forquad.toml ps_modechange``.

==========  ========  ======================  ======================  =========
Corner      state_ok  Change after 200 ns     Change after 400 ns     CPU
==========  ========  ======================  ======================  =========
tt          1         0.21 %                  0.058 %                 36 s
ff_cold     1         0.18 %                  0.043 %                 38 s
==========  ========  ======================  ======================  =========

4. MON voltage range
====================

``ps_monrange`` (``make monrange``, outside CI) sweeps the forced MON level
from 1.8 V down to 0 V and up to 2.5 V in 50 mV steps, in test steps 0, 7, 8
and 15 at phase word 0, the largest and smallest current of each copy. The
controls are set at the level-shifter inputs and each sweep starts from the
state's own start levels, as in ``ps_monitor``. The range is the span about
1.8 V over which the monitor error of all four steps stays within 1 %. The
table gives the figures of ``signoff sim signoff/forquad.toml
ps_monrange`` at each corner, from the extracted drawn blocks and the
schematics of the other cells, and ``make monrange`` writes the same table
to build/monrange.csv.

==========  ==========  ==========  =====================
Corner      Lowest      Highest     Error at 1.8 V
==========  ==========  ==========  =====================
tt          0 V         2.05 V      0.070 %
ss_cold     0 V         1.95 V      0.118 %
ss_hot      0 V         1.85 V      0.178 %
ff_cold     0 V         2.25 V      0.129 %
==========  ==========  ==========  =====================

Every corner holds 1 % down to 0 V, the end of the sweep. Above 1.8 V the
copy array runs out of headroom under VCC, and at ss_hot (VCC 2.375 V) the
error passes 1 % between 1.85 and 1.90 V, so the tester must hold MON within
50 mV above 1.8 V there.

5. Simulation notes and open items
==================================

The operating point of ``fq_top`` in test mode has no start levels (those
of the state benches name the nodes of ``fq_shifted`` alone). With KLU,
dynamic and true gmin stepping, source stepping and the transient operating
point all failed at tt, so both transient benches set ``.option sparse``, as
``ps_powerup`` does, and dynamic gmin stepping then converges in about 900
iterations. The start levels of the state benches renamed for ``fq_top``,
with the logic outputs at their levels as well, still met nan in the HBT
temperature limit at ff_cold; the solution's own levels on the 149 internal
nodes of the standard cells alone converged it directly in 18 iterations,
so a start for ``fq_top`` needs the logic's internal nodes.

At ff_cold with the tester's 1 ns TCK edge, the counter of the first
netlist went 0, 1, 0, 1 instead of 0, 1, 2, 3: bit 1 missed every edge. TCK
went straight from the pin to the clock inputs of the four flip-flops, so
they saw the slow edge, and the output of bit 0 reached the D input of bit 1
while that flip-flop still sampled (a hold race). With a 0.1 ns edge the
counter counted. Synthesis now puts one sg13g2_buf_4 on TCK, as clock tree
synthesis does in the routed block, and the counter counts at ff_cold with
the 1 ns edge. ps_power at tt (36.91 mW), ps_powerup at the four corners
and ps_modechange at tt and ff_cold give the same figures with the buffer.

With a largest step of 10 ns, ``ps_testmode`` then still stopped with
timestep too small on a TCK edge or on the reset edge at ss_cold, ss_hot
and ff_cold. Newton failed there for every step down to 1e-20 s, with the
trouble reported at a node held by a low impedance: a logic input pin (P0,
TEST, RST_N through 50 ohm), IREF, MON, a level-shifter output, or a
diode-connected HBT of a VGA control core, of its B2 reference or of the
I0v sink. The edge that stopped the run moved with every change of
tolerance or step. Before the buffer, none of these ran through at
ss_cold: reltol 1e-4, abstol 1e-9 and 1e-8, vntol 1e-5, gmin 1e-10, maxord
1, itl4 40, KLU, pivrel 1e-2. With the buffer, the table gives the settings
tried at each corner. A largest step of 5 ns (Sparse, the default shunt) is
the one setting that ran through at all four, so the deck takes it.

==============================================  ======================  ======================  ======================  ======================
Setting (gear, reltol 1e-3 unless given)        tt                      ss_cold                 ss_hot                  ff_cold
==============================================  ======================  ======================  ======================  ======================
Sparse, largest step 5 ns (the deck)            through                 through                 through                 through
Sparse, largest step 10 ns                      through                 0.63 us                 3.03 us                 0.63 us
KLU, largest step 2 ns                                                  2.83 us                                         0.83 us
KLU, largest step 1 ns                                                                                                  1.04 us
Sparse, largest step 2 ns                                                                                               through (see below)
Sparse, 10 ns, rshunt 1e10                                              through                                         0.63 us
Sparse, 2 ns, rshunt 1e10                                                                       through                 2.63 us
Sparse, 10 ns, rshunt 1e9                       2.43 us                 through                 0.63 us                 through
Sparse, 10 ns, abstol 1e-9, itl4 50             0.03 us                 2.04 us                 0.44 us                 0.63 us
Sparse, 10 ns, itl4 100                                                 0.63 us                 3.03 us                 0.63 us
Sparse, 5 ns, rshunt 1e10                       through                 through                 through                 2.44 us
KLU, 10 ns, abstol 1e-9, itl4 50                0.63 us                 2.03 us                 0.44 us                 0.03 us
==============================================  ======================  ======================  ======================  ======================

A hand run of ``ps_testmode`` with a 1 us dwell in place of 200 ns
(``signoff sim`` with ``--at dwell=1u``, commit d55a8fc, the deck's own
setting) ran through at ss_hot and stopped with timestep too small at tt at
3.03 us, on the TCK edge of step 4, with the trouble reported at IREF. Its
ss_hot figures are in the datasheet, Section 9.5.

Every bench through the logic prints once, in its operating point, that
ngspice's temperature limiting of the HBT self-heating received nan, and
ngspice repairs such a nan only the first time in a process. With the
solution of the operating point as start levels on all 1025 nets of the
ff_cold deck, the operating point converged directly in 12 iterations
without the message, and the message then came in the transient, which
still stopped at 0.63 us (trouble at an HBT of the Q polarity quad). A nan
of the self-heating in the transient, after the one repair is spent, is
therefore the likely cause of the stops and of their sensitivity to the
step; which device first gives it was not found. The figures of the runs
that went through agree across settings (tt 0.085 to 0.097 %, ss_cold 0.146
to 0.236 %, ss_hot 0.26 to 0.28 %, ff_cold 0.121 to 0.125 %).

In the one run through at ff_cold with the default shunt (Sparse, 2 ns) the
MON current followed every step, but the currents of the swap-switch
devices that the deck saves held their values of the operating point
through the whole transient, so the monitor error read 1266 % at step 15.
The same saved device currents follow the steps at tt, and in every run
with the 5 ns step at the four corners. This is not isolated either.
