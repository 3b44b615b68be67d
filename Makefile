# ==============================================================================
# Makefile                                      build and test the brurx channel
# ==============================================================================

XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard schematics/*.sch)
NETLISTS   := $(patsubst schematics/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CONFIG     := signoff/brurx.toml
COSIM      := build/selftest/brurx_selftest_cosim.so

.PHONY: all netlists layout layout-png unit signoff test channel pending plots clean crossings mismatch \
        model-corners long-prbs bathtub time-step

all: netlists layout $(COSIM)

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
# Drawn blocks
# ------------------------------------------------------------------------------
# Each block's Magic script runs in a folder of its own under build/layout,
# where Magic leaves its generated cells, and writes the GDS and the LEF of
# brurx_BLOCK there. extblock.py adds the EXTBlock that Magic leaves off rppd,
# in the blocks that have rppd.

MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
BLOCKS     := $(filter-out paint,$(basename $(notdir $(wildcard layout/*.tcl))))
RESISTORS  := afe bias

layout: $(foreach block,$(BLOCKS),build/layout/brurx_$(block).gds build/layout/brurx_$(block).lef)

build/layout/brurx_%.gds build/layout/brurx_%.lef: layout/%.tcl layout/paint.tcl layout/extblock.py
	@rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/$*/brurx_$*_magic.gds || { cat build/layout/$*/magic.log; exit 1; }
	@test -s build/layout/$*/brurx_$*.lef || { cat build/layout/$*/magic.log; exit 1; }
	$(if $(filter $*,$(RESISTORS)),$(PYTHON_EXE) layout/extblock.py build/layout/$*/brurx_$*_magic.gds build/layout/brurx_$*.gds,cp build/layout/$*/brurx_$*_magic.gds build/layout/brurx_$*.gds)
	cp build/layout/$*/brurx_$*.lef build/layout/brurx_$*.lef

layout-png: layout layout/render.py
	$(PYTHON_EXE) layout/render.py doc/layout.png $(foreach block,afe slicer injector bias,build/layout/brurx_$(block).gds)

# ------------------------------------------------------------------------------
# Self-test logic
# ------------------------------------------------------------------------------
# The selftest deck runs the logic through d_cosim as a library that ngspice's
# vlnggen compiles with Verilator, which took 14 % less time than Icarus in a
# 40 ns run of the deck. Verilator warns of the prefix chain of shorter, which
# one always_comb block computes in order.

$(COSIM): rtl/brurx_selftest.sv benches/brurx_selftest_cosim.v
	@rm -rf build/selftest/brurx_selftest_cosim_obj_dir $@
	@mkdir -p build/selftest
	cd build/selftest && ngspice vlnggen -- -Wno-ALWCOMBORDER --top-module brurx_selftest_cosim \
	    ../../rtl/brurx_selftest.sv ../../benches/brurx_selftest_cosim.v >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -s $@ || { cat build/selftest/vlnggen.log; exit 1; }

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	python3 -m tests.run

# Every configuration is signed off whole, all of them side by side, each on
# every core, and the target fails if any of them fails. Each log is printed
# once its run has ended, so the logs do not interleave.

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES   ?= $(shell nproc)

signoff: all
	@mkdir -p build/logs
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run -j $(CORES) $$config >build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	for entry in $$pids; do \
	    wait $${entry%%:*} || status=1; \
	    echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/$${entry#*:}.log; \
	done; \
	exit $$status

test: all unit signoff

channel: all
	signoff sim $(CONFIG) channel_prbs --corner tt

pending:
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Recorded self-test cases
# ------------------------------------------------------------------------------
# These run outside CI, at tt and ss_cold, and their results are recorded with
# their failures. selftest-dc holds test_en low for 24.5 cycles with 1 uA of
# differential current of each sign on the diodes. selftest-bridge sets every
# bridge to the logic to 0.1 ns and to 0.85 ns.

selftest-dc: all
	signoff sim $(CONFIG) selftest -j 2 --corner tt,ss_cold --at enable_time=30.625n \
	    --at dc_current=1u,-1u --out build/selftest_dc

selftest-bridge: all
	signoff sim $(CONFIG) selftest -j 2 --corner tt,ss_cold --at bridge_delay=100p,850p \
	    --out build/selftest_bridge

# ------------------------------------------------------------------------------
# Mismatch at the sensitivity limit
# ------------------------------------------------------------------------------
# channel_prbs at 8 uA pp and 10 uA background, at tt, over ten fixed seeds of
# mismatch, outside CI. signoff also runs the nominal case first. The count of
# seeds with errors, and of runs that gave no count, is printed and recorded in
# doc/mismatch.txt. MISMATCH_FLAGS=--schematic keeps the schematic of a drawn
# block.

MISMATCH_SEEDS := 10
MISMATCH_JOBS  ?= 2
MISMATCH_FLAGS ?=

mismatch: all
	-signoff sim $(CONFIG) channel_prbs -j $(MISMATCH_JOBS) --corner tt --at ipp=8u --at ibg=10u \
	    --samples $(MISMATCH_SEEDS) $(MISMATCH_FLAGS) --out build/mismatch
	python3 -m benches.mismatch build/mismatch $(MISMATCH_SEEDS) doc/mismatch.txt \
	    "channel_prbs at tt, 8 uA pp, 10 uA background, $(MISMATCH_SEEDS) fixed seeds of mismatch" \
	    "netlist: $(if $(findstring --schematic,$(MISMATCH_FLAGS)),schematic,four extracted blocks)" ""

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
# These run outside CI. CONFIG gives every block its layout, so the curves come from
# the extracted blocks. PLOT_PYTHON must have matplotlib, which only the plots
# need. By default it is a virtual environment under build, made once from
# PyPI. Its stamp is written only after matplotlib imports, so a failed install
# is retried on the next call.

PLOT_VENV   := build/plot-python
PLOT_PYTHON ?= $(PLOT_VENV)/bin/python
CORNERS     := tt ss_hot ss_cold ff_cold

$(PLOT_VENV)/matplotlib.stamp:
	rm -rf $(PLOT_VENV)
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install matplotlib
	$(PLOT_VENV)/bin/python -c "import matplotlib"
	touch $@

PLOT_READY := $(if $(filter $(PLOT_VENV)/%,$(PLOT_PYTHON)),$(PLOT_VENV)/matplotlib.stamp)

plots: all $(PLOT_READY)
	for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) tia_ac --corner $$corner --out build/plots/tia_ac_$$corner || exit 1; \
	done
	signoff sim $(CONFIG) channel_prbs --corner tt --at ipp=8u --at ibg=10u --out build/plots/channel
	$(PLOT_PYTHON) doc/plots.py build/plots doc

# ------------------------------------------------------------------------------
# Crossings of the ranges
# ------------------------------------------------------------------------------
# The shortest bench of each block at the crossings of process, supply,
# temperature and passives, outside CI. The figures land in
# build/crossings/runs/spec/values.csv.

CROSSING_BENCHES := tia_ac tia_full_overlap tia_stb la_headroom startup injector channel_prbs

crossings: all
	python3 -m benches.crossings
	signoff sim build/crossings/crossings.toml $(CROSSING_BENCHES) -j 2 --out build/crossings/runs

# ------------------------------------------------------------------------------
# Long runs on the channel model
# ------------------------------------------------------------------------------
# Outside CI. The model bench runs first at every corner on the extracted blocks,
# and its parameter files feed brurx_model. Results, failures too, land in
# doc/long_prbs.txt and doc/bathtub.txt, and the bathtub curves in
# doc/bathtub.png. MODEL_JOBS runs of Icarus go at once.

MODEL_JOBS ?= 4
MODEL_RUNS := build/model_corners/spec/model

# A row of the model bench that misses still leaves the parameter files of its
# corner, which the long runs read, and model_long fails on a missing one.

model-corners: all
	-signoff sim $(CONFIG) model -j $(MODEL_JOBS) --corner tt,ss_hot,ss_cold,ff_cold --out build/model_corners

long-prbs: model-corners
	MODEL_JOBS=$(MODEL_JOBS) python3 -m benches.model_long long-prbs $(MODEL_RUNS) doc/long_prbs.txt

bathtub: model-corners $(PLOT_READY)
	MODEL_JOBS=$(MODEL_JOBS) python3 -m benches.model_long bathtub $(MODEL_RUNS) build/bathtub doc/bathtub.txt
	$(PLOT_PYTHON) doc/plots.py bathtub build/bathtub doc

# ------------------------------------------------------------------------------
# Time step of the channel bench
# ------------------------------------------------------------------------------
# Outside CI. channel_prbs at tt with the time step of the sign-off and two
# finer ones, recorded in doc/time_step.txt with each figure's largest move.

time-step: all
	signoff sim $(CONFIG) channel_prbs -j 3 --corner tt --at ipp=20u --at ibg=10u \
	    --at time_step=2p,5p,10p --out build/time_step
	python3 -m benches.time_step build/time_step doc/time_step.txt \
	    "# channel_prbs at tt, 20 uA pp, 10 uA background, against its time step" \
	    "# Written by benches/time_step.py (make time-step) on the extracted blocks." ""
