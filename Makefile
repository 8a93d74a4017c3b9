PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv test pytest signoff pending loop-tt plots results gds layout-png clean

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
	$(MAKE) -j3 pytest signoff

pytest: venv
	$(PY) -m pytest -q tests

# The configurations run side by side, since the core's own benches are short beside the loop's.
RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

signoff: $(RUNS)

signoff-%: venv gds pending
	signoff run signoff/$*.toml

pending:
	cat signoff/pending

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

# LAYOUT
# The script starts from an empty GDS, because Magic in batch goes on after a Tcl error.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

gds: build/gds/qvco_core.gds

build/gds/qvco_core.gds: layout/qvco_core.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl </dev/null
	test -s $@

layout-png: build/gds/qvco_core.gds
	@test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE must name KLayout's Python"; exit 1)
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/qvco_core_layout.png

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
