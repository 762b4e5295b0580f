# ---------------------------------------------------------------------------
# Makefile  DAPIX build, benches and tests
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid gds path plots test bench crossings clean

all: gmid gds

# gm/ID tables
gmid:
	mkdir -p build/gmid
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/gmid/models.spice
	cd benches && ngspice -b gmid.sp > ../build/gmid/gmid.log 2>&1
	$(PYTHON) -m dapix.gmid build/gmid

# Layout of the LO core
gds:
	mkdir -p build/gds
	$(PYTHON) layout/lo_core.py build/gds/lo_core.gds
	signoff extract signoff/lo_core.toml lo_core
	$(PYTHON) -m dapix.fingers build/extracted/lo_core.spice build/gds/lo_core_merged.spice

# Main job: the whole path at typical
path:
	signoff sim signoff/dapix.toml path --corner tt

# Datasheet plots: gm/ID, the core layout, and the records of a sign-off run
# (by default the last `signoff run signoff/dapix.toml`)
PYTHON_EXE ?= python3
RUN        ?= build/signoff/dapix
plots: gmid gds
	$(PYTHON) -m dapix.gmid build/gmid doc/plots/gmid.png
	$(PYTHON_EXE) layout/plot.py build/gds/lo_core.gds doc/plots/lo_core_layout.png
	$(PYTHON) -m dapix.plots path $(RUN)/spec/path/tt/path.txt $(RUN)/spec/core/tt/core.txt doc/plots
	$(PYTHON) -m dapix.plots model doc/plots $(wildcard $(RUN)/spec/model/*/blocks.json)
	$(PYTHON) -m dapix.plots seeds doc/plots $(wildcard $(RUN)/spec/mismatch/tt_sample_*/post.log)

# One bench at one corner while designing: make bench BENCH=core CORNER=ss_cold
BENCH  ?= path
CORNER ?= tt
bench:
	signoff sim signoff/dapix.toml $(BENCH) --corner $(CORNER)

# Tests: measurement code, then sign-off of every configuration, then the open list
test:
	@status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending || status=1; \
	exit $$status

# Crossing runs outside CI, recorded in doc/crossings.rst
crossings:
	rm -rf build/crossings
	$(PYTHON) -m dapix.crossings run
	$(PYTHON) -m dapix.crossings report doc/crossings.rst

clean:
	rm -rf build
