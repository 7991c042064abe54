PYTHON ?= python3
CONFIG ?= signoff/pll.toml
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all setup setup-test tables unit rtl-test synth-mash test signoff check review-runs plots sim-% clean

all: check

setup:
	$(PYTHON) -m pip install --no-cache-dir -r requirements.txt

setup-test:
	$(PYTHON) -m pip install --no-cache-dir -r requirements-test.txt

tables:
	$(PYTHON) scripts/sizing_tables.py

unit:
	$(PYTHON) -m pytest -q tests

build/rtl/mash111_tb.vvp: rtl/mash111.sv tests/rtl/mash111_tb.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/mash111.sv tests/rtl/mash111_tb.sv

rtl-test: build/rtl/mash111_tb.vvp
	vvp -n $<

synth-mash:
	mkdir -p build/rtl
	yosys -q -l build/rtl/mash111_synth.log -p "read_slang rtl/mash111.sv; synth -top mash111; check -assert"

test: unit rtl-test synth-mash

signoff:
	signoff run $(CONFIG)

check: test signoff

# benches with no row of their own, printed at every corner: filter poles, pump currents, phase detector
review-runs:
	signoff sim $(CONFIG) filter
	signoff sim $(CONFIG) pump_dc
	signoff sim $(CONFIG) pfd

# after make sim-vco at every corner, make sim-loop and make sim-model
plots:
	$(PYTHON) scripts/plots.py --vco build/signoff/pll.sim.vco/spec/vco --loop build/signoff/pll.sim.loop/spec/loop/tt \
	  --noise build/signoff/pll.sim.model/spec/model/tt/phase_noise.csv

# one bench at one corner while designing, for example make sim-vco CORNER=ss
sim-%:
	signoff sim $(CONFIG) $* --corner $(CORNER)

clean:
	rm -rf build
