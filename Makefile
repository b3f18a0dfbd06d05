PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sim test pytest signoff pending bench detector-fit clean

all: rtl

# RTL FOR D_COSIM
rtl: build/rtl/tm_counter.vvp

build/rtl/tm_counter.vvp: rtl/tm_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tm_counter -o $@ $<

# WHOLE CIRCUIT AT TYPICAL
sim: rtl
	signoff sim signoff/oditankvco.toml whole --corner tt

# ONE BENCH AT ONE CORNER: make bench BENCH=tuning CORNER=slow
BENCH ?= whole
CORNER ?= tt
bench: rtl
	signoff sim signoff/oditankvco.toml $(BENCH) --corner $(CORNER)

# DETECTOR LINE FIT AT TYPICAL
detector-fit:
	signoff sim signoff/oditankvco.toml detector --corner tt --samples 0
	SIGNOFF_DIR=build/signoff/oditankvco.sim.detector/spec/detector/tt $(PYTHON) benches/detector_line.py --fit

# WHAT CI RUNS
test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
