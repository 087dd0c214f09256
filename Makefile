# viobiasdac: netlists, benches and sign-off.
#   make netlists  type out the generated netlists into build/gen (signoff compares them with spice/)
#   make gds       draw dac_core, pdpark and steer into build/gds (KLayout, the kit's PCells)
#   make layout-png  pictures of those layouts in docs/
#   make sim       every bench once at the typical corner, with the figures it prints
#   make test      what CI runs: `signoff run` on every configuration in signoff/, then the open list
#   make crossings the short benches at the crossings of the ranges, outside CI (docs/crossings.md)
#   make xtalk     every crosstalk event at every corner and crossing, the other channel waking in either range
#   make wake-warm the warm wake at every corner at -40, 27 and 105 C
#   make glitch    a 2 ns power-down glitch at ff_hot and at ss_cold, 105 C (design review RV-10)
#   make start-load  the start deck at ss_cold with the extra VBP load to VDD, and both sides with 10 samples
#   make model-test  the model's self-checking Icarus bench at each corner, and the model bench's unit tests
#   make model-constants  model/viobiasdac_corners.svh from the last `signoff run`'s model bench
#   make characterise  every bench at every corner, extracted and schematic core, for the datasheet
#   make datasheet  docs/datasheet.md's tables and plots from `make characterise` and the last `signoff run`
# `signoff` is the project's sign-off command (see README.md); only SIGNOFF PASS is signed off.

PYTHON  ?= python3
# a Python with the klayout module
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := dc wakeup dnl gmr compliance supply pd startup loopgain supply_sens xtalk match start overshoot wake_warm model
MODEL_CORNERS := tt ss_cold ff_hot
RUN ?= build/signoff/viobiasdac
CHAR ?= build/char
# signoff's parallel runs for the make targets outside CI, e.g. JOBS="-j 2" on a shared machine
JOBS ?=

.PHONY: all netlists gds layout-png sim test crossings xtalk wake-warm glitch start-load model-test model-constants characterise datasheet clean

all: netlists

netlists: build/gen/dac_core.sp build/gen/steer.sp

build/gen/%.sp: spice/gen_%.py
	@mkdir -p $(dir $@)
	$(PYTHON) $< > $@

# Always redrawn (two seconds): a planted layout fault must reach the GDS whatever the file times.
gds:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/dac_core.py build/gds/dac_core.gds
	$(PYTHON_EXE) layout/pdpark.py build/gds/pdpark.gds
	$(PYTHON_EXE) layout/steer.py build/gds/steer.gds

layout-png: gds
	$(PYTHON_EXE) layout/plot_layout.py build/gds/dac_core.gds docs/dac_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/pdpark.gds docs/pdpark_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/gds/steer.gds docs/steer_layout.png

sim: netlists
	@for b in $(BENCHES); do \
	  echo "== $$b (tt)"; \
	  $(SIGNOFF) sim signoff/viobiasdac.toml $$b --corner tt || exit 1; \
	done

# Every configuration runs whole, even after one fails; the open list is printed either way, and
# the target fails if any run did.
test: netlists gds model-test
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
XCROSSINGS := ss_cold_hiv,ff_hot_lowv,ss_bcs_cold,ff_wcs_hot,sf,fs
crossings: netlists gds
	@status=0; \
	$(SIGNOFF) run crossings/crossings.toml || status=1; \
	for c in $(CROSSINGS); do \
	  $(SIGNOFF) sim crossings/crossings.toml margins --schematic --corner $$c --out build/crossings/margins_$$c || status=1; \
	done; \
	exit $$status

# Each corner's bench must end with no failure and with one $$error per unknown-input event it
# announces, plus the one for its corner with no constants.
# CI runs the other channel waking in the high range only (the harder case); here both.
xtalk: netlists gds
	@status=0; \
	$(SIGNOFF) sim signoff/viobiasdac.toml xtalk --corner tt,ss_cold,ff_hot --at agg_hi=0,1 $(JOBS) --out build/xtalk/corners || status=1; \
	$(SIGNOFF) sim crossings/crossings.toml xtalk --corner $(XCROSSINGS) $(JOBS) --out build/xtalk/crossings || status=1; \
	exit $$status

wake-warm: netlists gds
	$(SIGNOFF) sim signoff/viobiasdac.toml wake_warm --corner tt,ss_cold,ff_hot --at temp=-40,27,105 $(JOBS) --out build/wake_warm

glitch: netlists gds
	@status=0; \
	$(SIGNOFF) sim signoff/viobiasdac.toml start --corner ff_hot --at pdw=2e-9 --samples 0 $(JOBS) --out build/glitch/ff_hot || status=1; \
	$(SIGNOFF) sim signoff/viobiasdac.toml start --corner ss_cold --at pdw=2e-9 --at temp=105 --samples 0 $(JOBS) --out build/glitch/ss_hot || status=1; \
	exit $$status

# CI runs the VSS-side case once (start_load rows); here the VDD side, and both with mismatch.
# --at sets a parameter over a row's own value and keeps its others: cvbps=0 takes the load rows'
# VSS-side 1 pF off, and cvbp=1p puts 1 pF on the VDD side.
start-load: netlists gds
	@status=0; \
	$(SIGNOFF) sim signoff/viobiasdac.toml start --corner ss_cold --at cvbp=1p --at cvbps=0 --at cvbn=0.2p --samples 0 $(JOBS) --out build/start_load/vdd || status=1; \
	$(SIGNOFF) sim signoff/viobiasdac.toml start --corner ss_cold --at cvbp=1p --at cvbn=0.2p --samples 10 $(JOBS) --out build/start_load/vdd_samples || status=1; \
	$(SIGNOFF) sim signoff/viobiasdac.toml start --corner ss_cold --at cvbps=1p --at cvbn=0.2p --samples 10 $(JOBS) --out build/start_load/vss_samples || status=1; \
	exit $$status

model-test:
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/model
	@for c in $(MODEL_CORNERS); do \
	  iverilog -g2012 -I model -Ptb_viobiasdac.CORNER=\"$$c\" -o build/model/tb_$$c.vvp \
	    model/viobiasdac.sv model/tb_viobiasdac.sv || exit 1; \
	  vvp -n build/model/tb_$$c.vvp > build/model/tb_$$c.log 2>&1; rc=$$?; \
	  grep -v '^ *Time:' build/model/tb_$$c.log | grep -v 'unknown input'; \
	  [ $$rc -eq 0 ] || { echo "model-test: $$c: the bench failed"; exit 1; }; \
	  ev=$$(sed -n 's/^tb_viobiasdac .*: \([0-9]*\) unknown-input events, 0 failures$$/\1/p' build/model/tb_$$c.log); \
	  [ -n "$$ev" ] || { echo "model-test: $$c: no summary line"; exit 1; }; \
	  er=$$(grep -c '^ERROR: .*viobiasdac: unknown input' build/model/tb_$$c.log); \
	  nk=$$(grep -c "^ERROR: .*no constants for corner 'nokit'" build/model/tb_$$c.log); \
	  [ "$$er" -eq "$$ev" ] && [ "$$nk" -eq 1 ] || { echo "model-test: $$c: $$er errors for $$ev unknown-input events, $$nk for the unknown corner"; exit 1; }; \
	  echo "model-test: $$c: passed, $$er errors for $$ev unknown-input events"; \
	done
	@rm -rf build/model/planted && mkdir -p build/model/planted && cp -r model build/model/planted/
	@cd build/model/planted && patch -s -p1 < ../../../tests/faults/model_x_passes.patch
	@iverilog -g2012 -I build/model/planted/model -o build/model/planted/tb.vvp \
	  build/model/planted/model/viobiasdac.sv build/model/planted/model/tb_viobiasdac.sv
	@if vvp -n build/model/planted/tb.vvp > build/model/planted/tb.log 2>&1 \
	    || ! grep -q '^FAIL .* gives nan' build/model/planted/tb.log; then \
	  echo "model-test: the planted model_x_passes bug went unnoticed"; exit 1; \
	else echo "model-test: planted model_x_passes caught: $$(grep -c '^FAIL' build/model/planted/tb.log) checks failed"; fi

# Every bench at every corner, on the extracted core and on its schematic, for the datasheet. Rows
# with samples are left out: the mismatch runs are the CI run's, on the extracted core; a bench with
# only such rows runs once at each corner with its deck's own parameters. A row run outside its own
# corners may miss its limit here (fs_typical away from tt); a run with no figure fails the target.
# The start deck's unsampled rows are the extra-load ones; cvbps=0 and cvbn=0 make its runs unloaded.
CHAR_CORNERS := tt,ss_cold,ff_hot
characterise: netlists gds
	@rm -rf build/char && mkdir -p build/char
	@echo "commit $$(git describe --always --dirty) ($$(date -u +%F))" > build/char/origin.txt
	@status=0; \
	for b in $(BENCHES); do \
	  for k in extracted schematic; do \
	    echo "== $$b ($$k core)"; \
	    flag=; [ $$k = schematic ] && flag=--schematic; \
	    [ $$b = start ] && flag="$$flag --at cvbps=0 --at cvbn=0"; \
	    $(SIGNOFF) sim signoff/viobiasdac.toml $$b --corner $(CHAR_CORNERS) --samples 0 $$flag $(JOBS) \
	      --out build/char/$$k/$$b > build/char/$$b.$$k.log 2>&1; \
	    cat build/char/$$b.$$k.log; \
	    grep -q '^Not a sign-off' build/char/$$b.$$k.log || status=1; \
	    grep -q 'not measured' build/char/$$b.$$k.log && status=1; \
	  done; \
	done; \
	exit $$status

model-constants:
	$(PYTHON) model/gather.py $(RUN)/spec/model model/viobiasdac_corners.svh

# CIRUN names the CI run's build/signoff folder, in a clean clone: CIRUN=../clean/build/signoff
datasheet:
	@[ -n "$(CIRUN)" ] || { echo "datasheet: name the CI run's build/signoff folder, CIRUN=..."; exit 1; }
	$(PYTHON) docs/datasheet.py --char $(CHAR) --ci $(CIRUN)

clean:
	rm -rf build spec
