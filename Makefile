CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))
DECKS := bench/neuron.sp bench/ends.sp bench/zero.sp bench/drift.sp bench/power.sp bench/startup.sp

.PHONY: all decks neuron model learn flow pytest signoff test crossings clean

all: decks

decks: $(DECKS)

$(DECKS) &: bench/stimulus.py bench/vectors.py
	python3 bench/stimulus.py

# the main job: the whole neuron at typical, each PY width beside the nominal transfer
neuron: decks layout
	signoff sim signoff/lusmac.toml neuron --corner typ --samples 0 --out build/neuron
	cat build/neuron/spec/neuron/typ/post.log

# the real-number model against the transistors at typical, each parameter measured first
model: decks layout
	signoff sim signoff/lusmac.toml model --corner typ --samples 0 --out build/model
	cat build/model/spec/model/typ/command.log

# AND and OR learned by the model with the update logic at typical, then applied as pins
learn: decks layout
	signoff sim signoff/lusmac.toml learn --corner typ --samples 0 --out build/learn
	cat build/learn/spec/learn/typ/command.log

# the update logic through the stock OpenROAD flow, timed at the kit's slow and fast corners
flow:
	signoff sim signoff/lusmac.toml flow --out build/flow
	cat build/flow/spec/flow/*/command.log

pytest:
	python3 -m pytest -q tests

# Every configuration is signed off at once, each into its own log, printed when all have ended.
# The learn, model and MAC benches (3 corners each) and the zero-weight samples (30) run their
# ngspice below normal priority (bench/parts.py), so those 42 runs are not counted against the
# cores: the runs after them in the tool's order, drift's 33 serial cycles first, start at once
# and keep the cores
SIGNOFF_JOBS := $(shell echo $$(( $$(nproc) + 42 )))

# one shell line: every configuration's sign-off started, then all waited for and printed
SIGNOFF_ALL = pids=""; \
	for config in $(RUNS); do \
	  signoff run $$config -j $(SIGNOFF_JOBS) > build/$$(basename $$config .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(RUNS); do cat build/$$(basename $$config .toml).signoff.log; done

signoff: decks layout
	@status=0; $(SIGNOFF_ALL); exit $$status

# pytest runs beside the sign-off; coupling rebuilds the layout, so it comes after
test: decks layout
	@status=0; \
	python3 -m pytest -q tests > build/pytest.log 2>&1 & pytest=$$!; \
	$(SIGNOFF_ALL); \
	wait $$pytest || status=1; \
	echo "---- pytest ----"; cat build/pytest.log; \
	$(MAKE) --no-print-directory coupling || status=1; \
	exit $$status

clean:
	rm -rf build .pytest_cache

# the drawn synapse array, built and measured against the two kit rules of our own script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ARRAY_GDS := build/layout/lusmac_array.gds

.PHONY: layout
layout:
	rm -f $(ARRAY_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lusmac_array.tcl < /dev/null
	python3 layout/check_rules.py $(ARRAY_GDS)

# coupling from the toggling nets into the bias lines, SUM and DUMP, on the extracted array
# (notes/layout.md). A target of its own: the faults check builds a planted layout with
# `make layout`, where an extraction that fails LVS would hide what LVS catches.
COUPLING_LIMITS := --max VBN=1 --max VBNC=1 --max VBP=1 --max VBPC=1 --max SUM=3 --max DUMP=3

.PHONY: coupling
coupling: layout
	signoff extract signoff/lusmac_array.toml lusmac_array
	python3 layout/coupling.py build/extracted/lusmac_array.spice $(COUPLING_LIMITS)

# the block benches at the crossings of the specification's ranges, outside CI (notes/crossings.md)
CROSSING_CORNERS := ss_high_cold ss_low_hot ff_low_hot ff_low_cold ss_bcs ff_wcs
CROSSING_BENCHES := array vpc_slope shifter_op ota_loop vcm_loop dump_loop bias_start neuron ends
JOBS ?= 4

.PHONY: crossings
crossings: decks layout
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do echo $$bench $$corner; done; done \
	| xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/lusmac_crossings.toml $$0 --corner $$1 --samples 0 \
	  --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1; echo "$$0 $$1: $$(head -n 1 build/crossings/$$0-$$1.log)"' \
	| sort > build/crossings/summary.txt
	cat build/crossings/summary.txt

# the datasheet's own benches (bench/datasheet.toml), outside CI, at typical
# PY width jitter, estimated from .noise at fixed operating points (bench/noise.sp, bench/noise.py)
.PHONY: noise
noise: layout
	signoff sim bench/datasheet.toml noise --corner typ --samples 0 --out build/noise
	cat build/noise/spec/noise/typ/post.log

# average power of each block from its own supply, full-scale codes (bench/power_blocks.sp)
.PHONY: power-blocks
power-blocks: layout
	signoff sim bench/datasheet.toml power_blocks --corner typ --samples 0 --out build/power_blocks
	grep -E '^[a-z0-9_]+ += ' build/power_blocks/spec/power_blocks/typ/run.log
