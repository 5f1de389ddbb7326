# iris-weave: SKY130 standard cells for an embedded FPGA fabric.
#   make library   set up the virtualenv, rebuild every cell and sign it off
#   make test      everything CI checks
#   make block     the tile placed, routed and signed off (reports/block.md)
SHELL   := /bin/bash
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
STAMP   := $(VENV)/.installed

.PHONY: all venv library layout test clean characterise

all: library

venv: $(STAMP)
$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

layout: venv
	$(PY) -m iris_weave layout

library: venv
	$(PY) -m iris_weave library -j $(JOBS)
	$(PY) -m iris_weave.signoff.density > /dev/null

# route a dense-path cell again and store its wiring in cells/<cell>/layout.json
.PHONY: route
route: venv
	$(PY) -m iris_weave.layout.dense route $(CELL)

# density beside the kit (reports/density.md) from the GDS of make library
.PHONY: density
density: venv
	$(PY) -m iris_weave.signoff.density

.PHONY: views
views: venv  # LEF, datasheets (cells/<cell>/), lef/iris_weave.lef, build/datasheet/*.png
	$(PY) -m iris_weave.views

characterise: venv
	IRIS_WEAVE_JOBS=$(JOBS) $(PY) -m iris_weave.charz

test: venv
	$(PY) -m pytest -n $(JOBS) --dist loadgroup -rA --durations=40 tests

clean:
	rm -rf build/gds build/signoff build/functional build/results build/faults

# flop measurements (comparison with dfxtp_1, Monte Carlo setup margin, sizing)
MC_SAMPLES ?= 3000
.PHONY: flops montecarlo size
flops: venv
	$(PY) -m iris_weave.charz.compare -j $(JOBS)

montecarlo: venv
	$(PY) -m iris_weave.charz.montecarlo -j $(JOBS) --samples $(MC_SAMPLES)

size: venv
	$(PY) -m iris_weave.charz.sizing -j $(JOBS)

# write margin under mismatch, SPEC.md section 3 (reports/writemargin.md)
WM_SAMPLES ?= 3000
.PHONY: writemargin
writemargin: venv
	$(PY) -m iris_weave.charz.writemargin -j $(JOBS) --samples $(WM_SAMPLES)

# the tile placed and routed beside sky130_fd_sc_hd and signed off (build/block/, reports/block.md)
.PHONY: block
block: venv
	$(PY) -m iris_weave.block

# critical charge of every storage node (reports/qcrit.md, reports/qcrit.json);
# ngspice processes: JOBS (nproc)
.PHONY: ser
ser: venv
	$(PY) -m iris_weave.charz.ser -j $(JOBS)

# CI measured as CI runs it: .ci/run on a clean clone of HEAD pinned to CPUS
# CPUs; wall and CPU time per test file into reports/ci-time.md (a benchmark)
CPUS ?= 2
.PHONY: ci-time
ci-time:
	$(PYTHON) tests/ci_time.py --cpus $(CPUS)
