PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff loop-tt plots results clean

all: loop-tt results plots

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# TESTS
# The suite and the sign-off run side by side, since the sign-off run sets the wall time.
test: venv
	$(MAKE) -j2 pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

signoff: venv
	cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# MAIN JOB
loop-tt: venv
	signoff sim signoff/laitra.toml loop --corner tt

results: venv
	$(PY) scripts/results.py

LOOP_TT ?= build/signoff/laitra.sim.loop/spec/loop/tt
LOOP_RUN ?= signoff sim signoff/laitra.toml loop --corner tt

plots: venv
	$(PY) scripts/plot_lock.py $(LOOP_TT)/errors.csv $(LOOP_TT)/vctrl.csv doc/lock_tt.png \
	    --title "Whole loop on transistors at tt (schematic), $(LOOP_RUN)"

# STUDIES, OUTSIDE CI
# The short benches at the crossings of corner, temperature and supply, recorded in doc/crossings.rst, and
# the oscillator's drift over temperature by cause.
.PHONY: crossings drift

crossings: venv
	$(PY) scripts/crossings.py

drift: venv
	$(PY) scripts/drift.py

# LOGIC
RTL = $(sort $(wildcard rtl/*.sv))

.PHONY: rtl synth

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/laitra_logic.vvp -s laitra_logic $(RTL)
	verilator --lint-only -Wall --top-module laitra_logic $(RTL)

synth:
	mkdir -p build/synth
	TMPDIR=/tmp yosys -q -l build/synth/yosys.log scripts/synth.ys || (tail -n 20 build/synth/yosys.log; exit 1)
	@awk '/ cells$$/ {print "laitra_logic cells: " $$1; exit}' build/synth/stat.txt

clean:
	rm -rf build $(VENV)
