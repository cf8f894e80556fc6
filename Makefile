# micvref: make tables | sim | trim | ladder | nodeset | mc | layout | layout-png | model | datasheet | test
# Tools the project needs on the machine: ngspice, magic, signoff (the sign-off command), python3;
# the kit under $PDK_ROOT (sky130A). Python packages come from requirements.txt on first use.

PYTHON  ?= python3
BENCH   ?= vref
CORNER  ?= tt
TEMP    ?=
SAMPLES ?= 0
CONFIG  := signoff/micvref.toml
MODEL_PARAMS ?= build/signoff/micvref/spec/model/tt/model_params.json
DEPS    := build/.deps-installed
EXTRACTED := build/extracted/core_rc.spice
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the specification's short corner names map to the locked corners
corner_name = $(if $(filter ss,$(1)),ss_cold,$(if $(filter ff,$(1)),ff_hot,$(1)))
at_temp     = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all deps tables sim trim ladder nodeset mc plots readme gds layout layout-png model datasheet test

all: test

$(DEPS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

deps: $(DEPS)

tables: $(DEPS)
	$(PYTHON) -m benches.tables

# the core's extraction, which every bench simulates; `make gds` always rebuilds it
$(EXTRACTED): layout/core.py layout/extract.tcl layout/pex.py blocks/core.spice | $(DEPS)
	$(MAKE) gds

# one bench at one corner, nominal (SAMPLES=0): make sim BENCH=loop CORNER=ss TEMP=-40
sim: $(DEPS) $(EXTRACTED)
	signoff sim $(CONFIG) $(BENCH) --corner $(call corner_name,$(CORNER)) --samples $(SAMPLES) $(at_temp)

# the production pick from one reading at code 32, 27 C: make trim VREF=0.9871
trim: $(DEPS)
	@$(PYTHON) -m micvref.trim $(VREF)
	@if [ -f $(MODEL_PARAMS) ]; then $(PYTHON) -m micvref.model --band --params $(MODEL_PARAMS); \
	else echo "model band: not available: there is no $(MODEL_PARAMS); the bench model writes it" \
	  "(make test, or make model and MODEL_PARAMS=build/model/spec/model/tt/model_params.json)"; fi

# regenerate the committed nominal ladder micvref/ladder.csv from the trim bench at tt
ladder: $(DEPS)
	$(PYTHON) -m micvref.ladder

# regenerate the committed benches/vref_nodeset.spice (the vref bench's Newton start) at tt
nodeset: $(DEPS) $(EXTRACTED)
	$(PYTHON) -m benches.vref_nodeset

# the mismatch rows that CI leaves out for its time (signoff/mc.toml), then the README's
# section of them (doc/mc.py); give it the machine (signoff/mc.toml)
MC_JOBS ?= 3
mc: $(DEPS) $(EXTRACTED)
	@mkdir -p build/mc; echo "$$(git describe --always --dirty) $$(date +%s)" > build/mc/stamp
	signoff sim signoff/mc.toml start --corner ss_cold,ff_hot --samples 20 -j $(MC_JOBS) --out build/mc/start
	signoff sim signoff/mc.toml tc --corner tt --samples 30 -j $(MC_JOBS) --out build/mc/tc_tt
	signoff sim signoff/mc.toml tc --corner ss_cold --samples 20 -j $(MC_JOBS) --out build/mc/tc_ss_cold
	signoff sim signoff/mc.toml tc --corner ff_hot --samples 20 -j $(MC_JOBS) --out build/mc/tc_ff_hot
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j $(MC_JOBS) --out build/mc/model
	$(PYTHON) -m doc.mc build/mc

# the README's table and plots from the last sign-off run (build/signoff/micvref)
readme plots: $(DEPS)
	$(PYTHON) -m doc.readme
	$(PYTHON) -m doc.plots

# the drawn core: GDS and net labels from layout/core.py, Magic's RC extraction of it
# (layout/extract.tcl), pruned for the benches (layout/pex.py); signoff checks the result
# against the schematic (make layout, make test)
gds: $(DEPS)
	$(PYTHON) layout/core.py build/gds/core.gds
	@mkdir -p build/rcx build/extracted
	cd build/rcx && GDS=../gds/core.gds LABELS=../gds/core.labels OUT=../extracted/core.spice \
	  $(MAGIC) ../../layout/extract.tcl > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@grep -q "^exttospice finished" build/rcx/extract.log || { tail -20 build/rcx/extract.log; echo "gds: Magic's extraction did not finish"; exit 1; }
	$(PYTHON) layout/pex.py build/extracted/core.spice $(EXTRACTED)

layout: gds
	signoff run signoff/core.toml

# doc/core-layout.png, generated from the GDS
layout-png: gds
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core-layout.png

# the error model at the three corners (bench model), then its budget table at each
model: gds
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out build/model
	@for c in tt ss_cold ff_hot; do echo "---- $$c"; \
	  $(PYTHON) -m micvref.model --params build/model/spec/model/$$c/model_params.json || exit 1; done

# doc/datasheet.md and its plots from the last sign-off runs (make test)
datasheet: $(DEPS)
	$(PYTHON) -m doc.datasheet build/signoff

# both configurations at once (the core's alone is short); its log follows the other's
test: gds
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff; git rev-parse --short HEAD > build/signoff/commit 2>/dev/null || echo unknown > build/signoff/commit
	@status=0; \
	( signoff run signoff/core.toml > build/core-signoff.log 2>&1; echo $$? > build/core-signoff.rc ) & \
	signoff run $(CONFIG) || status=$$?; wait; \
	echo "---- signoff run signoff/core.toml ----"; cat build/core-signoff.log; \
	[ "$$(cat build/core-signoff.rc)" = 0 ] || status=1; \
	echo "---- signoff/pending: not met yet, or not built yet ----"; cat signoff/pending; \
	if [ $$status -eq 0 ]; then $(PYTHON) -m micvref.ladder --check build/signoff/micvref/spec/trim/tt* || status=1; fi; \
	exit $$status
