# forquad

forquad is a 6-bit vector-sum phase shifter hard macro for 13.5 to 15.5 GHz phased-array receivers on IHP SG13G2. It sits after the LNA of each channel and sets 64 phase states at odd multiples of 2.8125 deg. The RF path uses npn13G2 and sg13_hv devices on a 2.5 V supply (2.375 to 2.625 V), the control logic is 1.2 V sg13_lv standard cells, and the macro works from -40 to 85 C.

The technique is half-quadrant control. A passive generator splits the input into I and Q vectors, and each drives a current-steering VGA whose gain is linear in a DC control current. Two PMOS mirror arrays hold eight cos/sin current pairs. A double-pole double-throw switch exchanges the two currents between the I and Q VGAs, so the states theta and 90 - theta share one pair, and HBT polarity quads cover the four quadrants. A DC test mode routes a copy of either control current to the MON pin, so a production tester checks every bias state without RF equipment.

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

RESULTS_TABLE

## 3. Use

Two commands on a fresh machine, from the project root. The first synthesises the logic, runs the 64-state sweep at the typical corner and writes its plots to doc/plots. The second runs the tests of the measurement code.

```sh
make ac
make test
```

The sign-off run, which CI makes on every landing, is `make signoff` (`signoff run signoff/forquad.toml`). It runs every bench at the corners tt, ss_cold, ss_hot and ff_cold, with eight fixed-seed mismatch samples at tt where the specification asks for them, and holds each figure to the specification. The project needs the `signoff` command for this, as installed on the development machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending, which CI prints.

Python packages come from PyPI (numpy, scipy, pytest, matplotlib); ngspice, Yosys, Icarus Verilog, OpenROAD-flow-scripts and the IHP SG13G2 kit under PDK_ROOT must be installed.

## 4. Layout of the tree

The tree holds the following.

| Path | Contents |
|---|---|
| spice/ | one subcircuit per block, and fq_core and fq_top above them |
| rtl/, tb/ | control logic in SystemVerilog and its self-checking bench |
| scripts/ | synthesis script, netlist writer for the logic, plot script |
| flow/ | OpenROAD flow settings and timing script for the logic |
| benches/ | macro benches (ps_ac, ps_p1db, ps_stab, ps_monitor, ps_power) |
| benches/blocks/ | block benches and their signoff configurations |
| forquad/ | measurement code that turns ngspice output into figures |
| tests/ | known-answer tests, test cases and planted faults |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review, design notes, block notes and plots |

## 5. Run time

RUNTIME_TABLE
