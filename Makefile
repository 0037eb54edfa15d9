# Orgion: benches, measurement tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: all system sim test pytest signoff pending logic clean

logic: logic-cosim

all: system

# whole channel with the sequencer, at one corner
system: logic
	$(SIGNOFF) sim signoff/orgion.toml system --corner $(CORNER)

# any one bench: make sim BENCH=gain CORNER=slow_cold
sim: logic
	$(SIGNOFF) sim signoff/orgion.toml $(BENCH) --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "Pending items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "(none)"

clean:
	rm -rf build

include mk/logic.mk
