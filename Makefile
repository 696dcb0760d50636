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

.PHONY: all check test signoff pending loop ring inject logic corners model bist wireload datasheet plots clean

all: check

# Python packages
$(STAMP):
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest cocotb
	@touch $@

# Tests and sign-off
check: $(STAMP)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) ; status=$$? ; \
	  echo "---- signoff/pending ----" ; cat signoff/pending ; exit $$status

test: $(STAMP)
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

# Benches
loop: $(STAMP)
	@mkdir -p build/loop/$(CORNER)_n$(N)
	CORNER=$(CORNER) JACAMAR_N=$(N) $(PYTHON) benches/loop.py --mode loop \
	  --workdir build/loop/$(CORNER)_n$(N) | tee build/loop/$(CORNER)_n$(N)/loop.log

ring: $(STAMP)
	@mkdir -p build/ring
	CORNER=$(CORNER) $(PYTHON) benches/ring.py | tee build/ring/$(CORNER).log

inject: $(STAMP)
	@mkdir -p build/inject
	CORNER=$(CORNER) $(PYTHON) benches/inject.py --n $(N) --pw 00 \
	  --workdir build/inject/$(CORNER)_n$(N) | tee build/inject/$(CORNER)_n$(N).log

logic: $(STAMP)
	$(PYTHON) benches/logic_bench.py

corners: $(STAMP)
	signoff run $(CONFIG) --only spec

wireload: $(STAMP)
	WIRE=2 signoff run $(CONFIG) --only spec

plots: $(STAMP)
	$(PYTHON) doc/plots.py

model: $(STAMP)
	@mkdir -p build/model/$(CORNER)_n$(N)
	CORNER=$(CORNER) JACAMAR_N=$(N) $(PYTHON) benches/model_bench.py \
	  --workdir build/model/$(CORNER)_n$(N) --plot build/model/$(CORNER)_n$(N)/phase_noise.png \
	  | tee build/model/$(CORNER)_n$(N)/model.log

bist datasheet:
	@echo "make $@: not built yet, see signoff/pending" ; exit 1

clean:
	rm -rf build
