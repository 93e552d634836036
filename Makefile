XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   := esd_in tsw bias buffer_core buffer_out
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIG   := signoff/lucamux.toml

.PHONY: all netlists function check test-tools crossings leak-deck clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

function: netlists
	signoff sim $(CONFIG) function --corner tt

test-tools:
	tclsh tests/pdcheck.test.tcl

check: netlists test-tools
	signoff run $(CONFIG)

# The leak deck is written by a script; the deck is committed with it
leak-deck:
	python3 benches/make_leak_deck.py benches/leak.sp

# Crossings of the ranges, outside CI; each bench at every crossing corner
CROSSING_BENCHES := function settle wake stability powerdown leak
crossings: netlists
	@mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench | tee build/crossings/$$bench.log; \
	done

clean:
	rm -rf build
