# vlnggen names its output after the first .v argument; .sv sources give none, so it writes ".so"
SEQ_TOP := descurve_seq_cosim
SEQ_SOURCES := rtl/descurve_seq_cosim.sv rtl/descurve_seq.sv
CONFIG := signoff/descurve.toml
BENCHES := tc tc_nonl mismatch wake pd psrr loop startup powerup rewake float vbe_fit kuijk_dc bias_dc ota_ac nl_dc ls_tran powerup_order
CORNER ?=
PLOT_PYTHON := /usr/bin/python3

.PHONY: build sim test unit deps clean $(BENCHES)

build: build/$(SEQ_TOP).so

build/$(SEQ_TOP).so: $(SEQ_SOURCES)
	rm -rf build/vlnggen
	mkdir -p build/vlnggen
	cd build/vlnggen && ngspice vlnggen -- --top-module $(SEQ_TOP) -Wall $(addprefix ../../,$(SEQ_SOURCES))
	mv build/vlnggen/.so $@

# MAIN JOB
sim: build deps
	signoff sim $(CONFIG) wake --corner tt
	$(PLOT_PYTHON) docs/plot_wake.py build/signoff/descurve.sim.wake/spec/wake/tt/wake_waveforms docs/wake_tt.png

deps:
	@$(PLOT_PYTHON) -c "import matplotlib" 2>/dev/null || apt-get install -y --no-install-recommends python3-matplotlib

# SIGN-OFF AND OWN TESTS
test: build unit
	set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config; done

unit:
	python3 -m unittest discover -s tests -p "test_*.py"

# ONE BENCH, EVERY CORNER OR CORNER=name
$(BENCHES): build
	signoff sim $(CONFIG) $@ $(if $(CORNER),--corner $(CORNER))

clean:
	rm -rf build
