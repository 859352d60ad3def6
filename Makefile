# argon-tone: trimmed CCCII+ bandpass for the 1.154 MHz pilot tone, IHP SG13G2

CONFIG ?= signoff/argon_tone.toml
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: main test unit signoff sim cases pending

# Whole circuit at typical: f0, gain and supply current
main:
	signoff sim $(CONFIG) response --corner tt
	signoff sim $(CONFIG) tone --corner tt
	signoff sim $(CONFIG) idle --corner tt

# Python tests, every configuration through signoff, then the open items
test: unit signoff pending

unit:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# One bench at one corner while designing: make sim BENCH=tone CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cases:
	python3 tests/cases/make_cases.py
