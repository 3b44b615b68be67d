# ==============================================================================
# Makefile                                      build and test the brurx channel
# ==============================================================================

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS   := $(patsubst schematics/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/brurx.toml

.PHONY: all netlists unit signoff test channel pending plots clean

all: netlists build/selftest/brurx_selftest.vvp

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
# Self-test logic
# ------------------------------------------------------------------------------
# The selftest deck runs this through d_cosim and Icarus.

build/selftest/brurx_selftest.vvp: rtl/brurx_selftest.sv
	@mkdir -p build/selftest
	iverilog -g2012 -Wall -o $@ $<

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

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# PLOT_PYTHON must have matplotlib, which only the plots need.

PLOT_PYTHON ?= python3
CORNERS     := tt ss_hot ss_cold ff_cold

plots: all
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) tia_ac --corner $$corner --out build/plots/tia_ac_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) channel_prbs --corner tt --out build/plots/channel
	$(PLOT_PYTHON) doc/plots.py build/plots doc
