# Second-order delta-sigma modulator on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator design convergence layout merged test pytest signoff pending clean

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota1 caps1 sw1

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

# whole-modulator figures against a run at tighter tolerances, tt and ff_hot (hours of CPU)
convergence:
	tclsh benches/convergence.tcl -j 8

# drawn cells of the first integrator, .mag and .gds in build/layout
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl | build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; cat build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

# the whole-modulator runs take the drawn transistors with their fingers merged
merged: build/merged/ota1.spice build/merged/sw1.spice

build/merged/%.spice: build/layout/%.gds layout/merge_fingers.tcl
	@mkdir -p build/merged
	$(SIGNOFF) extract signoff/integrator1.toml $*
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

test: pytest layout merged signoff pending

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
