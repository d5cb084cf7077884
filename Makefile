# Second-order delta-sigma modulator on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator design test pytest signoff pending clean

all: modulator

# whole modulator at typical
modulator:
	$(SIGNOFF) sim signoff/dsm.toml tone --corner tt
	$(SIGNOFF) sim signoff/dsm.toml dc --corner tt
	$(SIGNOFF) sim signoff/dsm.toml supply --corner tt

# design benches with no row, at every corner
design:
	@for corner in tt ss_cold ss_hot ff_hot; do \
		$(SIGNOFF) sim signoff/dsm.toml switches --corner $$corner || exit 1; \
		$(SIGNOFF) sim signoff/dsm.toml phases --corner $$corner || exit 1; \
	done

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
