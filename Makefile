# =============================================================================
# Makefile                 jacamar build, benches and checks
# =============================================================================
SHELL   := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON  ?= python3
CORNER  ?= tt
N       ?= 12
CONFIG  := signoff/jacamar.toml
STAMP   := build/.python-deps

.PHONY: all deps check test signoff pending loop ring inject logic plants corners model bist quadrature quadrature-loop wireload crossings datasheet plots flow layout-plot clean

all: check

# Python packages
$(STAMP):
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest cocotb
	@touch $@

deps: $(STAMP)

# Tests and sign-off
check: $(STAMP)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) ; status=$$? ; \
	  echo "---- signoff/pending ----" ; cat signoff/pending ; \
	  echo "---- CPU of the bench runs ----" ; \
	  $(PYTHON) benches/cpu_report.py build/signoff/jacamar || status=1 ; exit $$status

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# Benches
# Whole loop bench: band search, model blocks, pilots and the transistor
# run with its reference step (about 27 CPU-minutes a corner at N = 12)
# (LOOP_OUT names the run folder, for runs at WIRE = 2 or a crossing)
LOOP_OUT ?= build/loop/$(CORNER)_n$(N)
loop: $(STAMP)
	@mkdir -p $(LOOP_OUT)
	CORNER=$(CORNER) JACAMAR_N=$(N) $(PYTHON) benches/loop.py --mode loop \
	  --workdir $(LOOP_OUT) | tee $(LOOP_OUT)/loop.log

# Band rows, and the preset and tap figures that sign-off leaves out
ring: $(STAMP)
	@mkdir -p build/ring
	CORNER=$(CORNER) $(PYTHON) benches/ring.py --detail | tee build/ring/$(CORNER).log

inject: $(STAMP)
	@mkdir -p build/inject
	CORNER=$(CORNER) $(PYTHON) benches/inject.py --n $(N) --pw 00 \
	  --workdir build/inject/$(CORNER)_n$(N) | tee build/inject/$(CORNER)_n$(N).log

# Standing charge of the PFD, pump and filter against the PFD's excess
pump-standing: $(STAMP)
	@mkdir -p build/pump_standing
	CORNER=$(CORNER) $(PYTHON) benches/pump_standing.py --workdir build/pump_standing/$(CORNER) \
	  | tee build/pump_standing/$(CORNER).log

logic: $(STAMP)
	$(PYTHON) benches/logic_bench.py

# Corner plants of the logic bench (model/corner_plants.py) from a sign-off
# run's model parameters; RUN names that run in the file, COMMIT its commit
# (default the checkout's HEAD)
PLANTS_FROM ?= build/signoff/jacamar
plants: $(STAMP)
	@test "$(origin RUN)" != file || { echo 'make plants: name the run, RUN="..."' ; exit 1 ; }
	$(PYTHON) benches/plants.py --run $(PLANTS_FROM) --label "$(RUN)" $(if $(COMMIT),--commit "$(COMMIT)")

corners: $(STAMP)
	signoff run $(CONFIG) --only spec

# The wire = 1 report is the one the last make corners or make check left.
# signoff empties its folder on every run, so the stamp goes with the next one.
WIRE_DIR := build/wireload

wireload: $(STAMP)
	@test -f build/signoff/jacamar/spec/values.csv -a ! -f build/signoff/jacamar/wire2.stamp || \
	  { echo "make wireload: run make corners (wire = 1) first" ; exit 1 ; }
	rm -rf $(WIRE_DIR) && mkdir -p $(WIRE_DIR)/wire1/spec $(WIRE_DIR)/wire2/spec
	cp build/signoff/jacamar/report.json $(WIRE_DIR)/wire1/
	cp build/signoff/jacamar/spec/values.csv build/signoff/jacamar/spec/table.md $(WIRE_DIR)/wire1/spec/
	WIRE=2 signoff run $(CONFIG) --only spec ; status=$$? ; \
	  touch build/signoff/jacamar/wire2.stamp ; test $$status -le 1 && \
	  cp build/signoff/jacamar/report.json $(WIRE_DIR)/wire2/ && \
	  cp build/signoff/jacamar/spec/values.csv $(WIRE_DIR)/wire2/spec/ && \
	  $(PYTHON) benches/wireload.py $(WIRE_DIR)/wire1/report.json $(WIRE_DIR)/wire2/report.json \
	    --rst $(WIRE_DIR)/margins.rst

crossings: $(STAMP)
	@mkdir -p build/crossings
	$(PYTHON) benches/crossings.py --corners | tee build/crossings/run.log

# Phase noise by source from the last sign-off run's model bench at the
# worst corner; RUN names that run in the plot's title.
NOISE_CORNER ?= ss
RUN          ?= last sign-off run
RING_RUN     ?= make ring CORNER=tt
plots: $(STAMP)
	$(PYTHON) doc/plots.py --run "$(RUN)" --ring-run "$(RING_RUN)"
	$(PYTHON) doc/plots_noise.py build/signoff/jacamar/spec/model/$(NOISE_CORNER)/params.json \
	  --title "Phase noise by source at $(NOISE_CORNER), model ($(RUN))"

# The logic through the kit's OpenROAD flow, with its slack and route figures
# (about 8 minutes on four threads)
flow: $(STAMP)
	$(PYTHON) benches/flow_bench.py --workdir build/flow | tee build/flow.log

# The routed logic from the last sign-off run's flow bench (LAYOUT_GDS gives
# another GDS); RUN names that run in the title
LAYOUT_GDS ?= build/signoff/jacamar/spec/flow/tt/results/asap7/jacamar_ctrl/base/6_final.gds
layout-plot: $(STAMP)
	@test "$(origin RUN)" != file || { echo 'make layout-plot: name the run, RUN="..."' ; exit 1 ; }
	$(PYTHON) doc/plot_layout.py $(LAYOUT_GDS) --run "$(RUN)"

MODEL_OUT ?= build/model
model: $(STAMP)
	@mkdir -p $(MODEL_OUT)/$(CORNER)_n$(N)
	CORNER=$(CORNER) JACAMAR_N=$(N) $(PYTHON) benches/model_bench.py \
	  --workdir $(MODEL_OUT)/$(CORNER)_n$(N) --plot $(MODEL_OUT)/$(CORNER)_n$(N)/phase_noise.png \
	  | tee $(MODEL_OUT)/$(CORNER)_n$(N)/model.log

# Self-test reading, and the monitor's whole transients that sign-off leaves out
BIST_OUT ?= build
bist: $(STAMP)
	@mkdir -p $(BIST_OUT)/monitor $(BIST_OUT)/bist
	CORNER=$(CORNER) $(PYTHON) benches/monitor_bench.py --rest \
	  --workdir $(BIST_OUT)/monitor/$(CORNER)_rest | tee $(BIST_OUT)/monitor/$(CORNER)_rest.log
	CORNER=$(CORNER) $(PYTHON) benches/bist.py --workdir $(BIST_OUT)/bist/$(CORNER) \
	  | tee $(BIST_OUT)/bist/$(CORNER).log

quadrature: $(STAMP)
	@mkdir -p build/quad
	CORNER=$(CORNER) $(PYTHON) benches/quadrature.py --workdir build/quad/$(CORNER) \
	  | tee build/quad/$(CORNER).log

# One quadrature seed in the whole loop bench (about 30 CPU-minutes at tt)
SEED    ?= 0
quadrature-loop: $(STAMP)
	@mkdir -p build/quadloop
	CORNER=$(CORNER) $(PYTHON) benches/quadrature_loop.py --seed $(SEED) \
	  | tee build/quadloop/$(CORNER)_seed$(SEED).log

# One seed's I to Q error with mismatch on the ring side or the buffers
# alone, a diagnosis that no row reads
.PHONY: quadrature-split
quadrature-split: $(STAMP)
	@mkdir -p build/quad
	CORNER=$(CORNER) $(PYTHON) benches/quadrature.py --split --only $(shell printf 'seed%02d' $(SEED)) \
	  --workdir build/quad/split_$(CORNER)_seed$(SEED) | tee build/quad/split_$(CORNER)_seed$(SEED).log

# Datasheet and README results from the last sign-off run, make wireload and
# make crossings; RUN names the sign-off run, WIRE_RUN and CROSS_RUN the others
WIRE_RUN  ?= make wireload after that run
CROSS_RUN ?= make crossings
# After make wireload the sign-off folder holds the wire = 2 run, so the
# wire = 1 copy that make wireload kept is read instead.
DATASHEET_FROM ?= $(if $(wildcard build/signoff/jacamar/wire2.stamp),$(WIRE_DIR)/wire1,build/signoff/jacamar)
datasheet: $(STAMP)
	@test "$(origin RUN)" != file || { echo 'make datasheet: name the run, RUN="..."' ; exit 1 ; }
	$(PYTHON) doc/datasheet.py --run "$(RUN)" --signoff $(DATASHEET_FROM) --wireload-run "$(WIRE_RUN)" \
	  --crossings-run "$(CROSS_RUN)"

clean:
	rm -rf build
