CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)
RUNS := $(filter-out $(LIMITS),$(CONFIGS))
DECKS := bench/neuron.sp bench/mac.sp bench/zero.sp bench/drift.sp bench/power.sp bench/startup.sp

.PHONY: all decks neuron pytest signoff test sweep-crossings clean

all: decks

decks: $(DECKS)

$(DECKS): bench/stimulus.py bench/vectors.py
	python3 bench/stimulus.py

# the main job: the whole neuron at typical, each PY width beside the nominal transfer
neuron: decks
	signoff sim signoff/lusmac.toml neuron --corner typ --samples 0 --out build/neuron
	cat build/neuron/spec/neuron/typ/post.log

pytest:
	python3 -m pytest -q tests

signoff: decks
	@status=0; for config in $(RUNS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

clean:
	rm -rf build .pytest_cache
