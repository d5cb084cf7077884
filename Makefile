# Second-order delta-sigma modulator on SKY130

SIGNOFF ?= signoff
PYTHON ?= python3
IVERILOG ?= iverilog
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all modulator design convergence layout merged wire-loads wire-loads-check core-png cosim logic dec sweep spread plots test pytest signoff pending clean

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ota1 caps1 sw1 ota2 caps2 sw2 comparator clkgen bias
MERGED := ota1 sw1 ota2 sw2 comparator clkgen bias dsm

# configuration that extracts each drawn cell
config_of = $(if $(filter $(1),dsm),layout/core_extract.toml,signoff/$(if $(filter $(1),ota1 caps1 sw1),integrator1,$(if $(filter $(1),ota2 caps2 sw2),integrator2,loop)).toml)

all: modulator

# whole modulator at typical
modulator: cosim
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
convergence: cosim
	tclsh benches/convergence.tcl -j 8

# drawn cells and the core, .mag and .gds in build/layout
layout: $(DRAWN:%=build/layout/%.gds) build/layout/dsm.gds

# Magic exits 0 after an error in a script, so the old cell is removed first and a missing one fails.
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/mim_array.tcl layout/single_finger.tcl | build/layout
	@rm -f $@ build/layout/$*.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; cat build/layout/$*.log; exit 1; }

build/layout:
	mkdir -p $@

# the core takes its placement from the floorplan, which reads the leaf cells
build/floorplan/placement.txt: layout/floorplan.tcl layout/netlist.tcl $(DRAWN:%=build/layout/%.gds)
	tclsh layout/floorplan.tcl

build/layout/dsm.gds: layout/dsm.tcl layout/common.tcl build/floorplan/placement.txt $(DRAWN:%=build/layout/%.gds)
	@rm -f $@ build/layout/dsm.mag
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/dsm.log 2>&1 || { cat build/layout/dsm.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; cat build/layout/dsm.log; exit 1; }
	@grep '^dsm: ' build/layout/dsm.log

# the whole-modulator runs take the drawn transistors with their fingers merged
merged: $(MERGED:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds layout/merge_fingers.tcl
	@mkdir -p build/merged
	$(SIGNOFF) extract $(call config_of,$*) $*
	tclsh layout/merge_fingers.tcl build/extracted/$*.spice $@

# picture of the drawn core for the README and datasheet
core-png: build/layout/dsm.gds
	klayout -zz -r layout/core_png.py

# The block decks' wire loads come from the core's extraction. benches/wire_loads.inc is committed,
# and the test fails when the drawn core no longer gives the same file.
wire-loads: build/wire_loads.inc
	cp build/wire_loads.inc benches/wire_loads.inc

wire-loads-check: build/wire_loads.inc
	diff benches/wire_loads.inc build/wire_loads.inc

build/wire_loads.inc: merged build/floorplan/placement.txt layout/wire_loads.tcl layout/netlist.tcl
	$(SIGNOFF) extract signoff/integrator1.toml caps1
	$(SIGNOFF) extract signoff/integrator2.toml caps2
	tclsh layout/wire_loads.tcl $@

# control logic as the Icarus image that ngspice's d_cosim loads in the whole-modulator benches
cosim: build/cosim/dsm_ctrl.vvp

build/cosim/dsm_ctrl.vvp: rtl/dsm_ctrl.sv
	@mkdir -p build/cosim
	$(IVERILOG) -g2012 -o $@ rtl/dsm_ctrl.sv

# control logic benches and its flow
logic:
	$(SIGNOFF) sim signoff/dsm.toml logic --corner tt
	$(SIGNOFF) sim signoff/dsm.toml flow --corner tt

# Decimation filter dsm_dec: its bench, flow and planted fault. Its configuration waits outside
# signoff/, and so outside CI, until CI's run table is within its CPU budget.
dec:
	$(SIGNOFF) run benches/dec/dec.toml
	$(PYTHON) doc/plots_dec.py build/signoff/dec/spec/dec/tt

# model: SNDR against level, longest runs against DC level
sweep:
	tclsh benches/model_sweep.tcl

# spread of the model's tone record at each corner of the last signoff run
spread:
	tclsh benches/model_spread.tcl $(wildcard build/signoff/dsm/spec/model/*/parameters.txt)

# datasheet curves from benches at tt; the tone record alone takes about 40 minutes
PLOTS := build/plots
plots: cosim layout
	$(SIGNOFF) sim signoff/dsm.toml loop1 --corner tt --out $(PLOTS)/loop1
	$(SIGNOFF) sim signoff/integrator1.toml settle --corner tt --out $(PLOTS)/settle
	$(SIGNOFF) sim signoff/dsm.toml model --corner tt --out $(PLOTS)/model
	$(SIGNOFF) sim signoff/dsm.toml tone --corner tt --out $(PLOTS)/tone
	tclsh benches/model_sweep.tcl $(PLOTS)/model/spec/model/tt/parameters.txt
	$(PYTHON) doc/plots.py --loop1 $(PLOTS)/loop1/spec/loop1/tt/loop1.txt \
		--settle $(PLOTS)/settle/spec/settle/tt/settle.txt \
		--tone $(PLOTS)/tone/spec/tone/tt/bits.txt \
		--model $(PLOTS)/model/spec/model/tt/bits_record.txt \
		--sweep build/model_sweep/sndr_vs_level.csv

test: pytest layout merged wire-loads-check cosim signoff pending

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
