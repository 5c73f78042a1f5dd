# turia build and checks

PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/turia.toml
BLOCK_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all whole-chip test unit signoff layout layout-png flow flow-png chip review review-iin review-op \
	review-dcoc review-pulse review-order cell-models crossings seq-bench seq-reset model-params model-records model-linearity model-noise \
	model-trim datasheet clean

all: whole-chip

include rtl/rtl.mk

# kit standard cells for the synthesised sequencer
build/seq_cells.spice:
	@mkdir -p build
	@test -f $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice || \
		{ echo "no sky130_fd_sc_hd SPICE under $(PDK_ROOT)"; exit 1; }
	echo ".include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

# drawn blocks from the kit's device generators, each checked by Magic's DRC
# Every layout/BLOCK.tcl but the shared primitives is one block.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(filter-out primitives,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(LAYOUT_CELLS)))
LAYOUT := build/layout/tia_core.gds

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1 || \
		{ tail -n 40 build/layout/$*.log; echo "make layout: Magic failed or found DRC errors in $*, see build/layout/$*.log"; rm -f $@; exit 1; }
	@grep -q "^$* layout: DRC clean" build/layout/$*.log || \
		{ echo "make layout: Magic did not report a clean DRC for $*, see build/layout/$*.log"; rm -f $@; exit 1; }
	@test -s $@ || { echo "make layout: $@ was not written"; exit 1; }
	@echo "make layout: wrote $@ and build/layout/$*/$*.mag"

# pictures of the drawn core and of every drawn block for the docs
RENDER_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

layout-png: $(LAYOUTS)
	$(RENDER_PYTHON) scripts/render_layout.py $(LAYOUT) doc/tia_core_layout.png tia_core 1600
	$(RENDER_PYTHON) scripts/render_layout.py --tile doc/layout.png 1600 $(LAYOUTS)

# sequencer through the stock OpenROAD flow, run folder build/flow
FLOW_GDS := build/flow/results/sky130hd/turia_seq/base/6_final.gds

flow:
	flow/run.sh build/flow

$(FLOW_GDS):
	flow/run.sh build/flow

# picture of the routed sequencer for the docs
flow-png: $(FLOW_GDS)
	$(RENDER_PYTHON) scripts/render_layout.py $(FLOW_GDS) doc/turia_seq_layout.png turia_seq 600 --no-text

# whole-chip benches at typical, in parallel
# Each bench runs in its own folder under build/whole, and its log is printed if it fails.
WHOLE_CHIP := chip chip_low power pd pd_stopped
WHOLE_CORNER ?= tt

whole-chip: seq build/seq_cells.spice $(LAYOUTS)
	@echo "make: running $(words $(WHOLE_CHIP)) whole-chip benches at $(WHOLE_CORNER) in parallel: $(WHOLE_CHIP)"
	@echo "make: each takes up to about 13 minutes; their logs are in build/whole/BENCH.log"
	@$(MAKE) --no-print-directory -j $(words $(WHOLE_CHIP)) $(addprefix build/whole/,$(addsuffix .done,$(WHOLE_CHIP)))
	@echo "make: all whole-chip benches finished"

build/whole/%.done: FORCE
	@mkdir -p build/whole
	@rm -f $@
	@echo "  $*: started at $$(date +%H:%M:%S)"
	@start=$$(date +%s); \
	if $(SIGNOFF) sim $(CONFIG) $* --corner $(WHOLE_CORNER) -j 1 --out build/whole/$* > build/whole/$*.log 2>&1; then \
		echo "  $*: finished in $$(( $$(date +%s) - start )) s"; \
		grep -e "^row " build/whole/$*.log | sed 's/^/    /'; \
		touch $@; \
	else \
		echo "  $*: FAILED after $$(( $$(date +%s) - start )) s, log follows"; \
		cat build/whole/$*.log; exit 1; \
	fi

chip: whole-chip

FORCE:

# datasheet plots and tables from the spec/ folder of one whole sign-off run
SPEC ?= build/signoff/turia/spec
RUN ?= the sign-off run in $(SPEC)

datasheet:
	$(PYTHON) scripts/plots.py $(SPEC) --out doc/plots --label "$(RUN)"
	$(PYTHON) scripts/datasheet_tables.py $(SPEC) --run "$(RUN)"

# review runs, outside CI
review: review-iin review-op review-dcoc review-pulse review-order

review-iin:
	for corner in tt ss ff; do \
		$(SIGNOFF) sim $(CONFIG) review_iin --corner $$corner && \
		sed -n '/current_na/,/^$$/p' build/signoff/turia.sim.review_iin/spec/review_iin/$$corner/run.log || exit 1; \
	done

# review_op and review_dcoc read device currents, which only the schematics name
review-op:
	$(SIGNOFF) sim $(CONFIG) review_op --corner ss --schematic
	grep -h -e "^coarse" -e " = " build/signoff/turia.sim.review_op/spec/review_op/ss/run.log

review-dcoc:
	for corner in ss ff; do \
		$(SIGNOFF) sim $(CONFIG) review_dcoc --corner $$corner --schematic; \
		sed -n '/Index/,/^$$/p' build/signoff/turia.sim.review_dcoc/spec/review_dcoc/$$corner/run.log || exit 1; \
	done

review-pulse: seq build/seq_cells.spice
	$(SIGNOFF) sim $(CONFIG) review_pulse --corner tt

# order of the enable clears at power-down, slow and fast corners
review-order: seq build/seq_cells.spice $(LAYOUTS)
	for corner in ss ff; do \
		$(SIGNOFF) sim $(CONFIG) seq_order --corner $$corner -j 1 --out build/seq_order/$$corner || exit 1; \
	done

# every kit cell of the sequencer in plain ngspice with the model checks on, outside CI
cell-models: seq
	$(PYTHON) scripts/cell_models.py build/turia_seq.v --out build/cell_models

# short benches at the crossing corners, outside CI
CROSSINGS := ss_hot ff_cold_low ff_hot_low ff_rc_high ss_rc_low
CROSSING_BENCHES := tz bw noise thd stab cm pd gain_table psrr peak
CROSSING_JOBS ?= 2

crossings: seq build/seq_cells.spice
	@status=0; for corner in $(CROSSINGS); do \
		echo "crossing $$corner: $(CROSSING_BENCHES)"; \
		$(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(CROSSING_JOBS) --samples 0 \
			--out build/crossings/$$corner || status=1; \
	done; exit $$status

# sequencer testbench and reset test in Icarus
SEQ_PARAMS ?= model/turia_tt.params

seq-bench:
	$(PYTHON) tb/seq_sim.py bench --params $(SEQ_PARAMS) --out build/seq_bench

seq-reset:
	$(PYTHON) tb/seq_sim.py reset --out build/seq_reset

# model parameters at typical, for the sequencer's testbench
MODEL_RUN := build/signoff/turia.sim.model/spec/model/tt

model-params: layout
	$(SIGNOFF) sim $(CONFIG) model --corner tt
	@test -s $(MODEL_RUN)/turia_model.params || { echo "make model-params: no parameter file in $(MODEL_RUN)"; exit 1; }
	{ echo "# generated by make model-params from: $(SIGNOFF) sim $(CONFIG) model --corner tt"; \
	  echo "# corner tt; edit nothing here, rerun the target instead"; \
	  cat $(MODEL_RUN)/turia_model.params; } > model/turia_tt.params
	@echo "make model-params: wrote model/turia_tt.params"

# records on the model, outside CI (doc/model-records.md)
RECORDS := build/model-records

model-records: model-linearity model-noise model-trim

model-linearity:
	$(PYTHON) bench/model_records.py linearity --out $(RECORDS)

model-noise:
	$(PYTHON) bench/model_records.py noise --out $(RECORDS)

# The trim bench's own mismatch samples give the spread of the raw offset.
model-trim: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 10 -j 2 --out $(RECORDS)/trim_bench
	$(PYTHON) bench/model_records.py trim --out $(RECORDS) --samples $(RECORDS)/trim_bench

unit:
	$(PYTHON) -m pytest -q tests

signoff: seq build/seq_cells.spice layout
	@echo "open items in signoff/pending:"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "  none listed"; fi
	@status=0; for config in $(BLOCK_CONFIGS) $(CONFIG); do \
		echo "make signoff: $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config || { status=1; echo "make signoff: $$config did not pass"; }; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
