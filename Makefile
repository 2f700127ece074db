# vlnggen names its output after the first .v argument; .sv sources give none, so it writes ".so"
SEQ_TOP := descurve_seq_cosim
SEQ_SOURCES := rtl/descurve_seq_cosim.sv rtl/descurve_seq.sv
CONFIG := signoff/descurve.toml
BENCHES := tc tc_nonl mismatch wake pd psrr loop startup powerup rewake clk_in float vbe_fit kuijk_dc bias_dc ota_ac nl_dc ls_tran powerup_order
CORNER ?=
PLOT_PYTHON := /usr/bin/python3
KLAYOUT := bash layout/klayout.sh
CORE_GDS := build/layout/descurve_core.gds
FLOW_GDS := build/flow/results/ihp-sg13g2/descurve_seq/base/6_final.gds

.PHONY: build layout extracted rules picture flow seq_picture sim seq model_params datasheet_plots test unit deps crossings mismatch_long mismatch_groups wake_mc psrr_variants clean $(BENCHES)

build: build/$(SEQ_TOP).so extracted

build/$(SEQ_TOP).so: $(SEQ_SOURCES)
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cd build/vlnggen && ngspice vlnggen -- --top-module $(SEQ_TOP) -Wall $(addprefix ../../,$(SEQ_SOURCES))
	mv build/vlnggen/.so $@

# LAYOUT
layout:
	rm -f $(CORE_GDS)
	mkdir -p build/layout
	$(KLAYOUT) -r layout/core.py -rd out=$(CORE_GDS)
	test -s $(CORE_GDS)

# Magic's netlist through signoff, then layout/sim_netlist.py: selft=0, no dummies, no resistor-body nodes
extracted: layout
	rm -rf build/extracted
	signoff extract layout/extract.toml descurve_core
	python3 layout/sim_netlist.py build/extracted/descurve_core.spice build/extracted/descurve_core_sim.spice

rules: layout
	python3 layout/rules.py $(CORE_GDS) descurve_core

picture: layout
	$(KLAYOUT) -r layout/picture.py -rd gds=$(CORE_GDS) -rd png=doc/core_layout.png -rd width=1400 -rd height=600

# SEQUENCER FLOW
flow:
	bash flow/run.sh

$(FLOW_GDS):
	bash flow/run.sh

seq_picture: $(FLOW_GDS)
	$(KLAYOUT) -r layout/picture.py -rd gds=$(FLOW_GDS) -rd png=doc/seq_layout.png -rd width=800 -rd height=780

# MAIN JOB
# the wake-up at tt alone goes to build/, because doc/wake.png holds tt and slow_cold from a whole run
sim: build deps
	signoff sim $(CONFIG) wake --corner tt
	mkdir -p build/plots
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/descurve.sim.wake/spec --figures wake --corners tt --out build/plots

# DATASHEET
datasheet_plots: deps
	$(PLOT_PYTHON) doc/plot_datasheet.py build/signoff/descurve/spec

# MODEL PARAMETERS
# model/params/ holds the model bench's fits from a whole sign-off run
MODEL_RUN ?= build/signoff/descurve/spec/model
model_params:
	set -e; for corner in tt slow_cold fast_hot; do cp $(MODEL_RUN)/$$corner/model_params.txt model/params/$$corner.txt; done

# SEQUENCER IN ICARUS
seq:
	bash bench/seq.sh

deps:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || apt-get install -y --no-install-recommends python3-matplotlib

# SIGN-OFF AND OWN TESTS
# the configurations run side by side, each into its own log and TMPDIR, printed whole once both are done
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: build unit rules
	pids=""; for config in $(CONFIGS); do \
	  TMPDIR=$$(mktemp -d) signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

unit:
	python3 -m unittest discover -s tests -p "test_*.py"

# ONE BENCH, EVERY CORNER OR CORNER=name
$(BENCHES): build
	signoff sim $(CONFIG) $@ $(if $(CORNER),--corner $(CORNER))

# RECORDED RUNS, OUTSIDE CI
crossings: build
	bash long/crossings.sh

mismatch_long: build
	bash long/mismatch_long.sh

# VREF and TC sigma with mismatch in one device group at a time, on the schematics (no build needed);
# about an hour at -j 2
mismatch_groups:
	bash long/mismatch_groups.sh

wake_mc: build
	bash long/wake_mc.sh

psrr_variants: build
	bash long/psrr_variants.sh

clean:
	rm -rf build
