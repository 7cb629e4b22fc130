# forquad

forquad is a 6-bit vector-sum phase shifter hard macro for 13.5 to 15.5 GHz phased-array receivers on IHP SG13G2. It sits after the LNA of each channel and sets 64 phase states at odd multiples of 2.8125 deg. The RF path uses npn13G2 and sg13_hv devices on a 2.5 V supply (2.375 to 2.625 V), the control logic is 1.2 V sg13_lv standard cells, and the macro works from -40 to 85 C.

The technique is half-quadrant control. A passive generator splits the input into I and Q vectors, and each drives a VGA, a current-splitting HBT pair whose gain is linear in a DC control current. Two PMOS mirror arrays hold eight cos/sin current pairs. A double-pole double-throw switch exchanges the two currents between the I and Q VGAs, so the states theta and 90 - theta share one pair, and HBT polarity quads cover the four quadrants. A DC test mode routes a copy of either control current to the MON pin, so a production tester checks every bias state without RF equipment.

## 1. Block diagram

```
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
```

The macro ports are listed below.

| Port | Direction | Function |
|---|---|---|
| RFIN | in | RF input, 50 ohm, DC-blocked inside |
| RFOUT | out | RF output, 50 ohm, DC-blocked inside |
| IREF | in | 100 uA bias reference, sunk by the macro |
| MON | out | monitor current in test mode, forced to 1.8 V by the tester |
| P5 to P0 | in | phase word, state n = P[5:0], phase (2n + 1) x 2.8125 deg |
| TEST | in | high: DC test mode |
| TCK | in | tester clock, one monitor step per rising edge |
| RST_N | in | low: clears the monitor step counter |
| VCC, VDDL, GND | supply | 2.5 V analog, 1.2 V logic, ground |

## 2. Results

Every figure below comes from one CI run on a clean clone of commit 4793016 (`signoff run signoff/forquad.toml`, 2026-12-20), simulated on the schematic with estimated wire loads. No cell is drawn yet, so no figure comes from an extracted layout, and the complex-gain model is not built. The worst corner is given for rows that run at every corner (tt, ss_cold, ss_hot, ff_cold), and the worst of eight fixed-seed mismatch samples at tt for the mismatch rows.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| main_states_tt, states in order at 14.5 GHz | 64 | 64 | tt | schematic |
| main_states | 64 | 64 | every corner | schematic |
| rms_phase_error, 13.5 to 15.5 GHz | at most 5 deg | 0.76 deg | ff_cold | schematic |
| rms_phase_error_mismatch | at most 5 deg | 2.57 deg | tt, sample 6 | schematic |
| rms_phase_error_stretch | at most 3 deg | 0.76 deg | ff_cold | schematic |
| max_phase_error (printed, no row) | | 1.31 deg | ff_cold | schematic |
| rms_gain_error | at most 1.2 dB | 0.067 dB | ss_hot | schematic |
| mean_gain at 14.5 GHz | at least -3 dB | -2.43 dB | ss_hot | schematic |
| input_return_loss | at least 10 dB | 21.3 dB | ff_cold | schematic |
| input_p1db, highest-gain state | at least -10 dBm | -6.56 dBm | ff_cold | schematic |
| input_p1db_stretch | at least -6 dBm | -6.56 dBm, missed | ff_cold | schematic |
| stability, mu from 0.1 to 50 GHz | at least 1 | 1.00005 | ff_cold | schematic |
| monitor_error | at most 3 % | 0.26 % | ss_hot | schematic |
| monitor_error_mismatch | at most 3 % | 0.68 % | tt, sample 1 | schematic |
| supply_power, worst state | at most 40 mW | 32.9 mW | tt | schematic |
| model_agreement | at most 0.5 deg | not built | | |
| ctrl_bench, ctrl_reset | 0 | 0 failures, 0 unknown outputs | Icarus | RTL |
| ctrl_setup_slack, ctrl_hold_slack | at least 0 | 57.99 ns, 0.168 ns | slow, fast Liberty | routed logic |
| ctrl_route | 0 | 0 violations | | routed logic |
| settle_ringing (project row) | at most -40 dB | -88.0 dB | ss_cold | schematic |

The least mu sits at 0.1 GHz, where the output DC block leaves RFOUT nearly open and mu is about 1 / abs(S22). The stretch P1dB misses at ff_cold only (-3.90 dBm at ss_cold, -2.74 dBm at ss_hot, -4.23 dBm at tt). The plots below are from the same run.

![64 states at tt](doc/plots/ps_ac_states_tt.png)
![band figures at tt](doc/plots/ps_ac_band_tt.png)
![64 states at ss_hot](doc/plots/ps_ac_states_ss_hot.png)
![band figures at ss_hot](doc/plots/ps_ac_band_ss_hot.png)

Open items of the specification stand in signoff/pending, which CI prints: the model, the drawn and extracted cells, two of the four planted faults, the crossing runs, the test-mode transient through the logic, and the datasheet with the tester procedure. The forquad design review and the forquad design notes, both in doc/, give the findings against the plan with the runs that cover them, and each design failure met so far with its cause and fix.

## 3. Use

Two commands on a fresh machine, from the project root. The first synthesises the logic, runs the 64-state sweep at the typical corner and writes its plots to doc/plots. The second runs the tests of the measurement code.

```sh
make ac
make test
```

The sign-off run, which CI makes on every landing, is `signoff run` on each configuration in signoff/: fq_swap.toml and fq_bias.toml for the two drawn blocks (DRC, LVS, extraction and one row on the block alone), then forquad.toml for the macro. The macro configuration runs every bench at the corners tt, ss_cold, ss_hot and ff_cold, with eight fixed-seed mismatch samples at tt where the specification asks for them, simulates the swap switch and bias arrays from their extracted layouts, and holds each figure to the specification. The project needs the `signoff` command for this, as installed on the development machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which CI prints.

`make layout` draws the swap switch and the bias arrays from their scripts under layout/ (Magic, and KLayout for the bias block's two resistors), extracts them with `signoff extract` and merges the parallel fingers of each extracted netlist (scripts/merge_parallel.py) into the netlists that the macro benches simulate. Three records are too long for CI and are make targets: `make crossings` (block benches at the crossings of the ranges, tables in doc/crossings_tables.rst), `make mismatch30` (ps_ac at tt over 30 samples with the project's own seeds) and `make p1db-iref` (ps_p1db at ff_cold with IREF 10 % low and high).

Python packages come from PyPI (numpy, scipy, pytest, matplotlib); ngspice, Yosys, Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 kit under PDK_ROOT must be installed.

## 4. Layout of the tree

The tree holds the following.

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and fq_core and fq_top above them |
| rtl/, tb/ | control logic in SystemVerilog and its self-checking bench |
| scripts/ | synthesis script, netlist writer for the logic, plot script, finger merge of extracted netlists, crossing tables |
| layout/ | one drawing script per drawn block, layout plot script |
| flow/ | OpenROAD flow settings and timing script for the logic |
| benches/ | macro benches (ps_ac, ps_p1db, ps_stab, ps_monitor, ps_power) |
| benches/blocks/ | block benches and their signoff configurations |
| forquad/ | measurement code that turns ngspice output into figures |
| tests/ | known-answer tests, test cases and planted faults |
| signoff/ | sign-off configurations (macro and drawn blocks), locked limits and the pending list |
| doc/ | design review, design notes, crossing runs, block and layout notes, plots |

## 5. Run time

The CI run of commit 4793016 on a clean clone (8 cores, empty HOME) took 2442 s from start to end, 40.7 minutes of wall time and 222 minutes of CPU time (user). It runs over the 30 minutes that CI aims at, because an operating point of the whole macro with its logic takes about 10 s (roughly 1500 Newton iterations over 1200 PSP devices) and ps_ac needs one for each of its 64 states. The sign-off spec check took 1876 s and the two planted faults 560 s. The table gives the time of each run of each bench in that CI run. Every run is one ngspice thread, eight at once, so a run's time is close to its CPU time.

| Bench | Runs | Time of one run | What one run does |
|---|---|---|---|
| ps_ac | 4 corners + 8 mismatch samples | 562 to 761 s | 64 operating points through the logic, 9 frequencies each |
| ps_stab | 4 corners | 220 to 466 s | 64 operating points at the level-shifter inputs, S-parameters at 250 frequencies |
| ps_p1db | 4 corners | 298 to 442 s | 64-state search at 14.5 GHz, then a 15 ns stepped transient |
| ps_settle | 4 corners | 309 to 403 s | 16 states, a 3 ns transient after a kick at RFIN |
| ps_monitor | 4 corners + 8 mismatch samples | 48 to 70 s | 16 operating points in test mode |
| ps_power | tt | 591 s | 12.8 us transient through the 64 states with the logic |
| ctrl_flow | once | 169 s | OpenROAD flow of fq_ctrl and timing at both corners |
| ctrl_sim | once | under 1 s | Icarus bench of fq_ctrl |
| fault qgen_iq_swapped | tt | part of the 560 s | ps_ac at tt on the patched copy |
| fault ctrl_swap_bit | once | part of the 560 s | ctrl_sim on the patched copy |
