================================================================================
forquad design notes
================================================================================

Each design failure met while building the macro is kept here with its cause
and fix. Figures name the bench that showed them. The block notes (VGA pair
and loads, RF path, bias and control path) give the figures of each block.

1. Integration
================================================================================

The table lists the failures met while assembling fq_core and fq_top and
bringing up the macro benches.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first ps_ac run at tt found no operating point: gmin and source
       stepping failed, the transient operating point stopped with
       timestep too small, and every state voided.
     - Nodes that only off devices reach (the copy path with MONEN low, the
       stack nodes of the counter flip-flops) leave the Newton matrix nearly
       singular from the zero start.
     - ``rshunt=1e12`` in the sign-off options, 1 pS from every node to
       ground, below the leakage of the devices themselves. Dynamic gmin
       stepping then converges every state.
   * - An operating point of fq_top took 14 s at tt, against 1.3 s for
       fq_core alone, which made a 64-state sweep about 16 minutes.
     - About 1500 Newton iterations, most of them in gmin stepping, over
       roughly 1200 PSP devices with seven internal nodes each; the logic
       and level shifters are half of them.
     - Not fixed. ps_ac keeps the logic, as it must. ps_stab and ps_p1db
       hold the controls at the level-shifter inputs (the ``fq_shifted``
       level), which removes the logic from their operating points, and
       ps_stab takes all four S-parameters from one ``sp`` analysis.
   * - Mean gain of -3.16 dB at ss_hot against the limit of -3 dB (ps_ac,
       first cut), with -1.55 dB at ss_cold and +1.91 dB at ff_cold.
     - The S2D side resistance rises to 70 ohm at ss_hot and the VGA gain
       at the largest code was 5.35 dB there, each a few tenths of a dB
       under the gain budget.
     - VGA load shunt raised from 162 to 200 ohm (Rp 120 to 140 ohm, loaded
       Q 3.1 to 3.7). The VGA block bench at ss_hot gives 6.25 dB at the
       largest code, up from 5.35 dB, with the phase spread over the 16
       currents at 1.64 deg.
   * - Kit limit warning in ps_p1db at tt and ff_cold after the load change
       above: a quad transistor reached Vce 1.6008 V (tt, 0 dBm step) and
       1.6008 V (ff_cold, -4 dBm step).
     - Quad bases 0.3 V below VCC over S2D collectors at 1.39 V (ff_cold),
       and 1.3 dB more swing with the raised VGA load.
     - Quad base levels raised by 60 mV (top divider resistor 1.875 to
       1.5 kohm), which moves the quad emitters and the S2D collectors up
       by the same amount. ps_p1db at ff_cold still warned (Vce 1.6039 V at
       the -2 dBm step), so the levels were raised by another 60 mV
       (1.125 kohm). The warning then came only at the 0 dBm step, 6.5 dB
       past the 1 dB point at ff_cold, where Vce reached 1.610 V. The
       stepped sweep now ends at -1 dBm, which still finds the 1 dB point
       at every corner (ss_hot compresses last, at about -2.8 dBm).
       Overdrive to 0 dBm at ff_cold stays outside the kit's Vce limit.
   * - ps_monitor stopped with timestep too small at RFOUT and RFIN at tt,
       ff_cold and in four of eight mismatch samples, after the two changes
       above.
     - Not isolated. Each stop fell on a TCK edge (1.45 us at tt), where a
       code switches and the undriven RF nodes move.
     - ps_monitor and ps_power integrate with gear, as the bias block
       benches already did. ff_cold still stopped at 1.45 us (trouble at the
       bias mirror gate line), and with the largest step cut from 2 ns to
       0.5 ns the run went through but warned: the follower that buffers the
       VGA input bias (``xqfq``) reached Vce 1.616 V at 252.7 ns, just after
       the first TCK edge.
   * - Open: at ff_cold a code change in test mode takes the follower of
       the VGA input bias past Vce 1.6 V for a moment.
     - Not isolated. A follower whose collector current stops while the
       2 pF bypass holds its emitter sees VCC less the input base level,
       which matches the figure.
     - Not fixed yet. A small standing current in the follower, or a
       collector fed from a lower node, would hold Vce under 1.6 V. The
       same transient with the finer step then stopped with timestep too
       small at tt and ss_cold (at D1 and the IBV diode of the VGA), so
       ps_monitor now drives the codes and monitor selects at the
       level-shifter inputs and takes one operating point per step. The
       transient through the logic stays on the pending list
       (``test_mode_transient``).
   * - With RST_N high the counter flip-flops have no defined DC state, and
       their internal latch nodes slowed the operating point further.
     - A DC operating point of a latch that nothing resets.
     - ps_ac and ps_power hold RST_N low. The normal-mode decode does not
       read the counter.

2. VGA pair and loads
================================================================================


The table lists each failure met in the first cut, with its cause and fix.
The figures in it come from earlier versions of the cells and from
exploratory decks that were not kept, so they are not reproducible from the
tree.

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - Rin 44.8 ohm at tt and 42.1 to 47.8 ohm over the corners. A fixed
       2 mA bias spans about 13 ohm over the corners in a bench of the
       input stage alone
     - re follows temperature and Re and the HBT emitter resistance follow
       the process, all in the same direction
     - Input current made to rise with temperature and with the rppd corner
       (Vbe multiplier, k = 1.78), Re lowered to 28 ohm
   * - Gain-ratio error 2.6 % FS at tt, 3.2 % with self-heating off
     - The RF split follows gm / (1 + gm RE), not gm, and RE * Ic differs
       between the output and dump transistors away from mid scale
     - 16 ohm rppd in each core diode emitter
   * - Phase spread 1.66 deg at tt with 2 pF bypasses
     - The base bypass impedance takes part in the split
     - 5 pF bypasses (1.12 deg). An rppd in series with either bypass made
       the spread worse (1.20 deg on B1, 2.68 deg on B2, tt), and a dump
       transistor of twice the size raised it to 2.8 deg at ss_hot, so
       neither is used
   * - Vce of the base follower 1.61 V (tt) and 1.73 V (ff_cold)
     - Collector at VCC over an emitter at 0.9 V
     - 8 kohm rppd in its collector
   * - B2 moved 86 mV over the codes at ss_cold, output Vce 1.59 V at the
       smallest code
     - Follower in moderate inversion
     - Follower and replica made four times wider (56 mV)
   * - Load peak above 15.5 GHz and 1.7 dB detuning at ss_hot
     - Loaded Q near 6 with 0.33 nH
     - 0.42 nH, 250 fF, 162 ohm shunt for a loaded Q of about 3
   * - First sweep fed the wrong control currents
     - ``set units=degrees`` also applies to cos and sin in the deck, and
       ``>`` in a ``let`` line is read as a redirection
     - Angles passed in degrees, comparisons written as ``gt`` and ``lt``


3. Quadrature generator, S2D and balun
================================================================================


The failures met while designing are listed below with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Failure
     - Cause
     - Fix
   * - Balun common-mode rejection of 3 to 13 dB across the band, in a
       nodal model of the lattice with Q 12 coils (numpy, before the SPICE
       cell was written).
     - The lattice arms cancel for common mode at 14.5 GHz, so common-mode
       current sees an open circuit, and coil loss and the quad capacitance
       turn the large common-mode voltage into output.
     - Common-mode trap of two 40 fF capacitors and a shared 1.431 nH coil,
       series-resonant for common mode only. ``fq_balun_cm`` gives 29 dB or
       more at every corner.
   * - Side current of 1.47 mA at ss_hot and 2.35 mA at ff_cold against
       1.91 mA at tt, with the first replica (``fq_s2d_ac``).
     - The base current (beta 243 at ss_hot) dropped 30 mV across the 5 kohm
       base resistors and took 12 uA from the pin. The Vbe difference of the
       mirror (10:1 in current density) also grows with temperature.
     - 150 kohm in the replica base to cancel both beta terms, and a
       bypassed 25 ohm rppd under the tail coil, which adds a drop that
       tracks the replica resistor. The side current now spans 1.72 to
       2.08 mA.
   * - Quadrature error of 1.5 deg and 0.24 dB imbalance at tt once the VGA
       emitter choke was added to the load stand-in (``fq_qgen_sparam``).
     - The generator had been fitted to a resistive load.
     - Refitted with the 3.29 nH choke in the load. The error is now
       0.76 deg and 0.068 dB at tt.


4. Bias arrays, swap, monitor mux and level shifter
================================================================================


The table lists the failures met while designing, with their cause and fix.

==========================================  ==============================================  ==============================================
Failure                                     Cause                                           Fix
==========================================  ==============================================  ==============================================
Bias outputs 1.0 to 2.4 % low               Cascode gate too high, mirror devices at        Lower rppd lengthened from 22 to 36 um, Vsd
                                            0.27 V Vsd against 0.46 V for the reference     now within 0.1 V of the reference
I0 off by -0.5 to +1.0 % over the corners   Vds of the NMOS input mirror differs by up to   NMOS length raised from 2 to 4 um; the rest
                                            0.35 V between diode and copy                   cancels in alpha (Bias arrays, swap, monitor and level shifters, Section 4.1)
Main currents 1.3 % low at the end of the   About 190 pF on the gate line and 100 uA in     Reference raised to 200 uA (time constant
step from code 7 with MONI to code 0 with   the reference gave a 300 ns time constant       150 ns) and the balance array added, so a
MONQ                                        for the charge that a code change moves         code change moves no net charge; normal-mode
                                                                                            settle error now 0.02 % at 100 ns
rppd rejected in a hand-run deck            An rppd instance named with R is read as an     Instances renamed with an X prefix
                                            ngspice resistor                                 
"Error getting index" in bias_ratio         A control vector made while an op plot is       Every vector is made before the first op
                                            current is lost at the next op
==========================================  ==============================================  ==============================================



5. Repairs after the review of the first circuit
================================================================================

The table lists the failures met while making the repairs L1 to L10 of the
forquad design review, Section 4, with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ps_p1db at ff_cold warned at the -3 dBm step (quad Vce 1.601 to
       1.605 V) as soon as fq_ind had its own DC resistance.
     - OUTP had sat 0.15 V below VCC only through the RF loss of the feed
       coils, which a real coil does not have at DC; the quad bases were
       0.18 V below VCC.
     - A 0.25 V rppd feed for both quad pairs and the quad bases 0.33 V
       below VCC. A diagnostic copy of ps_p1db that prints each quad and
       pair Vce per step then gave 1.586 V for the quads at 0 dBm at
       ff_cold, 14 mV under the limit.
   * - Too little margin at 0 dBm with that split.
     - The quad Vce is the quad base drop plus Vbe less the feed drop, and
       the output swings 0.6 V a side at 0 dBm.
     - Feed drop raised to 0.36 V (47 ohm, then 51 ohm for 0.39 V) and quad
       bases to 0.38 V below VCC: 1.547 V for the quads at ff_cold, and
       1.449 V for the quads and 1.504 V for the pair at ff, 85 C,
       2.625 V, the highest Vce that the ranges allow.
   * - input_p1db_stretch missed at ff_cold: -6.70 dBm against -6 dBm in
       the sign-off run of commit e05dd1b, the VGA pair extracted.
     - A diagnostic copy of ps_p1db that takes the fundamental at QI, QQ,
       OUTI, OUTQ and OUTP - OUTN over the last eight cycles of each step
       (state 31, ff_cold) showed the VGA I path compressing by 1.0 dB from
       QI to OUTI at the -6 dBm step, the S2D by a further 0.3 dB, and QI
       rising by 0.3 dB as the input stage clipped: QI reached 77 mV peak,
       about 1.6 mA into 48 ohm against 1.46 mA of bias.
     - The S2D emitter resistors went from 22 to 30 ohm (the replica
       resistor from 2.7 to 2.8 kohm, side current 1.94 mA at tt as before)
       and the two choke bias resistors of each VGA input from 50 to 45 ohm,
       for 6 % more input current (1.55 mA at ff_cold, Rin 47.4 to 51.1 ohm
       over the corners in vga_ac). ps_p1db then gave -5.69 dBm at ff_cold
       and -3.95 dBm at ss_cold. The S2D change costs about 1 dB of gain
       (ps_ac mean gain -0.92 dB at ss_hot with the S2D change alone).
   * - ps_monitor failed on the extracted swap switch (no such device
       xsai).
     - Magic writes each finger as a device of its own with a number for a
       name, so the probes of the schematic names found nothing.
     - scripts/merge_parallel.py merges the parallel fingers (1241 into 94
       devices for fq_bias, 60 into 8 for fq_swap) and gives each merged
       device the schematic name whose nets it matches.
   * - An operating point of the macro took about 28 s with the bias arrays
       extracted, against 3.5 s on the schematic (ps_monitor 8 minutes at
       tt).
     - 1241 finger devices, each a PSP instance with its internal nodes.
     - The merged netlist above, which the macro configuration names as the
       extracted view of fq_bias and fq_swap (ps_monitor 83 s at tt).
   * - The drawn VGA pair (an earlier netlist) gave a phase spread over the
       16 currents of 2.56 deg at tt and 3.34 deg at ss_hot on its
       extracted netlist, against 0.25 and 0.73 deg on the schematic
       (``vgalay_spread`` of the VGA pair configuration).
     - About 1.4 fF from OUT to the steering emitter node, 1.14 fF of it the
       metal inside the eight output units. Removing that one capacitor in
       a hand-edited copy of the extracted netlist took tt back to 0.41 deg.
     - The cell was drawn again for the present netlist with the
       steering units' emitter metal cut back from the collector pad, which
       brought the coupling to 0.52 fF and the spread to 1.06 deg (tt) and
       1.65 deg (ss_hot) on the extracted netlist. The series feedback
       cannot cancel the rest, because the coupling gives a lead that grows
       as the current falls. The forquad layout notes, Section 4, give the
       attempts.
   * - With VDDL at 0 every control line of the core sat at 0 V, so all
       sixteen array devices and both swap paths were on.
     - The cross-coupled level shifter had only VDDL-driven pull-downs and
       no state of its own without them.
     - A shifter without a latch: two mirror halves and a weak pull-up on
       the complement node while VDDL is off. Its propagation delay grew
       from 2.4 ns to 25.6 ns at ss_cold with VDDL at 1.08 V
       (``bias_lshift``), because the make edge now comes from a mirror
       with a few microamps of reference current; a state change still
       completes well inside a beam-switching interval.
   * - ps_ac with mismatch at tt reached a mean plus three sigma of
       3.21 deg over the eight samples (worst 2.63 deg), against the 3 deg
       aimed at.
     - The kit's HBT mismatch is an area error of each instance that does
       not fall with Nx, and the S2D pair was one Nx = 2 device a side.
     - Two separate Nx = 1 units a side; the S2D share fell from 0.68 to
       0.30 deg^2 (mm_s2d, 30 samples). The forquad mismatch notes give the
       shares and the larger changes proposed.
   * - A dc sweep of the phase word through the logic (Gray code, each pin
       ramped over half a state) lost its operating point at the first
       logic transition; in whole-state steps with itl2=300 each code
       change fell back to gmin stepping and the sweep passed 20 minutes
       at tt.
     - The step from the last point fails where the logic switches, and
       the fallbacks then start from scratch.
     - Not used. ps_dc solves one operating point a state with the decoded
       controls at the level-shifter inputs.
   * - Direct Newton failed on fq_top, fq_core, fq_ctrl and fq_bias alone,
       ending in nan on every node.
     - Nodes that only off devices reach (copy-array drains of fq_bias with
       the monitor off, the nodes between off switches of the swap and
       monitor paths, the stack nodes of the counter flip-flops in reset)
       swing to hundreds of volts in the first iterations, the PSP devices
       are evaluated there and the matrix goes singular.
     - Not fixed. Nodesets on those nodes let fq_bias (76 iterations) and
       fq_core (about 80) converge directly, but each held nodeset scans
       every node on every iteration, and the logic needs its
       state-dependent cell nets as well. KLU cut one state and made
       another four times slower, so it was not kept.
   * - The control logic alone, with its four flip-flops replaced by
       sources at their reset level, still failed direct Newton with
       itl1=1000 (1157 iterations, then gmin stepping), at tt, in a scratch
       copy of benches/blocks/op_ctrl.sp.
     - The kit's PSP model carries no voltage limiting in its compiled
       form (psp103.va has no $limit), so every CMOS gate takes unlimited
       Newton steps from the zero start. The flip-flops are not the cause,
       and no circuit change inside the 39 library cells is possible.
     - Not fixed. The logic also takes about two thirds of each macro
       iteration (8.8 ms against 4.5 ms for the core with its level
       shifters, op_top and op_shifted in benches/blocks/conv.toml).
   * - The operating point by pseudo-transient (``optran 0 0 0 1n 1u 0``)
       took 7561 iterations at tt against 861 for dynamic gmin stepping,
       and CTRLI came out 17 mV off because 1 us had not settled.
       Tolerance and stepping options (reltol 1e-3, abstol 1e-10 with
       vntol 1e-5, pivrel 1e-2, gmin 1e-10, itl2 20 and 200,
       gminfactor 3 and 100, rshunt 1e9) gave 556 to 1513 iterations on
       fq_shifted and fq_top, with no setting better at both (scratch copies
       of op_shifted and op_top, tt).
     - Dynamic gmin stepping spends its iterations on failed steps at every
       level, so the stepping parameters move the count at random.
     - Not used. The sign-off options stay reltol=1e-4 rshunt=1e12
       noopiter.

6. Repairs after the review of the drawn core
================================================================================

The table lists the failures met while making the repairs M1 to M8 of the
forquad design review, Section 5, with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With ``noopiter`` removed, direct Newton still failed on a single
       diode-connected NMOS fed by an ideal 100 uA source (133 iterations,
       then gmin stepping), on fq_bias alone, and on the VGA pair when its
       bias currents came from the arrays instead of ideal sources (nan in
       the HBT temperature limiting).
     - From the all-zero start an ideal current into a node that only off
       devices reach (IREF, the drain of every array device whose switch
       is off) sees a conductance of about 1e-12 S, so the first Newton step
       puts it at thousands of volts. The PSP devices, which have no voltage
       limiting, are then evaluated there, and the arrays' currents at a
       zero gate line overheat the HBT diodes they feed. Nodesets on every
       net of fq_core converged in 10 iterations; nodesets on the nets of
       the core without IREF did not converge at all, which is why the
       first round found no cure.
     - benches/fq_shifted_guess.inc gives each such node, and each
       level-shifter output, a start level from the state's controls, and
       the copy outputs CPI and CPQ are parked at ground by the monitor mux
       while neither copy is selected. ps_ac, ps_dc, ps_stab and ps_settle
       reset the circuit once for each of the eight swap and polarity
       groups and change only the code sources within a group. Each
       operating point then converges directly in 33 to 42 iterations at
       tt (0.9 s), against about 860 by gmin stepping; ``noopiter`` is no
       longer set.

   * - The first start guesses, centred on tt, converged at tt but fell
       back to gmin stepping in almost every state at ss_cold, ss_hot and
       ff_cold (ps_dc, ``signoff sim`` at each corner).
     - The VGA pair and the S2D stages alone fail direct Newton from zero
       at -40 C, with nan in the HBT self-heating limit: a node that only a
       PMOS device sets (the VGA's reference and B2 nodes, the S2D polarity
       bases) starts at 0 V, or an HBT's Vbe starts 40 to 100 mV high, and
       the first step overheats it. Every net of the macro set to its
       solution converged in 12 to 13 iterations at ss_cold and ss_hot, so
       the start alone is the cause.
     - The guesses of the bias, VGA and S2D nodes are straight-line fits
       in vdd and temperature to the solutions at the four corners (within
       6 mV there, 9 mV for one node), the deck sets the temperature from
       the run (``alterparam tc = $temp``), and each state resets the
       circuit so that the level-shifter and drain guesses are its own
       (changing only the code sources had converged at tt but not at
       ff_cold). tt, ss_cold and ff_cold then converge directly in 25 to
       42 iterations, four states of 64 excepted at ss_cold with IREF 10 %
       high. At ss_hot every state still fell back to gmin stepping
       (about 1000 iterations, 10 to 15 s) until the thermal node of every
       HBT was given a start of 1 K (any level from 0.5 to 4 K converged,
       0 K never), IAC and IBC their level a PMOS threshold above the
       parked copy outputs, and the remaining VGA emitter and dump nodes
       fitted levels. In test mode the copy routed to MON sits just above
       1.8 V and the other one at VCC, and the guesses say so. Every state
       bench then converges directly at the four corners: 42 to 45
       iterations at ss_hot, 25 to 29 at ss_cold and ff_cold, 24 to 42 at
       tt (``signoff sim`` of ps_ac and ps_monitor at each corner).
   * - With KLU for the whole macro configuration, ps_powerup at tt lost
       its operating point (dynamic and true gmin stepping and source
       stepping all failed, then the transient op stopped with timestep
       too small) in the clean-clone run of commit 9728033; the other
       corners passed.
     - The power-up deck starts through the logic with VDDL at 0, the one
       operating point of the macro that has no start guesses, and KLU
       took another path through gmin stepping there.
     - ps_powerup sets ``.option sparse`` for its own run and passes at the
       four corners (``signoff sim`` of ps_powerup at each corner); the
       state benches keep KLU.
   * - At ss_cold with every IREF-derived current 10 % high, the VGA output
       units reached Vce 1.631 V (the kit's limit is 1.6 V), and at ff_cold
       with IREF 10 % low VCC - B1 fell to 0.398 V, under the 0.42 V the
       arrays need (vga_swing at 0 dBm, extracted pair).
     - The dump base B2 sat XrrI / XrvgI times (IREF Xr0 - 18 mV) below VCC,
       so its drop followed IREF and the rppd sheet.
     - B2 hangs from a divider of two rppd of one width (3.7 and 12.95 kohm),
       0.222 VCC plus 40 mV of replica current, with the replica PMOS at 1:24
       and its sink at 13.4 uA. Over IREF 0.9 to 1.1 and the four corners the
       least Vce margin is 46 mV and the least headroom margin 61 mV, with no
       limit warning. The phase spread at ss_hot rose from 1.58 to 1.67 deg
       (the forquad VGA notes).
   * - The first loop-gain bench printed a phase margin of 1 deg for a loop
       whose gain never fell through 1.
     - A vector made with ngspice's ``vector(2)`` holds 0 and 1, not zeros,
       so the missing crossing left its initial 1 in place.
     - The vectors start as ``0*vector(2)``; a missing crossing or positive
       feedback at DC prints 0 deg and fails the row (checked with a deck
       cut off at 1 MHz).
   * - The first runs of the redrawn VGA pair failed before simulating.
     - The .mag files copied for the before-and-after runs still pointed at
       the steering-unit GDS that the drawing script rewrites.
     - Each run draws its own copy of the cell from the script.
   * - In test mode ps_monitor fell back to gmin stepping (about 950
       iterations) at codes 1 to 7 whenever the copy not routed to MON was
       array B's, at tt.
     - The start guesses put both copy outputs at 1.8 V, while the copy
       that is not routed rises to VCC on its array current.
     - The guesses give the routed copy 1.85 V and the other one VCC, with
       IAC and IBC following the swap switch.
   * - ps_p1db's 64-state search lost its best state.
     - ``destroy all`` after each state removed the vectors made in the loop
       that held the best gain and its state.
     - The best state is kept in shell variables, which ``destroy`` leaves
       alone.
   * - The crossing run of ps_ac at fast process, 85 C and 2.375 V
       (``make crossings`` corner ff_hot_lowv) lost state 48 altogether:
       dynamic and true gmin stepping, source stepping and the transient op
       all failed, and the run was void.
     - The start levels were fitted in vdd alone, which at the four
       sign-off corners moves with the process. At a crossing of fast
       process and low supply they took the slow levels, and at 85 C that
       start was too far off for every fall-back.
     - A level that hangs from VCC now follows vdd, and the process part of
       each fit follows vp, the supply that the sign-off corners pair with
       the logic supply vddl of that process. At the four corners nothing
       changes; state 48 at ff_hot_lowv then converges by gmin stepping.


7. Run time with the model and the test mode
================================================================================

The model and test-mode benches had to fit into the CPU budget of CI, which
the macro's state benches already nearly filled. The table lists the failures
met on the way, with their cause and fix. A reset of the macro deck costs
about 0.57 s and an operating point about 0.45 s at tt (ten resets, and 16
states, of the ps_dc deck run alone), so both the number of resets and the
iterations of each operating point count.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A DC sweep of one state index through behavioural control sources,
       each state starting from the solution of the one before, was tried
       in place of a reset and a cold operating point per state. Newton
       fell back to gmin stepping at about one state in six, and with the
       controls ramped in steps of 0.05 VDDL it still did; the sweep then
       stopped with the transient op failing (ps_dc deck at tt).
     - Not isolated. A code change moves the level-shifter outputs and the
       array drains by volts, and the PSP devices have no voltage limiting.
     - None. Each state keeps its own reset.
   * - Changing the swap and polarity sources inside one reset, so that
       eight states shared it, converged directly at tt in 40 to 47
       iterations, took 73 at ss_hot and fell back to gmin stepping in most
       states at ff_cold.
     - The level shifters of SWAP, POLI and POLQ then start without levels
       of their own state.
     - None. The reset saved less than the extra iterations cost, even at
       tt.
   * - Taking the MONI and the MONQ step of one code from one reset in
       ps_monitor sent every MONQ step at ff_cold to gmin stepping (1600 to
       2400 iterations).
     - The copy path starts from the levels of the MONI step.
     - None. ps_monitor keeps one reset a step.
   * - Every operating point took 25 to 45 Newton iterations, and the
       solution itself as the start of the 409 nets of the RF path still
       gave 26 at tt.
     - The input complements and mirror gates of the level shifters had no
       start level. The solution on the 70 level-shifter nets alone gave
       19 iterations, on every net of the macro 13.
     - Start levels for those nets in benches/fq_shifted_guess.inc, fitted
       to vp and the temperature within 7 mV at the four corners. ps_ac
       then takes 18 to 20 iterations at tt, ss_hot and ff_cold (45 before
       at ss_hot) with every figure unchanged in its printed digits.
   * - The MONQ steps of ps_monitor still took 28 to 30 iterations, the
       MONI steps 17 to 19 (ff_cold).
     - The midpoints of the monitor mux's park pairs had no start level,
       and with MONQ high they follow the copy outputs.
     - Start levels for the two midpoints: every step takes 17 to 19
       iterations, monitor error unchanged.
   * - At ff_cold with IREF 10 % high, three states of code 5 with SWAP high
       (words 10, 21 and 42) fall back to gmin stepping in ps_dc (675 to
       2481 iterations). The run of commit 2385165 showed four such states.
     - The start levels are fitted at the nominal IREF. With the solution's
       own thermal-node levels for the VGA pair the first of them converges
       directly in 28 iterations.
     - Not fixed. The row holds, and the fall-backs cost about 30 s of CPU
       in that one run.
   * - The clean-clone CI run of commit d55a8fc took 164.4 CPU-minutes,
       against 92.9 for 69de0be, over the 100 CPU-minutes that CI aims at.
     - The machine: an AMD EPYC of family 23, model 1, at 2.0 GHz. The
       change touched no simulated input, and every stage took 1.7 to 1.8
       times as long as before.
     - None yet. It stays within the 240 CPU-minutes that 120 minutes on 2
       cores allow; the README records both runs.

8. Test mode through the logic
================================================================================

The table lists the failures met while building the test-step transient
(``ps_testmode``) and the mode-change run (``ps_modechange``) at ``fq_top``,
with their cause and fix. The DC test mode notes, Section 5, give the runs.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The operating point of ``fq_top`` in test mode failed at tt with KLU:
       dynamic and true gmin stepping, source stepping and the transient
       operating point.
     - ``fq_top`` has no start levels, and the internal nodes of the
       standard cells start at zero. Their own solution as start levels
       converged it in 18 iterations.
     - Both transient benches take the operating point with the Sparse
       solver, by gmin stepping in about 900 iterations.
   * - The transient stopped with timestep too small at a logic input node
       on a TCK edge.
     - The inputs were driven through 50 ohm into gate capacitance alone,
       a time constant under 1 ps.
     - 100 fF of pin and route load on each input.
   * - At ff_cold the counter went 0, 1, 0, 1 instead of 0, 1, 2, 3.
     - A hold race. TCK went from the pin straight to the four flip-flops,
       so they clocked on the tester's 1 ns edge, and bit 0's output reached
       bit 1's D input while that flip-flop still sampled. A 0.1 ns edge
       counted correctly.
     - Synthesis puts one sg13g2_buf_4 on TCK, as clock tree synthesis does
       in the routed block. The counter counts at ff_cold, and ps_power,
       ps_powerup and ps_modechange give the same figures as before.
   * - After TEST fell, both control-core currents were 0.5 % high and still
       0.2 % off 200 ns later.
     - The copy arrays turning off move charge on the bias gate line, whose
       time constant is about 150 ns.
     - ps_modechange holds normal mode for 400 ns; the currents then end
       within 0.06 %.
   * - With a largest step of 10 ns, ps_testmode stopped with timestep too
       small on a TCK edge or the reset edge at ss_cold, ss_hot and ff_cold,
       at a node held by a low impedance (a pin through 50 ohm, IREF, MON, a
       level-shifter output or a diode-connected HBT of the VGA bias).
     - Not isolated. Newton fails for every step down to 1e-20 s, and the
       edge that stops the run moved with every tolerance, step, solver and
       shunt tried. ngspice repairs a nan of the HBT self-heating limiter only
       once a process, and the operating point spends that repair; with a
       direct operating point the nan came in the transient, which still
       stopped, so a later nan of the self-heating is the likely cause.
     - A largest step of 5 ns, the one setting of those tried that runs
       through at the four corners (the DC test mode notes, Section 5). The
       figures of the runs that went through agree across settings within
       0.1 % of monitor error.
   * - In one run through at ff_cold (Sparse, largest step 2 ns) the
       saved currents of the swap-switch devices held their values of the
       operating point for the whole transient while MON followed every
       step, so the monitor error read 1266 %.
     - Not isolated; the same saved currents follow the steps at tt and in
       every run of the deck with the 5 ns step.
     - None beyond the 5 ns step. The post fails the row on such a reading,
       so a frozen reading cannot pass.
   * - A hand run of ps_testmode with a 1 us dwell (``--at dwell=1u``,
       the deck's 5 ns step) stopped with timestep too small at tt at
       3.03 us, on the TCK edge of step 4, at IREF; at ss_hot it ran
       through.
     - Not isolated; the same kind of stop as the row above, which moves
       with the step, the tolerances and the length of the run.
     - None. The datasheet quotes the ss_hot run and says that tt stopped.

9. Model and datasheet
================================================================================

The table lists the failures met while building the complex-gain model and
the datasheet generator, with their cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Every operating point of the model's block decks fell back to
       dynamic gmin stepping (about 760 iterations, 1.4 s each).
     - The block decks started from zero, with the same off-device and
       PMOS-only nodes as the macro.
     - The decks take the start levels of benches/fq_shifted_guess.inc with
       the core's prefix removed (scripts/model_bench.py writes them); each
       operating point converges directly in 15 to 20 iterations.
   * - Changing the codes of the block decks with ``alter`` and no reset
       sent dynamic gmin stepping to failure and true gmin stepping to about
       2100 iterations a point.
     - The start levels of the previous code stayed in force.
     - One reset for each code and swap position, about 0.28 s each on the
       block decks.
   * - A record named ``$swap.txt`` in a deck was written under another
       name.
     - ngspice reads ``$swap.txt`` as a variable named ``swap.txt``.
     - File names are written as ``{$pick}_{$swap}``.
   * - The model's block deck read the control currents through two 0 V
       sources placed between the swap switch and the VGA pair.
     - An ammeter between blocks, which the benches avoid.
     - The deck reads the currents of the swap devices, as ps_monitor does;
       the model's figures at tt were rerun on it.
   * - The datasheet generator stopped on the run of the paired IREF check:
       "no op_limits_iref row with iref_scale".
     - The row moved from one run per iref_scale to one run with
       iref_spread, and the generator knew only the first.
     - The generator reads the tolerance from either form, with a test of
       both.
   * - The datasheet generator could not read the MON range record.
     - It expected two lines of text, while ``make monrange`` writes one
       CSV row a corner.
     - The generator reads the CSV, takes the span that every corner holds
       and prints the table of the corners; a corner without a run fails.
   * - The datasheet said that a code change settles within 200 ns, on the
       figure settle_ns of ps_testmode (163 ns at most).
     - settle_ns is the time until MON stays within 0.1 % of its reading
       at the end of the same 200 ns dwell, so it cannot show what still
       settles after 200 ns. With a 1 us dwell at ss_hot, MON 199 ns after a
       code change was 0.07 to 0.15 % above its settled value.
     - The datasheet, the README and the DC test mode notes give settle_ns
       its reference, and the datasheet quotes the 1 us run. The monitor
       error, at most 0.274 % at 199 ns, needs no circuit change.
