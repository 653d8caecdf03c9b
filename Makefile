# Thorac power-on reset and brown-out macro

CONFIG = signoff/thorac.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS = $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MODEL_FIT = build/model/fitted
RECORDS = turnon bursts brownout

.PHONY: all turnon test pytest layout plots waves brownout-record idle-record dip-record trim-record records plot-tools $(RECORDS:%=records-%) signoff datasheet pending clean

# whole circuit at tt on the standard harvester
all: turnon

turnon:
	signoff sim $(CONFIG) turnon --corner tt

# what CI runs
test: pytest layout signoff pending

pytest:
	python3 -m pytest -q tests

# drawn blocks, from their Magic scripts
layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { cat $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written" >&2; exit 1; }

# layout plots in doc/, with KLayout's Python module
PYTHON_EXE ?= python3
plots: layout waves
	$(PYTHON_EXE) doc/plot_layout.py thorac_detector
	$(PYTHON_EXE) doc/plot_layout.py thorac_delay
	$(PYTHON_EXE) doc/plot_layout.py thorac_logic
	$(PYTHON_EXE) doc/plot_layout.py thorac_rectifier
	$(PYTHON_EXE) doc/plot_layout.py thorac_shutdown

# waveform plots in doc/, from bench runs in build/plots/ (about 4 minutes)
# signoff sim exits non-zero when a row misses, but the waveforms are still wanted. We print
# the miss and go on, and plot_waves.py fails if a waveform is missing. Each run folder is
# removed first so that a failed run can't leave an old waveform behind.
WAVE_RUNS = "bursts --corner tt" "turnon --corner tt" "step --corner tt,ss_cold,ff_hot"
JOBS ?= 3
waves: layout plot-tools
	@mkdir -p build/plots
	@for run in $(WAVE_RUNS); do \
		set -- $$run; \
		rm -rf build/plots/$$1; \
		echo "signoff sim $(CONFIG) $$run --samples 0 -j $(JOBS) --out build/plots/$$1"; \
		signoff sim $(CONFIG) $$run --samples 0 -j $(JOBS) --out build/plots/$$1 > build/plots/$$1.log 2>&1 \
			|| echo "note: signoff sim $$1 exited non-zero, see build/plots/$$1.log"; \
		grep -E '^row ' build/plots/$$1.log | grep -v ', met ' | sed 's/^/note: /' || true; \
	done
	python3 doc/plot_waves.py build/plots

# brown-out delay against the collapse time constant, at each corner (about 7 minutes)
brownout-record: layout
	bash doc/brownout_record.sh

# idle current at every corner (about 3 minutes); the rows hold it at tt only
idle-record: layout
	bash doc/idle_record.sh

# slow dips swept across V_sd and its release at every corner (took 6 minutes, five runs at a time)
dip-record: layout
	bash doc/dip_record.sh

# trim choice over 100 mismatch samples at tt, all blocks schematic
trim-record: plot-tools
	python3 doc/trim_record.py -j $(JOBS)

# records too long for CI, on the Verilog-A model fitted at each corner (doc/records/)
records: $(MODEL_FIT) plot-tools
	python3 -m model.records $(RECORDS)

$(RECORDS:%=records-%): records-%: $(MODEL_FIT) plot-tools
	python3 -m model.records $*

# matplotlib, for the waveform plots and the records
plot-tools:
	PIP_DISABLE_PIP_VERSION_CHECK=1 python3 -m pip install --quiet matplotlib

# The model bench fits the model at each corner. Its run folders hold the
# cards, the compiled model and the transistor netlists that the records use.
$(MODEL_FIT): $(LAYOUTS) model/thorac_por.va model/bench.py $(wildcard model/*.spice) $(wildcard spice/*.spice) thorac/measure.py signoff/thorac.toml signoff/corners.limits.toml
	rm -rf build/model
	signoff sim $(CONFIG) model -j 3 --out build/model
	touch $@

# every configuration; each must end PASS or OPEN
# The macro's configuration takes most of the time and ends on a few long
# fault runs, so it runs on every core in the background while the others
# run one after another on two more. Each log is printed once its run ends.
MAIN_CONFIG = signoff/thorac.toml
MAIN_NAME = $(basename $(notdir $(MAIN_CONFIG)))
OTHER_CONFIGS = $(filter-out $(MAIN_CONFIG),$(CONFIGS))
signoff: layout
	@mkdir -p build
	@signoff run $(MAIN_CONFIG) > build/signoff.$(MAIN_NAME).log 2>&1 & main=$$!; \
	failed=""; \
	for config in $(OTHER_CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config -j 2 > build/signoff.$$name.log 2>&1; \
		cat build/signoff.$$name.log; \
		tail -n 1 build/signoff.$$name.log | grep -q -E '^SIGNOFF (PASS|OPEN)' || failed="$$failed $$name"; \
	done; \
	wait $$main; \
	cat build/signoff.$(MAIN_NAME).log; \
	tail -n 1 build/signoff.$(MAIN_NAME).log | grep -q -E '^SIGNOFF (PASS|OPEN)' || failed="$$failed $(MAIN_NAME)"; \
	if [ -n "$$failed" ]; then echo "configurations not signed off:$$failed" >&2; exit 1; fi

# the results table of the datasheet and the README, from the last `make signoff`
datasheet:
	python3 doc/datasheet_table.py

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
