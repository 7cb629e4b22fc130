# ----------------------------------------------------------------------------
# Makefile -- forquad build, benches and tests
# ----------------------------------------------------------------------------

PYTHON   ?= python3
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG   := signoff/forquad.toml
CORNER   ?= tt

.PHONY: all deps logic layout ctrl-sim ac touchstone test signoff crossings mismatch30 p1db-iref \
        model-records monrange datasheet clean

all: logic layout

# ----------------------------------------------------------------- logic

build/lib/sg13g2_stdcell_typ_1p20V_25C.lib: $(LIBERTY)
	mkdir -p build/lib
	cp $< $@

build/logic/fq_ctrl_syn.json: rtl/fq_ctrl.sv scripts/synth_ctrl.ys build/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_ctrl.ys

build/logic/fq_ctrl.sp: build/logic/fq_ctrl_syn.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(CELLS) $@

logic: build/logic/fq_ctrl.sp

ctrl-sim: rtl/fq_ctrl.sv tb/fq_ctrl_tb.sv
	mkdir -p build/ctrl_sim
	iverilog -g2012 -o build/ctrl_sim/fq_ctrl_tb.vvp tb/fq_ctrl_tb.sv rtl/fq_ctrl.sv
	vvp -n build/ctrl_sim/fq_ctrl_tb.vvp

# ----------------------------------------------------------------- layout
# Magic exits 0 on a Tcl error, so each rule removes its target first and
# tests for it afterwards.

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

build/layout/fq_swap.mag: layout/fq_swap.tcl layout/common.tcl
	mkdir -p build/layout
	rm -f $@ && $(MAGIC) layout/fq_swap.tcl </dev/null && test -s $@

build/layout/fq_bias_rppd.gds: layout/fq_bias_rppd.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/fq_bias_rppd.py

build/layout/fq_bias.mag: layout/fq_bias.tcl layout/common.tcl build/layout/fq_bias_rppd.gds
	rm -f $@ && $(MAGIC) layout/fq_bias.tcl </dev/null && test -s $@

build/layout/fq_vga_pair.mag: layout/fq_vga_pair.tcl layout/common.tcl layout/fq_vga_pair_devices.py
	mkdir -p build/layout
	rm -f $@ && $(MAGIC) layout/fq_vga_pair.tcl </dev/null && test -s $@

# Extracted netlists for the macro benches, parallel fingers merged
build/merged/%.spice: build/layout/%.mag signoff/%.toml spice/%.sp scripts/merge_parallel.py
	mkdir -p build/merged
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_parallel.py build/extracted/$*.spice spice/$*.sp $@

# Thermal-node start levels for the state benches, from the netlists simulated
build/guess/fq_shifted_thermal.inc: build/merged/fq_vga_pair.spice spice/fq_s2d.sp scripts/guess_thermal.py
	mkdir -p build/guess
	$(PYTHON) scripts/guess_thermal.py $@ xdut.xcore.xvga=build/merged/fq_vga_pair.spice:fq_vga_pair \
	    xdut.xcore.xs2di=spice/fq_s2d.sp:fq_s2d xdut.xcore.xs2dq=spice/fq_s2d.sp:fq_s2d

layout: build/merged/fq_swap.spice build/merged/fq_bias.spice build/merged/fq_vga_pair.spice \
        build/guess/fq_shifted_thermal.inc

# ----------------------------------------------------------------- benches

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore "numpy>=1.24" "scipy>=1.10" "pytest>=7" "matplotlib>=3.7"

# signoff/forquad.toml names the extracted netlists of the drawn blocks
ac: deps logic layout
	signoff sim $(CONFIG) ps_ac --corner $(CORNER) --samples 0
	$(PYTHON) scripts/plot_states.py build/signoff/forquad.sim.ps_ac/spec/ps_ac/$(CORNER) doc/plots $(CORNER)

# One Touchstone file a state for system simulation, from the ps_ac run that
# `make ac` leaves; the files are not kept in the repository
PS_AC_RUN ?= build/signoff/forquad.sim.ps_ac/spec/ps_ac/$(CORNER)

touchstone: deps
	$(PYTHON) -m forquad.touchstone $(PS_AC_RUN) build/touchstone/$(CORNER)

# ----------------------------------------------------------------- datasheet
# From one whole sign-off run: RUN is the folder holding forquad/ and the drawn
# blocks' folders, COMMIT and DATE name the run. MON_RANGE, with MON_RANGE_RUN,
# is the record of the MON range with 1 % monitor error (make monrange), and
# MODEL_RECORDS, with MODEL_RECORDS_RUN, the model's 12 to 17 GHz records
# (build/model of make model-records).

RUN_COMMAND ?= .ci/run on a clean clone

datasheet: deps
	@test -n "$(RUN)" -a -n "$(COMMIT)" -a -n "$(DATE)" || \
	    { echo "datasheet: give RUN=folder COMMIT=hash DATE=yyyy-mm-dd"; exit 1; }
	$(PYTHON) scripts/datasheet.py $(RUN) --commit $(COMMIT) --date $(DATE) --command "$(RUN_COMMAND)" \
	    $(if $(MON_RANGE),--mon-range $(MON_RANGE) --mon-range-run "$(MON_RANGE_RUN)") \
	    $(if $(MODEL_RECORDS),--model-records $(MODEL_RECORDS) --model-records-run "$(MODEL_RECORDS_RUN)")

# ----------------------------------------------------------------- records outside CI

CROSSINGS := ss_cold_typpass,ss_cold_highv,ff_hot_lowv,ff_hot_highv,tt_passwcs,ff_passwcs,ss_passbcs,tt_hot_capwcs
JOBS      ?= 4

crossings: deps logic layout
	signoff sim -j $(JOBS) benches/blocks/crossings.toml fq_qgen_vga vga_ac fq_s2d_swing fq_balun_cm bias_ratio \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings
	$(PYTHON) scripts/crossings.py build/crossings doc/crossings_tables.rst

mismatch30: deps logic layout
	signoff sim -j $(JOBS) $(CONFIG) ps_ac --corner tt --samples 30 --seed 20261221 --out build/mismatch30

p1db-iref: deps logic layout
	signoff sim -j 2 $(CONFIG) ps_p1db --corner ff_cold --samples 0 --at iref_scale=0.9,1.1 --out build/p1db_iref

# The model's 64 states from 12 to 17 GHz at the four corners, from the block
# runs of each corner, as build/model/states_CORNER.csv and band_CORNER.csv
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold
comma         := ,

model-records: deps logic layout
	signoff sim -j $(JOBS) $(CONFIG) model_band --corner $(MODEL_CORNERS) --samples 0 --out build/model_band
	mkdir -p build/model
	for corner in $(subst $(comma), ,$(MODEL_CORNERS)); do \
	    cp build/model_band/spec/model_band/$$corner/model_band.csv build/model/states_$$corner.csv && \
	    cp build/model_band/spec/model_band/$$corner/model_band_summary.csv build/model/band_$$corner.csv || exit 1; \
	done

# MON voltage range of the monitor within 1 %, one CSV for the datasheet; a
# corner that fails is written as such
monrange: deps logic layout
	-signoff sim -j 2 $(CONFIG) ps_monrange --corner tt,ss_cold,ss_hot,ff_cold \
	    --samples 0 --out build/monrange
	$(PYTHON) scripts/monrange.py build/monrange build/monrange.csv tt ss_cold ss_hot ff_cold

test: deps
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	signoff run $(CONFIG)

clean:
	rm -rf build
