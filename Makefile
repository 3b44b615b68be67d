# ==============================================================================
# Makefile                                      build and test the brurx channel
# ==============================================================================

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS   := $(patsubst schematics/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/brurx.toml

.PHONY: all netlists unit signoff test channel pending clean

all: netlists

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------
# xschem runs one at a time with its undo in memory, because parallel starts can
# exit with no netlist.

netlists: $(NETLISTS)

build/netlist/%.spice: schematics/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	xschem -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    --rcfile $(XSCHEMRC) -o build/netlist $<
	@test -s $@

.NOTPARALLEL: netlists

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	python3 -m tests.run

signoff: all
	signoff run $(CONFIG)

test: all unit signoff

channel: all
	signoff sim $(CONFIG) channel_prbs --corner tt

pending:
	@cat signoff/pending

clean:
	rm -rf build
