PYTHON ?= python3
CONFIG := signoff/impart_shift.toml
BENCHES := ac match tran power pd wake noise stab startup
CORNER ?= tt

.PHONY: all sequencer check test signoff table blocks clean

all: sequencer

# SEQUENCER NETLIST
sequencer: circuit/sequencer.spice

build/rtl/sequencer_syn.v: rtl/sequencer.sv scripts/synth_sequencer.ys
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -s scripts/synth_sequencer.ys

circuit/sequencer.spice: build/rtl/sequencer_syn.v scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py

# TESTS AND SIGN-OFF
check: all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# WHOLE CIRCUIT AT ONE CORNER
table: all
	$(PYTHON) -m pip install -q numpy scipy
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done
	$(PYTHON) scripts/results_table.py $(CORNER) $(BENCHES)

blocks: all
	@for bench in amp_block network_block follower_block bias_block sequencer_block; do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
