# ============================================================================
# Makefile   delta-tune build, sign-off and tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dt_latch dt_driver dt_source dt_bias dt_gm dt_gm1 dt_cmamp dt_gmcore
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists cosim signoff test step clean

all: netlists cosim

# xschem netlists ------------------------------------------------------------
# xschem exits 1 without a netlist where HOME has no .xschem, so make it first.

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ && grep -q '^\.subckt $*' $@

netlists: $(NETLISTS)

# RTL for d_cosim ------------------------------------------------------------

cosim:
	bash scripts/build_cosim.sh

# sign-off and tests ---------------------------------------------------------

signoff: all
	signoff run signoff/delta_tune.toml

STEP_RUN := build/signoff/delta_tune.sim.macro_step/spec/macro_step/tt/macro

step: all
	signoff sim signoff/delta_tune.toml macro_step --corner tt
	$(PYTHON) scripts/plot_step.py $(STEP_RUN)/macro_step.txt build/step_tt.png

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
