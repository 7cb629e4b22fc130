================================================================================
forquad design review
================================================================================

1. Findings
================================================================================

The plan was reviewed before design work by working concrete cases through
it by hand: headroom, range, stability and start-up at the worst corner, the
logic's sequences and the run time of the longest bench. The table below gives
each finding with its failing case, its severity, the fix that the circuit
carries and the test or run that covers it. A run named here is a row of
``signoff run signoff/forquad.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pi-LPF passes DC, so the 50 ohm port (86 ohm through the splitter)
       shunts the I emitter choke: 2.35 mA on I against 2.0 mA on Q, and 1 V
       of LNA output cuts the I VGA off.
     - serious
     - cap_cmim DC block at RFIN inside fq_qgen.
     - Block bench ``fq_qgen_dcblock`` (+1 V on RFIN, equal emitter currents) and the
       DC block in every ps_ac state. The crossing case with 2.625 V DC on
       RFIN at the core level (ps_ac, forquad crossing runs, Section 3).
   * - R2
     - B1 fed only by a current source follows the emitter (k = 0.18 to 0.3),
       so the RF split is alpha (1 - k) / (1 - alpha k) and state 3 moves by
       2.1 deg.
     - serious
     - Equal cap_cmim bypass of at least 50 Cje on B1 and B2, to one RF
       ground.
     - VGA block bench ``vga_ac``, RF gain ratio against Ictrl / I0v for the
       16 currents at 14.5 GHz, at the four corners with the first load
       shunt (largest error 1.9 % of full scale, at ff_cold). It is a
       designer's bench, run by hand and not in CI.
   * - R3
     - A per-state half-step bound drops states 7, 8, 23, 24 and their images
       at ss_cold while the 5 deg RMS row passes.
     - serious
     - states_ok counts states in order (step above 0 and at most 11.25 deg)
       with gain within 3 dB of the mean; ps_ac prints max_phase_error_deg.
     - Rows main_states_tt and main_states; known-answer test
       ``test_pair_of_states_swapped_drops_states_ok``.
   * - R4
     - Nothing holds 3.8 mA at 0.18 V in the S2D tail at ss_cold, and a wide
       hv NMOS puts 0.5 pF there, so half the output is common mode.
     - serious
     - Tail resonated by fq_ind at 14.5 GHz, side current set by a replica
       mirror on the bases, balun common-mode rejection of at least 20 dB.
     - S2D and balun block benches ``fq_balun_cm`` and ``fq_s2d_swing``:
       common-mode to differential ratio (-25.6 dB at ss_cold) and
       driven-side swing at -10 dBm, at the four corners, run by hand and
       not in CI.
   * - R5
     - A Q-limited VGA load (loaded Q about 10) detunes by 3 dB at the
       capacitor corner, so mean gain is about -4 dB at ss_hot.
     - serious
     - Load damped to a loaded Q of 4 or less by an rppd shunt, with Rp and
       the degeneration of rppd so the resistor corner cancels.
     - Row mean_gain at every corner, and the crossing case with capacitors
       wcs, HBT typical and 85 C (ps_ac, forquad crossing runs, Section 3).
   * - R6
     - The output and dump pair reached Vce 1.64 V with swing at ss_cold and 1.8 V
       at ff_cold, above the kit's 1.6 V.
     - serious
     - RF-bypassed rppd drop of 0.25 V feeding the VGA load, B2 a fixed drop
       below VCC.
     - Every deck runs with option warn=1 and its post-processing fails the
       run on a limit warning (``forquad.ngspice.check_log``, tested by
       ``test_limit_warning_fails_the_run``), at every corner.
   * - R7
     - 0.4 dB imbalance gives 0.95 deg RMS, common mode not inverted by the
       quads up to 1.6 deg, and the VGA input resistance moves from 42.5 to
       57 ohm at a fixed current.
     - minor
     - Phase budget recomputed to 3.5 deg; input resistance held to 47 to
       53 ohm.
     - Quadrature generator block bench with loads of 42.5 to 57 ohm.
   * - R8
     - At the largest code D2 carries 0.12% of I0, too little margin against
       an untrimmed sink.
     - minor
     - I0v = 1.05 I0.
     - Row monitor_error_mismatch (a starved D2 shows as a VGA current below
       the monitor's).
   * - R9
     - One tail bias port fed both S2D stages.
     - minor
     - Separate IBTI, IBTQ, IBVI and IBVQ.
     - Row supply_power at tt, checked against the supply budget.
   * - R10
     - Copies of up to 1.41 I0 ran in normal mode.
     - minor
     - Copies switched off by MONEN outside test mode.
     - Row supply_power, and the bias block bench (copy leakage with MONEN
       low).
   * - R11
     - Bias nodes settle in about 100 ns while a 14.5 GHz transient needs
       picosecond steps, which threatens CI time.
     - minor
     - Transient benches start from the operating point with the code set;
       a code change is given 200 ns.
     - CI run time recorded in the README.

2. Cases of the second review
================================================================================

Two more cases were found by reading the plan and the specification. Both held
for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 25 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The rows that the specification sets on the extracted core (phase
       error, gain error, return loss) are judged on schematics. 15 fF more
       wiring on OUTI than on OUTQ turns the I path by about 9 deg across the
       120 ohm load and adds about 3.3 deg RMS, and every row still passes.
     - serious
     - The VGA pair, swap switch and bias arrays are drawn and their
       extracted netlists are simulated in ps_ac in the same run, with the
       figures labelled as extracted.
     - Not built yet: no cell is drawn. The pending row ``extracted_core``
       holds the rows open until then.
   * - S2
     - mu shows stability only when the circuit has no unstable pole with its
       ports terminated. A feedback buffer on B2 oscillating at 50 MHz, below
       the sweep, or a loop between the VGA and the quads with S12 near zero
       (mu about 1 / abs(S22)) passes the stability row.
     - serious
     - A transient without RF input that steps the states and fails when
       B1, B2, the bias nodes or RFOUT still move after settling, at every
       corner, and a loop-gain bench for each feedback buffer.
     - Row settle_ringing (ps_settle) at every corner, as Section 3
       describes. The B2 reference is an open-loop source follower, so no
       loop-gain bench applies. The transient that steps the states and
       watches the bias nodes is not in CI yet (pending row
       ``test_mode_transient``).

3. Settling and oscillation benches
================================================================================

ps_settle holds the controls at the level-shifter inputs and sets the first
and last state of each half quadrant (16 states) in turn. In each state it
starts from the operating point, kicks RFIN with a 30 ps pulse of 0.2 V
through the 50 ohm port, and compares the largest RFOUT voltage from 2 to
3 ns with the largest from 0.1 to 1.1 ns. A loaded Q of 4 or less decays by
far more than 40 dB in 2 ns, while an unstable pole or a sustained loop
reads near or above 0 dB. The row settle_ringing holds the worst state to
-40 dB at every corner.

A transient through the 16 monitor steps, with TCK every 200 ns through the
logic, measured the peak-to-peak voltage of B1 and B2 of both VGAs in the
last 40 ns of each step. Hand runs of ``signoff sim``, made while the quad
base levels were being changed, gave 0.71 to 0.83 mV at tt, ss_cold and
ss_hot. It stopped with timestep too small
at ff_cold, and with a finer step at tt and ss_cold, so it is not a row yet.
ps_power steps all 64 states in a transient at tt, which a sustained bias
oscillation would also disturb, but it judges only power.

The kick covers 16 of the 64 states, and no bench proves the absence of an
unstable pole in every state.

4. Review of the first circuit
================================================================================

The first whole circuit was read device by device and its sign-off run was
repeated on a clean clone. The table gives each finding (L1 to L10) with its
failing case, the repair and the run or test that now covers it. Figures
named "macro" come from ``signoff sim signoff/forquad.toml BENCH --corner C
--samples 0`` on the tree after the repair, with the swap switch and bias
arrays extracted and the other blocks on the schematic. Block figures come
from the block configurations under benches/blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - ngspice checks the kit's device limits only in op, dc and tran, so
       an ``ac`` or ``sp`` state is never checked: ps_ac checked one of its
       64 operating points and ps_stab none, and the coverage that R6 gave
       did not hold.
     - serious
     - R6's entry above is corrected here: warn=1 covers the operating point
       that each deck solves in op, dc or tran, not the states of an ac or
       sp sweep. ps_dc solves an operating point of each of the 64 states
       with warn=1 and prints the supply power of each. It sets the decoded
       controls at the level-shifter inputs. A dc sweep of the phase word
       through the logic (Gray code, one pin moving at a time) lost its
       operating point at the first logic transition, and one operating
       point a state through the logic costs about 15 s, five times the
       bench as it stands. ps_power, whose transient takes the phase word
       through the logic and all 64 states at tt with warn=1, now also
       reads the eleven decoded 2.5 V lines at the end of each state, so at
       tt every state and every code change passes the limit check through
       the logic. Running that transient at the other three corners would
       cost about 23 minutes each.
     - Rows op_limits and op_limits_mismatch (64 states at every corner and
       in the eight samples), and op_limits_logic (64 states through the
       logic at tt, ps_power). After the review of the drawn core the
       state benches drive the decoded controls at the level-shifter
       inputs, where a CMOS output sits at its rail at DC, and the logic
       stays in ps_power, ps_powerup and the test-mode transient; the check
       is now made in ps_ac at every corner and tt sample, in ps_dc with
       IREF 10 % low and high at every corner and in eight samples at
       ss_cold, and through the logic in ps_power at tt. On those the
       pending row ``op_limits`` is closed.
   * - L2
     - With VCC and IREF up and VDDL at 0 the level shifters have no
       pull-down, so every CODEB, SW, SWB, POL and POLB sat at 0 V: all
       sixteen array devices and both swap paths on, CTRLI at 2.46 V and the
       VGA input HBT near Vce 1.58 V.
     - serious
     - fq_lshift has no latch now. Each half is a PMOS mirror pulled up
       from its own reference branch, whose NMOS has VDDL-level input on
       its gate, and a weak long PMOS (gate on VDDL) pulls the complement
       node high while VDDL is absent, so Y is low and YB high. The same
       default gives no code (CODEB high), swap straight, polarity low and
       monitor off in all fourteen instances.
     - ps_powerup (VCC and IREF up, VDDL held at 0 for 300 ns, then a
       100 ns ramp, warn=1, through fq_top) at tt, ss_cold, ss_hot and
       ff_cold: largest current into a control core while VDDL is off
       0.00075 uA (ss_hot), all eleven control lines at their defaults,
       and phase word 21 reached after the ramp (rows powerup_ctrl_off,
       powerup_lines_defined, powerup_state_reached).
   * - L3
     - fq_ind put omega L / 12 in series at DC too, so 25 ohm of the VGA
       input bias, 29 mV of the S2D tail and the 0.15 V OUTP drop came from
       a loss that a spiral does not have at DC.
     - serious
     - fq_ind has a DC resistance of its own (1 ohm per nH) and the rest of
       its 14.5 GHz loss in a parallel resistor solved for Q = 12 exactly
       (12.63 at 13.5 GHz, 11.41 at 15.5 GHz). Every intended drop is now an
       rppd: 100 ohm (two in series) under each VGA emitter choke, bypassed by 5 pF, 30 ohm under the S2D tail
       coil (the drop that the replica copies), and a 51 ohm feed (0.39 V)
       for both quad pairs in fq_balun, which sets OUTP and OUTN within
       16 mV of each other.
     - Block benches ``vga_ac``, ``fq_s2d_ac`` and ``fq_balun_cm`` at the
       four corners, and every macro row.
   * - L4
     - The VGA input current was set by the difference of I Ra + k Vbe and
       2 Vbe (47 mV at ff_cold), so it fell to 0.93 mA there and input P1dB
       was -6.56 dBm.
     - serious
     - The input HBT is now a mirror of a reference diode at the density of
       the input device (leverage 1), fed from a PMOS copy of IBVx through an
       rsil reference resistor whose rise with temperature holds re + Re
       steady. That left the stretch row at -6.70 dBm at ff_cold, where
       the input stage still clipped first (forquad design notes,
       Section 5). The choke bias resistors were then cut from 50 to
       45 ohm and the S2D emitter resistors raised from 22 to 30 ohm.
       Input current 2.08 mA (tt), 1.77 mA (ss_cold), 2.58 mA (ss_hot),
       1.55 mA (ff_cold); Rin 49.1, 51.1, 51.0 and 47.4 ohm (``vga_ac``,
       extracted pair).
     - Rows input_p1db and input_p1db_stretch at every corner. ps_p1db
       gave -5.69 dBm at ff_cold and -3.95 dBm at ss_cold after the change
       (``signoff sim`` of each corner); the README gives the sign-off
       run. The IREF record (``make p1db-iref``, ff_cold) gave -6.69 dBm
       with IREF 10 % low and -4.83 dBm with IREF 10 % high, so input
       P1dB moves by about 0.9 dB for 10 % of IREF: the -10 dBm row holds
       over +-10 %, the -6 dBm stretch only down to about 3 % low.
   * - L5
     - At 0 dBm and ff_cold the quads reached Vce 1.610 V, so the stepped
       sweep had been cut to -1 dBm; at ff, 85 C and 2.625 V the S2D pair
       reached 1.6004 V at -6 dBm.
     - serious
     - Quad bases moved to 0.38 V below VCC and the quad collectors fed
       through the 0.39 V rppd of L3, so the stack between OUTP/OUTN and
       the S2D emitters splits its Vce between pair and quad; the 0 dBm
       step is back in ps_p1db.
     - ps_p1db with the 0 dBm step at every corner (warn=1 fails a limit
       warning): no limit warning at tt, ss_cold, ss_hot or ff_cold with
       the final circuit. A diagnostic copy that prints every quad and pair Vce per
       step, run at ff_cold and at ff, 85 C, 2.625 V, gave the largest
       quad Vce 1.547 V and 1.449 V and the largest pair Vce 1.378 V and
       1.504 V at 0 dBm, with the 47 ohm feed of the first try.
   * - L6
     - Mean gain -2.43 dB at ss_hot, and a band tilt of 3.7 dB at ss_hot.
     - serious
     - VGA gain at the largest code at 14.5 GHz raised from 5.35 to
       8.57 dB at ss_hot (wider, damped and re-centred load, mirrored input
       current), and within 0.6 dB from 13.5 to 15.5 GHz at every corner
       (``vga_ac``).
     - Row mean_gain, and ps_ac's band_gain_spread_db at every corner.
       Macro at ss_hot (ps_ac): mean gain +0.46 dB and a band spread of
       1.00 dB, against -2.43 dB and 3.7 dB before. A run with the VGA of
       the first repair gave 1.85 dB of spread at ff_cold; ff_cold was not
       rerun with the final VGA.
   * - L7
     - No series-feedback phase compensation; insertion phase moved 1.0 to
       1.6 deg over the 16 currents.
     - minor
     - A base resistor between CTRLx and the bypassed output base, and a
       cap_cmim from the steering emitters to CTRLx, so the output base
       follows the emitter by the share that cancels the phase of the
       current split.
     - ``vga_ac`` at the four corners on the schematic: phase spread at
       14.5 GHz 0.23 deg (tt), 0.59 (ss_cold), 0.69 (ss_hot), 0.59
       (ff_cold), against 1.12, 1.02, 1.57 and 0.69 deg before. On the
       drawn pair (row vga_phase_spread of the VGA pair configuration, at
       most 2 deg) it reads 1.06, 0.71, 1.65 and 1.07 deg, because 0.52 fF
       from OUT to the steering emitters remains, 0.35 fF of it inside the
       kit's transistor cells; the coupling gives a lead that grows as the
       control current falls, which series feedback cannot cancel. The
       0.5 deg aim is missed on the drawn pair. ps_ac with the drawn pair
       gave an RMS phase error of 0.40 deg (tt) and 0.42 deg (ss_hot).
   * - L8
     - mu 1.00005 at 0.1 GHz, where RFOUT sees only its DC block.
     - minor
     - A 2 kohm rppd from RFOUT to ground in fq_balun (0.1 dB in band).
     - Row stability: least mu 1.058 at 0.1 GHz at ff_cold (``mu_min_ghz``
       printed by ps_stab).
   * - L9
     - Phase error with mismatch 2.57 deg worst of eight samples, 3.65 deg
       in another draw.
     - serious
     - The VGA pair was rebuilt from matched unit devices (pin diode, I0v
       sink, mirror references, input transistors, core diodes and steering
       pair), with the input current from a mirror (L4). Block runs with
       mismatch in one block at a time (the forquad mismatch notes) showed
       that the kit draws a 10 % area error for each HBT instance whatever
       its size, so the error sits in the HBTs: the S2D pair (0.68 deg^2 of
       the 1.65 deg^2 of the RF path) and the VGA steering split and output
       units (0.77 deg^2), against 0.002 deg^2 for the bias arrays and swap
       switch. Each S2D side is now two separate units (share 0.30 deg^2).
     - Row rms_phase_error_mismatch over CI's eight samples. Before the S2D
       change those samples gave 1.38 deg mean and 0.61 deg sigma in ps_ac
       at tt (mean plus three sigma 3.21 deg, worst 2.63 deg); after it the
       RF path was predicted at about 2.6 deg. The sign-off run of commit
       e05dd1b, with the VGA pair extracted, gave 0.66 to 2.48 deg over the
       eight samples (mean 1.35 deg, sigma 0.58 deg, mean plus three sigma
       3.08 deg). The 30-sample record (``make mismatch30``, seed
       20261221, same circuit) gave 0.39 to 2.32 deg, a mean of 1.00 deg,
       a sigma of 0.40 deg and a mean plus three sigma of 2.21 deg; the 38
       samples together give 2.45 deg, under the 3 deg aimed at. After the
       S2D emitter resistors and the VGA input current were raised (L4),
       the sign-off run of commit c15f8c9 gave 0.63 to 2.38 deg over the
       same eight samples (mean 1.29 deg, sigma 0.55 deg, mean plus three
       sigma 2.95 deg). The 30-sample record rerun on that circuit gave
       0.37 to 2.18 deg (mean 0.92 deg, sigma 0.39 deg, mean plus three
       sigma 2.10 deg), and the 38 samples together 2.34 deg.
   * - L10
     - 222 CPU-minutes for CI, one operating point of fq_top 1582 Newton
       iterations through dynamic gmin stepping.
     - serious
     - Not fixed. The extracted bias arrays are simulated with their
       parallel fingers merged (1241 into 94 devices), and the direct Newton
       attempt is skipped (``noopiter``), which saved about a third of
       ps_ac. Runs at tt found why direct Newton fails: the PSP devices are
       evaluated at absurd voltages on nodes that only off devices reach,
       and the matrix goes singular. Such nodes are the copy-array drains
       of fq_bias while the monitor is off (they swing to hundreds of volts
       in the first iterations), the nodes between the off switches of the
       swap and monitor paths, and the stack nodes of the counter
       flip-flops held in reset. fq_bias alone converges by direct Newton
       in 76 iterations with those 18 drains given a nodeset at VCC, and
       fq_core in about 80 with 44 nodes given. The logic does not, unless
       every cell net is given, and those depend on the phase word. Each
       held nodeset also costs a scan of every node on every iteration, so
       the saving was small. Neither KLU nor spice3 gmin or source stepping
       helped, and self-heating is not the cause. A third round at tt
       found that the control logic fails direct Newton even with its
       flip-flops replaced by sources at their reset level: the kit's PSP
       model has no voltage limiting in its compiled form, so every CMOS
       gate takes unlimited steps from the zero start, and no change
       inside the library cells is possible. The pseudo-transient
       operating point took nine times the iterations, and no tolerance or
       stepping option cut the count at both fq_shifted and fq_top (the
       forquad design notes, Section 5). The logic also takes about two
       thirds of each macro iteration.
     - Pending row ``ci_cost``, with the run times in the README, Section 5.
       The circuit cure proposed is a defined level on those nodes: the
       copy mirrors gated off with the monitor, and weak pulls on the nodes
       between off switches. It would not remove the gmin stepping of the
       macro while the logic cannot converge directly, so it was not
       applied. The review of the drawn core found why the cure did not
       show (``noopiter`` skipped direct Newton, and the logic need not be
       in the state benches); the work goes on as M2 in Section 5.

5. Review of the drawn core
================================================================================

The circuit after the repairs L1 to L10, with the bias arrays, swap switch and
VGA pair drawn and extracted, was read against the specification and the plan
by a reviewer hunting faults between the blocks, and its sign-off run was
repeated on a clean clone. The table gives each finding (M1 to M8) with its
failing case, the repair and the run or test that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - ``make ac`` on a fresh clone with an empty HOME built the logic but
       not the extracted cells that signoff/forquad.toml names, so every
       ps_ac row printed "there is no file build/merged/fq_vga_pair.spice".
     - serious
     - ``make ac`` depends on the extracted netlists that the configuration
       names (``make layout``) as well as on the logic.
     - A fresh clone with an empty HOME, ``make ac``: every ps_ac row
       measured.
   * - M2
     - CI took 294 CPU-minutes: ps_ac, ps_stab, ps_dc and the search of
       ps_p1db each solved the same 64 operating points from scratch, every
       one by dynamic gmin stepping (about 860 Newton iterations), and
       ``noopiter`` kept any cure from showing.
     - serious
     - Each state is solved once a run by direct Newton. The copy outputs
       CPI and CPQ (and through the swap switch IAC and IBC) are parked at
       ground by two series NMOS pairs in the monitor mux, which open as
       soon as either copy is routed to MON. benches/fq_shifted_guess.inc
       gives the nodes that only off devices or PMOS devices set, the VGA
       and S2D bias nodes and every HBT's thermal node a start level from
       the state's controls, the supply and the temperature;
       each deck resets the circuit for every state so that those levels
       apply. ps_ac does the work of ps_dc in its loop (op with the limit
       check and the supply power, then sp over the band) and prints the
       largest Newton iteration count; ps_dc keeps only the IREF and cold
       mismatch runs. ``noopiter`` is gone and the macro runs on KLU.
       Three transients take a coarser step where the figure was shown
       not to move: ps_settle at 5 ps and reltol 1e-3 (the worst ringing
       -64.34 against -64.39 dB at tt, the only corner compared), ps_power
       at reltol 1e-3 (every state's power within 0.003 % at tt) and
       ps_p1db's stepped transient at 2 ps (within 0.013 dB of 1 ps at the
       four corners).
     - Row newton_iterations (ps_ac, at most 100) at the four corners: 27
       to 45 in the clean-clone run of commit 2385165, which took 98.1
       CPU-minutes and 1116 s on 8 cores (README, Section 5).
   * - M3
     - The dump base B2 sat XrrI / XrvgI times (IREF Xr0 - 18 mV) below VCC,
       so its drop followed IREF and the rppd sheet: at ss_cold the output
       reached Vce 1.561 V at nominal IREF and 1.631 V with IREF 10 % high.
     - serious
     - The B2 replica hangs from a matched rppd divider of VCC (3.7 and
       12.95 kohm, equal widths), so its drop is 0.222 VCC plus 40 mV of
       replica current: 0.59 to 0.62 V at the largest code. IREF 10 % off
       now moves it by 10 to 21 mV, against 54 to 69 mV before.
     - Row op_limits_iref (ps_dc, IREF 0.9 and 1.1, four corners).
       Block bench vga_swing at 0 dBm with IREF 0.9 to 1.1 on the
       extracted pair: least Vce margin 46 mV (ff_cold, IREF 1.1), least
       VCC - B1 margin over 0.42 V 61 mV (ss_hot, IREF 0.9), no limit
       warning (the forquad VGA notes).
   * - M4
     - The VGA input-bias loop (XqfI, XqrI, Xmp1I, a 1 pF dominant pole) is
       a feedback amplifier whose stability no CI row showed; settle_ringing
       cannot see a mode at tens of MHz.
     - serious
     - A loop-gain bench, vga_loopgain, cuts the loop at the N1 end of
       Xrcr and measures its gain by double injection.
     - Row vga_loop_phase_margin (at least 45 deg) in the VGA pair
       configuration, extracted cell, four corners: 70.8 to 76.4 deg,
       unity gain at 30 to 69 MHz.
   * - M5
     - ps_p1db checked the kit's limits at 0 dBm only in the highest-gain
       state, while the VGA output's Vce is largest at the smallest code.
     - minor
     - ps_p1db adds a 3 ns transient at 0 dBm available, after a 0.3 ns
       ramp, in state 15, where array B's code 0 (0.049 I0) feeds the I
       VGA, at every corner with warn=1.
     - Row input_p1db's bench run (a limit warning fails it) at the four
       corners.
   * - M6
     - The limit check with mismatch ran at tt only, while the least Vce
       margin sits at ss_cold on single Nx = 1 units.
     - minor
     - The eight fixed-seed samples of the limit check are also run at
       ss_cold.
     - Row op_limits_mismatch_cold (ps_dc, eight samples at ss_cold).
   * - M7
     - ps_monitor held SWAP low, so xsaq, xsbi and their copies were never
       compared and the Q control core never received array A's largest
       weight.
     - minor
     - The 16 test steps are repeated with SWAP high, 32 steps, the VGA
       current read from xsaq and xsbi in the swapped half.
     - Rows monitor_error and monitor_error_mismatch over all 32 steps.
   * - M8
     - Each test step changes the conducting copy width, which kicks the
       190 pF mirror gate line by 2 to 3 mV (recovery about 150 ns).
     - minor
     - None in the circuit; the tester's dwell a step allows for it.
     - Row monitor_error_transient (ps_testmode, the 16 test steps through
       the logic at the four corners), which reads MON at the end of each
       200 ns dwell: MON is within 0.1 % of that reading from 158 to 163 ns
       after each change on (the DC test mode notes, Section 2).
