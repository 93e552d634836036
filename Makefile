XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := esd_in esd_hv ediv lshv tsw bias buffer_core buffer_out
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/lucamux.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
DRAWN    := buffer_core buffer_out bias
GDS      := $(DRAWN:%=build/gds/%.gds)

.PHONY: all netlists layout layout-picture layout-rules function check test-tools crossings shares datasheet-figures datasheet-table plots flow ctrl-spice rtl-sim gate-sim leak-deck clean

all: netlists layout

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# LAYOUT
layout: $(GDS)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@

# The pictures are committed; their generator is tools/layout_picture.py
layout-picture: $(GDS)
	@for cell in $(DRAWN); do \
	  $(PYTHON) tools/layout_picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

layout-rules: $(GDS)
	@for gds in $(GDS); do echo "layout rules on $$gds"; $(PYTHON) tools/layout_rules.py $$gds || exit 1; done

# LOGIC
# The flow works in build/flow and writes build/flow/ctrl.spice, which signoff compares with the committed one
flow:
	bash flow/run.sh

# The SPICE of ctrl is committed; its generator is tools/ctrl_spice.tcl
ctrl-spice: flow
	tclsh tools/ctrl_spice.tcl build/flow/results/ihp-sg13g2/ctrl/base/6_final.v spice/ctrl.spice

rtl-sim:
	tclsh tools/logic_bench.tcl

gate-sim: flow
	tclsh tools/logic_bench.tcl --netlist build/flow/results/ihp-sg13g2/ctrl/base/6_final.v

function: netlists layout
	signoff sim $(CONFIG) function --corner tt

test-tools:
	tclsh tests/pdcheck.test.tcl
	tclsh tests/model.test.tcl
	tclsh tests/flow_figures.test.tcl
	tclsh tests/ctrl_spice.test.tcl
	$(PYTHON) tests/layout_rules.test.py

# Every configuration runs, and any failure fails the target
check: netlists layout flow test-tools layout-rules
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# The leak deck is written by a script; the deck is committed with it
leak-deck:
	tclsh benches/make_leak_deck.tcl benches/leak.sp

# Crossings of the ranges, outside CI; each bench at every crossing corner
CROSSING_BENCHES := function settle wake stability powerdown leak bias_gain
crossings: netlists
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench | tee build/crossings/$$bench.log; \
	done

# Device shares of the power-down current, schematic only, outside CI
shares: netlists layout
	@mkdir -p build/shares
	for corner in tt ff_hot; do \
	  signoff sim benches/datasheet.toml shares --corner $$corner --schematic | tee build/shares/$$corner.log; \
	done

# Noise and off-isolation for the datasheet, extracted core, outside CI
datasheet-figures: netlists layout
	@mkdir -p build/datasheet
	for bench in noise isolation; do for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/datasheet.toml $$bench --corner $$corner | tee build/datasheet/$$bench.$$corner.log; \
	done; done

# Curves and leaf schematics for the datasheet, extracted core, outside CI
plots: netlists layout
	tclsh plots/make_plots.tcl

# The rows of the datasheet, from the values of the last make check
datasheet-table:
	tclsh tools/datasheet_table.tcl doc/datasheet_rows.rst $(CONFIGS)

clean:
	rm -rf build
