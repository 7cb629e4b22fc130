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

The circuit was repaired after the review of the first circuit (the forquad design review, Section 4): the coils have a DC resistance of their own, every bias drop is an rppd, the VGA input current is mirrored, the VGA has its series-feedback phase compensation and a wider damped load, the quads have room for 0 dBm of overdrive, RFOUT has a bleed resistor, the level shifters hold a defined state without VDDL, each S2D side is two separate HBT units for matching, the S2D emitter resistors and the VGA input current were raised for input P1dB at ff_cold, and the bias arrays, the swap switch and the VGA pair are drawn and simulated from their extracted layouts, with estimated loads for the routes between blocks. After the review of the drawn core (Section 5 of the review) the dump base B2 of each VGA hangs from a divider of VCC, so that it follows neither IREF nor the rppd sheet, and the monitor mux parks the copy outputs at ground while the monitor is off. The control logic drives its step counter from TCK through one clock buffer, because a tester edge of 1 ns straight from the pin let the counter miss a bit at ff_cold (the forquad design notes, Section 8). The complex-gain model of the 64 states (forquad/model.py, the model notes in doc/notes/model.rst) is fitted to block runs at each corner, and the datasheet with the tester procedure is doc/datasheet.rst.

The figures below come from the whole sign-off run of commit 69de0be on a clean clone with an empty HOME (`.ci/run`, 2026-12-22), the same run that doc/datasheet.rst is generated from. Every configuration ended SIGNOFF PASS. The bias arrays, the swap switch and the VGA pair are their extracted layouts (wiring capacitance, parallel fingers merged); the quadrature generator, the S2D stages, the balun, the monitor mux, the level shifters and the logic cells are their SPICE netlists with estimated route loads. signoff prints "met on the schematic" for a macro row because not every block is drawn. Model rows are figures of the complex-gain model, fitted to block runs of the same netlists at the same corner.

| Row | Limit | Worst figure | Where | Range over corners |
|---|---|---|---|---|
| main_states (tt, and every corner) | 64 states | 64 | every corner | 64 |
| rms_phase_error, 13.5 to 15.5 GHz | at most 5 deg | 0.79 deg | ff_cold | 0.45 to 0.79 deg |
| rms_phase_error_mismatch, 8 samples at tt | at most 5 deg | 1.82 deg | sample 3 | 0.30 to 1.82 deg (mean 1.05, sigma 0.55, mean plus three sigma 2.70 deg) |
| 30-sample record at tt (`make mismatch30`, seed 20261221, commit b188dce, the circuit before the B2 change, outside CI) | mean plus three sigma under 3 deg (review aim) | 2.10 deg (mean 0.92, sigma 0.39) | | 0.37 to 2.18 deg |
| rms_phase_error_stretch | at most 3 deg | 0.79 deg | ff_cold | met |
| rms_gain_error | at most 1.2 dB | 0.13 dB | ss_cold | 0.085 to 0.13 dB |
| mean_gain at 14.5 GHz | at least -3 dB | -0.88 dB | ss_hot | -0.88 to 2.75 dB |
| band spread of the mean gain (review target, ps_ac) | at most 2 dB | 1.54 dB | ss_hot | 0.59 to 1.54 dB |
| input_return_loss | at least 10 dB | 21.4 dB | ff_cold | 21.4 to 23.3 dB |
| input_p1db, highest-gain state | at least -10 dBm | -5.70 dBm | ff_cold | -5.70 to -2.97 dBm |
| input_p1db_stretch | at least -6 dBm | -5.70 dBm | ff_cold | met |
| IREF record at ff_cold (`make p1db-iref` on the new B2 reference with the earlier ps_p1db deck at a 1 ps step, outside CI) | | -6.70 dBm with IREF 10 % low | | -4.83 dBm with IREF 10 % high |
| overdrive_limits (project row, 0 dBm at the smallest weight, state 15) | at least 2.5 ns held, no limit warning | 3 ns | every corner | VGA Vce peak 1.46 to 1.54 V |
| stability, mu from 0.1 to 50 GHz | at least 1 | 1.047 at 0.1 GHz | ss_hot | 1.047 to 1.058 |
| monitor_error, 32 steps (SWAP low and high) | at most 3 % | 0.18 % | ss_hot | 0.07 to 0.18 % |
| monitor_error_mismatch, 8 samples | at most 3 % | 0.50 % | sample 2 | 0.24 to 0.50 % |
| monitor_error_transient (project row, 16 test steps through the logic, 200 ns dwell, ps_testmode) | at most 3 % | 0.27 % | ss_hot | 0.088 to 0.27 %; MON within 0.1 % of its reading at the end of the 200 ns dwell from 158 to 163 ns after each change on |
| testmode_limits_logic (project row, the same run) | 16 steps | 16 | every corner | no limit warning; Vce of the VGA input-bias follower at most 1.37 V (ff_cold) |
| modechange_state_ok (project row, into test mode and back, ps_modechange) | 1 | 1 | tt and ff_cold | control-core currents within 0.06 % of their values before, 400 ns after the return |
| MON range with the monitor error within 1 % (`make monrange`, commit 648f514, outside CI) | | 0 to 1.85 V | ss_hot | 0 to 1.85 V (ss_hot) up to 0 to 2.25 V (ff_cold) |
| supply_power, worst state | at most 40 mW | 36.9 mW | tt | |
| model_agreement, model against transistors at 14.5 GHz | at most 0.5 deg | 0.030 deg (model) | ss_hot | 0.030 to 0.030 deg |
| model_phase_error (project row, the model's RMS phase error over the band) | at most 1.5 deg | 0.77 deg (model) | ff_cold | 0.44 to 0.77 deg; the planted fault qgen_shunt_coil is caught |
| settle_ringing (project row) | at most -40 dB | -61.2 dB | ss_hot | -66.4 to -61.2 dB |
| op_limits, op_limits_mismatch (project rows, controls at the level-shifter inputs, ps_ac) | 64 states | 64 | every corner and tt sample | no limit warning |
| op_limits_iref (project row, IREF 10 % low and high in one run, ps_dc) | 64 states | 64 | every corner, both | no limit warning |
| op_limits_mismatch_cold (project row, 8 samples at ss_cold, ps_dc) | 64 states | 64 | every sample | no limit warning |
| op_limits_logic (project row, ps_power through the logic) | 64 states | 64 | tt | no limit warning |
| newton_iterations (project row, largest of one operating point in ps_ac) | at most 100 | 20 | tt, ss_cold, ss_hot | 19 to 20 |
| powerup_ctrl_off (project row) | at most 1 uA | 0.00075 uA | ss_hot | |
| powerup_lines_defined, powerup_state_reached (project rows) | 11 lines, 1 | 11, 1 | every corner | |
| ctrl_bench, ctrl_reset, ctrl_route | 0 | 0 | | |
| ctrl_setup_slack, ctrl_hold_slack | at least 0 ns | 57.99 ns, 0.168 ns | | |

The locked monitor rows still describe 16 test steps; ps_monitor now takes the 16 steps with SWAP low and again with SWAP high, and both rows hold over all 32.

The drawn blocks end SIGNOFF PASS in the same run, each with its own row on the extracted cell.

| Configuration | Row | Limit | Figure |
|---|---|---|---|
| fq_bias | array_weight_error | at most 0.5 % FS | 0.236 % FS (ff_cold); the planted fault bias_width_typo is caught |
| fq_swap | swap_loss | at most 0.1 % | 2.5e-4 % (ss_hot) |
| fq_vga_pair | vga_phase_spread, 16 currents at 14.5 GHz | at most 2 deg | 0.64 to 1.67 deg (ss_hot) |
| fq_vga_pair | vga_loop_phase_margin, VGA input-bias loop | at least 45 deg | 70.8 to 76.4 deg (ff_cold least) |

Block figures of the designers' benches (schematic unless said) are in doc/notes/vga.rst and doc/notes/layout.rst, the crossing runs in doc/crossings.rst, and the mismatch shares of each block in doc/notes/mismatch.rst. The plots below are from a development ps_ac run at ss_hot, the corner of least gain, on the circuit before the VGA pair was drawn, and the layout plots from the drawing scripts.

![64 states at ss_hot](doc/plots/ps_ac_states_ss_hot.png)
![band figures at ss_hot](doc/plots/ps_ac_band_ss_hot.png)
![swap switch layout](doc/plots/layout_fq_swap.png)
![bias arrays layout](doc/plots/layout_fq_bias.png)
![VGA pair layout](doc/plots/layout_fq_vga_pair.png)

signoff/pending, which CI prints, holds no row: every row, cell and fault of the specification is built and met. The planted faults are caught: the quadrature outputs exchanged (main_states_tt), the T high-pass shunt coil at 0.469 nH in place of 0.649 nH (model_phase_error), the swap bit slipped in the RTL (ctrl_bench) and, in the bias arrays' configuration, the width typo of the layout. The forquad design review and the forquad design notes, both in doc/, give the findings against the plan and the first circuit with the runs that cover them, and each design failure met so far with its cause and fix. The crossing runs are in doc/crossings.rst.

## 3. Use

Two commands on a fresh machine, from the project root. The first synthesises the logic, draws and extracts the three drawn blocks, runs the 64-state bench at the typical corner and writes its plots to doc/plots. The second runs the tests of the measurement code.

```sh
make ac
make test
```

The sign-off run, which CI makes on every landing, is `signoff run` on each configuration in signoff/: fq_bias.toml, fq_swap.toml and fq_vga_pair.toml for the three drawn blocks (DRC, LVS, extraction and one row on the block alone), then forquad.toml for the macro. The macro configuration runs every bench at the corners tt, ss_cold, ss_hot and ff_cold, with eight fixed-seed mismatch samples at tt where the specification asks for them, simulates the bias arrays, the swap switch and the VGA pair from their extracted layouts, and holds each figure to the specification. The project needs the `signoff` command for this, as installed on the development machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which CI prints.

`make layout` draws the bias arrays, the swap switch and the VGA pair from their scripts under layout/ (Magic, and KLayout for the bias block's two resistors and the VGA's steering units), extracts them with `signoff extract` and merges the parallel fingers of each extracted netlist (scripts/merge_parallel.py) into the netlists that the macro benches simulate. It also writes the start levels of the HBT thermal nodes for those netlists (scripts/guess_thermal.py), which benches/fq_shifted_guess.inc includes. Five records are too long for CI and are make targets: `make crossings` (block benches at the crossings of the ranges, tables in doc/crossings_tables.rst), `make mismatch30` (ps_ac at tt over 30 samples with the project's own seeds), `make p1db-iref` (ps_p1db at ff_cold with IREF 10 % low and high) `make model-records` (the model's 64 states from 12 to 17 GHz at the four corners, from the block runs of each corner, in build/model) and `make monrange` (the MON range over which the monitor error stays within 1 %, at the four corners, in build/monrange.csv). `make touchstone` writes one Touchstone file a state from the ps_ac run that `make ac` leaves (build/touchstone, not kept in the repository), and `make datasheet RUN=folder COMMIT=hash DATE=date` regenerates doc/datasheet.rst and its plots from the folder of one whole sign-off run, with the records of `make monrange` and `make model-records` when MON_RANGE and MODEL_RECORDS name them.

Python packages come from PyPI (numpy, scipy, pytest, matplotlib); ngspice, Yosys, Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 kit under PDK_ROOT must be installed.

## 4. Layout of the tree

The tree holds the following.

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and fq_core and fq_top above them |
| rtl/, tb/ | control logic in SystemVerilog and its self-checking bench |
| scripts/ | synthesis script, netlist writer for the logic, plot script, finger merge of extracted netlists, crossing tables, model bench command, datasheet generator |
| layout/ | one drawing script per drawn block, layout plot script |
| flow/ | OpenROAD flow settings and timing script for the logic |
| benches/ | macro benches (ps_ac, ps_p1db, ps_stab, ps_settle, ps_monitor, ps_power, ps_dc, ps_powerup), the model's block and state decks in benches/model |
| benches/blocks/ | block benches and their signoff configurations |
| forquad/ | measurement code that turns ngspice output into figures, the complex-gain model, the Touchstone writer |
| tests/ | known-answer tests, test cases and planted faults |
| signoff/ | sign-off configurations (macro and drawn blocks), locked limits and the pending list |
| doc/ | datasheet, design review, design notes, crossing runs, block, layout and model notes, plots |

## 5. Run time

The last whole CI run on a clean clone, of commit 69de0be with an empty HOME, took 1011 s wall on 8 cores and 92.9 CPU-minutes of user and system time (5443.1 s and 128.2 s, measured with GNU time around `.ci/run`), against the 100 CPU-minutes and 30 minutes that CI aims at. Every configuration ended SIGNOFF PASS; the macro's rows took 673 s of the wall time and its planted faults 108 s. On a machine with 2 cores the same work needs at least 46 minutes.

The clean-clone CI run of commit d55a8fc, whose changes touch no simulated input, took 1731 s wall and 164.4 CPU-minutes (9741.6 s user and 123.2 s system) on an 8-core AMD EPYC of family 23, model 1, at 2.0 GHz. That is over the 100 CPU-minutes that CI aims at, and within the 240 CPU-minutes that 120 minutes on 2 cores allow. Every stage took 1.7 to 1.8 times as long as in the run of 69de0be (the macro's rows 1194 s against 673 s), so the CPU time depends on the machine by that much; every configuration again ended SIGNOFF PASS.

Every operating point of the state benches is solved directly by Newton, from start levels that benches/fq_shifted_guess.inc gives the nodes that only off or PMOS devices set, the level shifters' inner nodes and every HBT's thermal node, from the state's controls, the supply and the temperature; each state resets the circuit so that its own levels apply. The largest count is 20 iterations (ps_ac). A reset of the macro deck costs about as much as an operating point, so ps_dc checks IREF 10 % low and high from one reset of each state. The forquad design notes, Sections 6 and 7, give the rounds that led there. The table gives the wall time of each bench, summed over its runs from the run folders (each run is one single-threaded ngspice process).

| Bench | Runs in CI | Time of all runs | What one run does |
|---|---|---|---|
| ps_ac | 4 corners + 8 mismatch samples | 20.0 min (90 to 115 s a run) | 64 operating points with the kit's limit check and supply power, S-parameters from 13.5 to 15.5 GHz on a 0.1 GHz grid |
| ps_dc | 4 corners with IREF low and high + 8 mismatch samples at ss_cold | 15.4 min (65 to 104 s) | 64 states with the kit's limit check, at IREF 0.9 and 1.1 or at the nominal IREF |
| ps_p1db | 4 corners | 9.8 min (139 to 154 s) | 64-state search at 14.5 GHz, a 16.5 ns stepped transient, a 3.3 ns transient at 0 dBm in state 15 |
| ps_monitor | 4 corners + 8 mismatch samples | 6.3 min (30 to 35 s) | 32 operating points in test mode |
| ps_stab | 4 corners | 5.8 min (86 to 88 s) | S-parameters of 64 states from 0.1 to 50 GHz |
| ps_testmode | 4 corners | 6.2 min (85 to 100 s) | 3.2 us transient through the logic, 16 test steps on TCK |
| model | 4 corners | 5.5 min (81 to 87 s) | quadrature generator, arrays, swap and VGA pair block runs, the model's fit, and the macro's 64 states at 14.5 GHz |
| ps_settle | 4 corners | 5.4 min (79 to 84 s) | 16 states, a 3 ns transient after a kick at RFIN |
| ps_power | tt | 2.7 min | 12.8 us transient through the 64 states with the logic |
| ctrl_flow, ctrl_sim | once | 1.1 min | OpenROAD flow of the logic, Icarus bench |
| ps_powerup | 4 corners | 1.1 min (14 to 23 s) | 900 ns transient, VDDL held at 0 and then ramped |
| model_fit | 4 corners | 0.8 min (12 to 13 s) | the model's block runs and its own figures |
| ps_modechange | tt, ff_cold | 0.7 min (20 to 24 s) | 850 ns transient into test mode and back |
| planted faults of the macro | ps_ac at tt, model_fit at 4 corners, logic bench | 108 s wall | quadrature outputs exchanged; shunt coil of the T high-pass; swap bit slipped in the RTL |
| fq_bias, fq_swap, fq_vga_pair configurations | once each | about 4 min wall | DRC, LVS, extraction and the block rows at their corners, the planted width fault |
