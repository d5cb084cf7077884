# Second-order delta-sigma modulator on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator test pytest signoff pending clean

all: modulator

# whole modulator at typical
modulator:
	$(SIGNOFF) sim signoff/dsm.toml tone --corner tt
	$(SIGNOFF) sim signoff/dsm.toml dc --corner tt
	$(SIGNOFF) sim signoff/dsm.toml supply --corner tt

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
