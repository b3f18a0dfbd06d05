PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl model layout extract layout-png crossings pnoise-mid sim test pytest signoff pending bench detector-fit model-params model-sweep power-split plots varactor-q kvco-study tank-loss rc-view rc-headroom clean

all: rtl model extract

# RTL FOR D_COSIM
rtl: build/rtl/tm_counter.vvp

build/rtl/tm_counter.vvp: rtl/tm_counter.sv
	mkdir -p build/rtl
	iverilog -g2012 -s tm_counter -o $@ $<

# VERILOG-A MODEL
model: build/model/oditankvco.osdi

build/model/oditankvco.osdi: model/oditankvco.va
	mkdir -p build/model
	openvaf $< -o $@

# DRAWN CORE
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/vco_core.gds

# The kit's PCell library writes its preprocessed modules to one fixed name in the temporary
# folder and removes them after loading, so two drawings at once (two fault builds) can lose
# each other's file. Each checkout draws with its own temporary folder.
KLAYOUT_TMP = $(CURDIR)/build/tmp

build/gds/vco_core.gds: layout/vco_core.py cells/vco_core.spice
	mkdir -p build/gds $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) klayout -zz -rd output=$@ -r layout/vco_core.py

# Magic's extraction gives one device a finger; the simulated netlist joins them.
extract: build/extracted/vco_core_merged.spice

build/extracted/vco_core_merged.spice: build/gds/vco_core.gds cells/vco_core.spice layout/merge_fingers.py
	signoff extract signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice $@ --schematic cells/vco_core.spice --lump 0.3 --join-resistors

layout-png: build/gds/vco_core.gds
	mkdir -p $(KLAYOUT_TMP)
	TMPDIR=$(KLAYOUT_TMP) klayout -zz -rd gds=$< -rd png=doc/vco_core_layout.png -rd props=$(KLAYOUT_PATH)/tech/sg13g2.lyp \
	  -rd width=900 -rd height=1000 -r layout/render.py

# DRAWN CORE WITH WIRE RESISTANCE
# One corner at a time keeps the bench's own two ngspice jobs the only ones running.
rc-view: extract
	signoff run signoff/vco_core_rc.toml -j 1

# THE RC VIEW'S HEADROOM TRANSIENT AT SLOW, ABOUT 80 CPU MINUTES, OUTSIDE CI
rc-headroom: extract
	RC_HEADROOM=1 signoff sim signoff/vco_core_rc.toml rc_view --corner slow

# WHOLE CIRCUIT AT TYPICAL
sim: rtl model extract
	signoff sim signoff/oditankvco.toml whole --corner tt

# ONE BENCH AT ONE CORNER: make bench BENCH=tuning CORNER=slow
BENCH ?= whole
CORNER ?= tt
bench: rtl model extract
	signoff sim signoff/oditankvco.toml $(BENCH) --corner $(CORNER)

# CROSSINGS OF THE RANGES, ONCE OUTSIDE CI
# Each block's shortest bench at slow and cold, fast and hot at 1.08 V, and each extreme corner
# with its passives flipped; every run's output is kept in build/crossings.
CROSSING_BENCHES ?= loopgain headroom bias stage1_margin buffer_band cml2cmos_duty detector
CROSSING_CORNERS ?= slow fast_low slow_bcs fast_wcs
crossings: rtl model extract
	mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "== $$bench $$corner"; \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	    > build/crossings/$$bench.$$corner.log 2>&1; \
	  grep "^$$bench $$corner:" build/crossings/$$bench.$$corner.log || tail -3 build/crossings/$$bench.$$corner.log; \
	done; done

# BAND 4 PHASE NOISE AT TT AND SLOW, ONCE OUTSIDE CI (CI runs it at fast, its worst corner)
pnoise-mid: rtl model extract
	@for corner in tt slow; do \
	  signoff sim signoff/oditankvco.toml pnoise_mid --corner $$corner || exit 1; \
	done

# MODEL PARAMETERS OF EACH CORNER, WRITTEN BY THE MODEL BENCH
model-params: rtl model extract
	@for corner in tt slow fast; do \
	  rm -f build/signoff/oditankvco.sim.model/spec/model/$$corner/params.toml; \
	  signoff sim signoff/oditankvco.toml model --corner $$corner; \
	  cp build/signoff/oditankvco.sim.model/spec/model/$$corner/params.toml model/params/$$corner.toml || exit 1; \
	done

# FULL TUNING CURVES FROM THE MODEL, ONCE OUTSIDE CI
model-sweep: model
	$(PYTHON) model/sweep.py

# VARACTOR CANDIDATES AT 10 GHZ, TT
varactor-q:
	$(PYTHON) benches/varactor_q.py

# TUNING GAIN BY TRANSISTOR SECANTS: make kvco-study BANDS="0 4 7" CORNER=tt VIEW=schematic
# The schematic view is a copy of the configuration without the core's extracted netlist.
BANDS ?= 4
LEVELS ?=
VIEW ?= extracted
SETTLE_NS ?= 20
KVCO_CONFIG = $(if $(filter schematic,$(VIEW)),build/kvco_study_schematic.toml,benches/kvco_study.toml)
kvco-study: rtl model $(if $(filter schematic,$(VIEW)),,extract)
	mkdir -p build
	sed '/^extracted = /d; /^layout = /d' signoff/oditankvco.toml > build/oditankvco_schematic.toml
	sed 's#signoff/oditankvco.toml#build/oditankvco_schematic.toml#' benches/kvco_study.toml > build/kvco_study_schematic.toml
	KVCO_BANDS="$(BANDS)" KVCO_LEVELS="$(LEVELS)" KVCO_SETTLE_NS=$(SETTLE_NS) signoff sim $(KVCO_CONFIG) kvco_study --corner $(CORNER)

# TANK RESISTANCE ON BANDS 0 AND 7, VARACTORS IN RF MODE AND QUASI-STATIC: make tank-loss CORNER=tt
tank-loss: rtl model extract
	signoff sim benches/tank_loss.toml tank_loss --corner $(CORNER)

# DETECTOR LINE FIT AT TYPICAL
detector-fit:
	signoff sim signoff/oditankvco.toml detector --corner tt --samples 0
	SIGNOFF_DIR=build/signoff/oditankvco.sim.detector/spec/detector/tt $(PYTHON) benches/detector_line.py --fit

# POWER OF EACH BLOCK AT ITS OPERATING POINT, FOR THE DATASHEET
power-split: rtl extract
	@for corner in tt slow fast; do \
	  out=$$(signoff sim benches/plot.toml power_split --corner $$corner --samples 0) || { echo "$$out"; exit 1; }; \
	  echo "$$out" | head -1; \
	done

# DATASHEET PLOTS
# The start-up plot needs a waveform, which no signoff run keeps, so its own short run comes first.
RUNS ?= build/signoff/oditankvco/spec
PNOISE_BENCH ?= pnoise_mid
PNOISE_CORNER ?= fast
plots: extract
	signoff sim benches/plot.toml plot_startup --corner slow --samples 0
	$(PYTHON) doc/plots.py --runs $(RUNS) --pnoise $(PNOISE_BENCH) --pnoise-corner $(PNOISE_CORNER) \
	  --startup build/signoff/plot.sim.plot_startup/spec/plot_startup/slow --startup-corner slow

# WHAT CI RUNS
test: rtl model extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl model extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

clean:
	rm -rf build
