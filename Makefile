PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PYEDA ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIG := signoff/impart_shift.toml
CORNER ?= tt

.PHONY: all sequencer layout merged macro antenna pictures check test signoff table blocks crossings dr_runs model_records gradient plots clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := amp network follower_core bias

all: sequencer sequencer_eq layout merged macro

# DRAWN CORE
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl circuit/%.spice layout/lib.tcl
	mkdir -p build/gds
	$(MAGIC) layout/$*.tcl > build/gds/$*.log 2>&1 || (tail -20 build/gds/$*.log; exit 1)
	test -s $@

# follower_core is drawn from the follower's file
build/gds/follower_core.gds: layout/follower.tcl circuit/follower.spice layout/lib.tcl
	mkdir -p build/gds
	$(MAGIC) layout/follower.tcl > build/gds/follower_core.log 2>&1 || (tail -20 build/gds/follower_core.log; exit 1)
	test -s $@

# MERGED EXTRACTIONS
# Magic extracts every finger as a device. The whole-circuit benches simulate the follower and the
# bias block from their extractions with parallel fingers merged, which keeps the device count of
# the schematics.
MERGED := follower_core bias

merged: $(MERGED:%=build/merged/%.spice)

build/merged/follower_core.spice: build/gds/follower_core.gds circuit/follower.spice signoff/follower.toml scripts/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/follower.toml follower_core > build/merged/follower_core.log 2>&1 || (cat build/merged/follower_core.log; exit 1)
	$(PYTHON) scripts/merge_fingers.py build/extracted/follower_core.spice $@

build/merged/bias.spice: build/gds/bias.gds circuit/bias.spice signoff/bias.toml scripts/merge_fingers.py
	mkdir -p build/merged
	signoff extract signoff/bias.toml bias > build/merged/bias.log 2>&1 || (cat build/merged/bias.log; exit 1)
	$(PYTHON) scripts/merge_fingers.py build/extracted/bias.spice $@

pictures: layout build/gds/impart_shift.gds
	$(PYEDA) scripts/layout_png.py

# SEQUENCER NETLIST
# The OpenROAD flow runs in build/flow. build/sequencer keeps its routed layout, netlist and
# parasitics, and the transistor netlist typed out from them, which is never committed.
SEQUENCER_RESULTS := build/flow/results/sky130hd/sequencer/base
SEQUENCER_VIEWS := $(addprefix build/sequencer/sequencer.,gds v def spef spice)

sequencer: $(SEQUENCER_VIEWS)

$(SEQUENCER_VIEWS) &: rtl/sequencer.sv $(wildcard flow/sequencer/*) bench/logic/flow_sequencer.py scripts/sequencer_spice.py
	rm -rf build/sequencer
	mkdir -p build/sequencer build/flow
	$(PYTHON) bench/logic/flow_sequencer.py build/flow > build/flow/figures.txt 2>&1 || (cat build/flow/figures.txt; exit 1)
	cat build/flow/figures.txt
	for view in gds v def spef; do cp $(SEQUENCER_RESULTS)/6_final.$$view build/sequencer/sequencer.$$view || exit 1; done
	$(PYTHON) scripts/sequencer_spice.py

# EQUALIZER'S SEQUENCER NETLIST
# The equalizer's sequencer runs the same flow in build/flow_sequencer_eq, with the shifter's
# timing and repair scripts, and keeps its views in build/sequencer_eq.
SEQUENCER_EQ_RESULTS := build/flow_sequencer_eq/results/sky130hd/sequencer_eq/base
SEQUENCER_EQ_VIEWS := $(addprefix build/sequencer_eq/sequencer_eq.,gds v def spef spice)

.PHONY: sequencer_eq

sequencer_eq: $(SEQUENCER_EQ_VIEWS)

$(SEQUENCER_EQ_VIEWS) &: rtl/sequencer.sv rtl/sequencer_eq.sv $(wildcard flow/sequencer_eq/*) $(wildcard flow/sequencer/*.tcl) \
		bench/logic/flow_sequencer.py scripts/sequencer_spice.py
	rm -rf build/sequencer_eq
	mkdir -p build/sequencer_eq build/flow_sequencer_eq
	$(PYTHON) bench/logic/flow_sequencer.py --design sequencer_eq build/flow_sequencer_eq > build/flow_sequencer_eq/figures.txt 2>&1 \
		|| (cat build/flow_sequencer_eq/figures.txt; exit 1)
	cat build/flow_sequencer_eq/figures.txt
	for view in gds v def spef; do cp $(SEQUENCER_EQ_RESULTS)/6_final.$$view build/sequencer_eq/sequencer_eq.$$view || exit 1; done
	$(PYTHON) scripts/sequencer_spice.py --design sequencer_eq

# MACRO
# The top layout places the drawn cells and the sequencer's routed layout, and writes the macro's GDS
# and LEF. Its LVS schematic is the leaf schematics, the routed sequencer and the upper levels
# without their wire estimates. The extracted netlist is for the integrator's own simulations.
MACRO_VIEWS := build/gds/impart_shift.gds build/lef/impart_shift.lef

macro: $(MACRO_VIEWS) build/lvs/impart_shift.spice build/merged/impart_shift.spice

$(MACRO_VIEWS) &: layout/impart_shift.tcl layout/lib.tcl $(DRAWN:%=build/gds/%.gds) build/sequencer/sequencer.gds
	mkdir -p build/gds build/lef
	$(MAGIC) layout/impart_shift.tcl > build/gds/impart_shift.log 2>&1 || (tail -20 build/gds/impart_shift.log; exit 1)
	test -s build/gds/impart_shift.gds && test -s build/lef/impart_shift.lef

build/lvs/impart_shift.spice: scripts/macro_schematic.py $(wildcard circuit/*.spice) build/sequencer/sequencer.spice
	$(PYTHON) scripts/macro_schematic.py --sequencer build/sequencer/sequencer.spice

# signoff/macro.toml simulates the merged netlist, so the extraction that it is merged from runs on
# a configuration of the same cell without that key.
build/extracted/impart_shift.spice: $(MACRO_VIEWS) build/lvs/impart_shift.spice
	mkdir -p build/merged
	printf 'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["impart_shift"]\nlayout = "build/gds/{cell}.gds"\nschematic = "build/lvs/impart_shift.spice"\n' \
		> build/merged/macro_extract.toml
	signoff extract build/merged/macro_extract.toml impart_shift > build/merged/impart_shift.log 2>&1 \
		|| (cat build/merged/impart_shift.log; exit 1)

build/merged/impart_shift.spice: build/extracted/impart_shift.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py build/extracted/impart_shift.spice $@

# Magic's antenna check on the whole macro, since the sign-off runs no antenna rules.
antenna: build/gds/impart_shift.gds scripts/antenna.tcl
	rm -rf build/antenna; mkdir -p build/antenna
	cd build/antenna && $(MAGIC) ../../scripts/antenna.tcl > antenna.log 2>&1 || (tail -20 antenna.log; exit 1)
	@grep -q "antennacheck finished" build/antenna/antenna.log || { echo "the antenna check did not finish"; exit 1; }
	@grep -E "gates analyzed|^antenna:" build/antenna/antenna.log
	@! grep -A4 "Antenna violation detected" build/antenna/antenna.log

# TESTS AND SIGN-OFF
# Every configuration and the antenna check run side by side, since the block configurations leave
# most cores idle while the macro's bench runs; the logs are printed in order afterwards (build/check).
# A run whose status file is missing fails.
BLOCK_CONFIGS := amp network follower bias macro
WHOLE_CONFIGS := impart_shift equalizer

check: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/check; rm -f build/check/*.rc; status=0; \
	for name in $(BLOCK_CONFIGS) $(WHOLE_CONFIGS); do \
		( signoff run signoff/$$name.toml > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.rc ) & \
	done; \
	( $(MAKE) --no-print-directory antenna > build/check/antenna.log 2>&1; echo $$? > build/check/antenna.rc ) & \
	wait; \
	for name in $(BLOCK_CONFIGS); do \
		echo "== signoff run signoff/$$name.toml"; cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run signoff/$$name.toml failed"; status=1; }; \
	done; \
	echo "== make antenna"; cat build/check/antenna.log; \
	[ "$$(cat build/check/antenna.rc 2>/dev/null)" = 0 ] || { echo "make antenna failed"; status=1; }; \
	for name in $(WHOLE_CONFIGS); do \
		echo "== signoff run signoff/$$name.toml"; cat build/check/$$name.log; \
		[ "$$(cat build/check/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run signoff/$$name.toml failed"; status=1; }; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for name in $(BLOCK_CONFIGS) $(WHOLE_CONFIGS); do signoff run signoff/$$name.toml || exit 1; done

# RESULTS TABLES AT ONE CORNER
# Every bench of each whole-circuit configuration runs at CORNER with signoff sim, side by side on
# the machine's cores (make -j), each in build/table/CONFIG/BENCH; one table a configuration goes
# to doc/results_CONFIG_CORNER.md, which is not kept. TABLES selects the configurations.
TABLES ?= $(WHOLE_CONFIGS)
JOBS ?= $(shell nproc)
table_benches = $(shell $(PYTHON) -c "import tomllib; print(' '.join(b['name'] for b in tomllib.load(open('signoff/$(1).toml', 'rb'))['bench']))")

table: all
	$(PYTHON) -m pip install -q numpy scipy
	@rm -rf $(TABLES:%=build/table/%)
	$(MAKE) --no-print-directory -j$(JOBS) $(foreach config,$(TABLES),$(foreach bench,$(call table_benches,$(config)),table.$(config).$(bench)))
	@status=0; for config in $(TABLES); do $(PYTHON) scripts/results_table.py $$config $(CORNER) build/table/$$config || status=1; done; exit $$status

table.%:
	@mkdir -p build/table/$(word 1,$(subst ., ,$*))
	@signoff sim signoff/$(word 1,$(subst ., ,$*)).toml $(word 2,$(subst ., ,$*)) --corner $(CORNER) \
		--out build/table/$(word 1,$(subst ., ,$*))/$(word 2,$(subst ., ,$*)) \
		> build/table/$(subst .,/,$*).txt 2>&1 \
		|| echo "signoff sim $(subst ., ,$*) exited non-zero (a missed row or a failed run), see build/table/$(subst .,/,$*).txt"

blocks: all
	@for bench in amp_block network_block follower_block bias_block sequencer_block; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

# CROSSINGS, OUTSIDE CI
CROSSINGS := ss_hot_rc_high ss_hot_rc_low ss_cold_rc_low ff_cold_rc_low ff_cold_rc_high ff_hot_low_supply
CROSSING_BENCHES := ac stab eq_ac amp_block network_block follower_block bias_block sequencer_block

crossings: all
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim records/crossings.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.txt 2>&1 \
			|| { tail -5 build/crossings/$$bench.$$corner.txt; exit 1; }; \
		grep -E "^($$bench |row )" build/crossings/$$bench.$$corner.txt; done; done
	$(PYTHON) scripts/crossings_table.py

# DESIGN-REVIEW OPERATING POINTS, OUTSIDE CI
RECORD_CORNERS := tt ss_cold ff_hot tt_low_supply tt_high_supply

dr_runs: all
	@for corner in $(RECORD_CORNERS); do signoff sim records/design_review.toml dr3_op --corner $$corner | grep -E "^dr3_op" || exit 1; done
	@for corner in tt ss_cold ff_hot; do signoff sim records/design_review.toml thd_split --corner $$corner | grep -E "^thd_split" || exit 1; done
	signoff sim records/design_review.toml dr2_pd --corner tt | grep -E "^dr2_pd"
	cat build/signoff/design_review.sim.dr2_pd/spec/dr2_pd/tt/post.log

# MODEL RECORDS AND DATASHEET PLOTS, OUTSIDE CI
# Each run is BENCH.CORNER, two at a time. signoff sim exits non-zero on any missed row, stretch
# rows included, so its status is printed and the scripts that read the runs check every figure.
RECORD_RUNS := model.tt model.ss_cold model.ff_hot tran.tt tran.ss_cold tran.ff_hot
PLOT_RUNS := ac.tt ac.ss_cold ac.ff_hot wake.tt
EQ_PLOT_RUNS := eq_ac.tt eq_ac.ss_cold eq_ac.ff_hot
PLOTS ?=

model_records: all
	$(MAKE) --no-print-directory -j2 RUNS=build/records $(RECORD_RUNS:%=sim.%)
	$(PYTHON) model/records.py --runs build/records

# C1 against C2 under a linear gradient, from the drawn network and records/model/parameters.csv
gradient: build/gds/network.gds
	$(PYEDA) model/gradient.py

# The model's plots read records/model, so make model_records comes first when the model changes.
plots: all
	$(MAKE) --no-print-directory -j2 RUNS=build/plots $(PLOT_RUNS:%=sim.%)
	$(MAKE) --no-print-directory -j2 RUNS=build/plots CONFIG=signoff/equalizer.toml $(EQ_PLOT_RUNS:%=sim.%)
	$(PYTHON) scripts/datasheet_plots.py --runs build/plots $(PLOTS)

sim.%:
	mkdir -p $(RUNS)
	signoff sim $(CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) --out $(RUNS)/$(subst .,_,$*) \
		> $(RUNS)/$(subst .,_,$*).txt 2>&1 || echo "signoff sim $* exited non-zero, see $(RUNS)/$(subst .,_,$*).txt"

clean:
	rm -rf build
