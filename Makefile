# viobiasdac: netlists, benches and sign-off.
#   make netlists  type out the generated netlists into build/gen (signoff compares them with spice/)
#   make gds       draw dac_core into build/gds/dac_core.gds (KLayout, the kit's PCells)
#   make layout-png  picture of that layout in docs/
#   make sim       every bench once at the typical corner, with the figures it prints
#   make test      what CI runs: `signoff run` on every configuration in signoff/, then the open list
#   make crossings the short benches at the crossings of the ranges, outside CI (docs/crossings.md)
# `signoff` is the project's sign-off command (see README.md); only SIGNOFF PASS is signed off.

PYTHON  ?= python3
# a Python with the klayout module
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc wakeup dnl gmr compliance supply pd startup loopgain supply_sens

.PHONY: all netlists gds layout-png sim test crossings clean

all: netlists

netlists: build/gen/dac_core.sp build/gen/steer.sp

build/gen/%.sp: spice/gen_%.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< > $@

# Always redrawn (two seconds): a planted layout fault must reach the GDS whatever the file times.
gds:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/dac_core.py build/gds/dac_core.gds

layout-png: gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/dac_core.gds docs/dac_core_layout.png

sim: netlists
	@for b in $(BENCHES); do \
	  echo "== $$b (tt)"; \
	  $(SIGNOFF) sim signoff/viobiasdac.toml $$b --corner tt || exit 1; \
	done

# Every configuration runs whole, even after one fails; the open list is printed either way, and
# the target fails if any run did.
test: netlists gds
	@status=0; \
	for c in $(CONFIGS); do \
	  echo "== signoff run $$c"; \
	  $(SIGNOFF) run $$c || status=1; \
	done; \
	echo "== signoff/pending (the open items)"; \
	cat signoff/pending; \
	exit $$status

# The margins bench probes devices inside dac_core, so it runs on the schematic core.
CROSSINGS := ss_cold_hiv ff_hot_lowv ss_bcs_cold ff_wcs_hot sf fs
crossings: netlists gds
	@status=0; \
	$(SIGNOFF) run crossings/crossings.toml || status=1; \
	for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/crossings.toml margins --schematic --corner $$c --out build/crossings/margins_$$c || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build spec
