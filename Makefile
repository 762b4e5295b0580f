# ---------------------------------------------------------------------------
# Makefile  DAPIX build, benches and tests
# ---------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid path plots test bench clean

all: gmid

# gm/ID tables
gmid:
	mkdir -p build/gmid
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > build/gmid/models.spice
	cd benches && ngspice -b gmid.sp > ../build/gmid/gmid.log 2>&1
	$(PYTHON) -m dapix.gmid build/gmid

# Main job: the whole path at typical
path:
	signoff sim signoff/dapix.toml path --corner tt

# Datasheet plots: gm/ID, and the path and core benches at tt
plots: gmid
	$(PYTHON) -m dapix.gmid build/gmid doc/plots/gmid.png
	signoff sim signoff/dapix.toml path --corner tt
	signoff sim signoff/dapix.toml core --corner tt
	$(PYTHON) -m dapix.plots build/signoff/dapix.sim.path/spec/path/tt/path.txt \
	  build/signoff/dapix.sim.core/spec/core/tt/core.txt doc/plots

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

clean:
	rm -rf build
