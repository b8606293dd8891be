# ============================================================================
# Makefile   delta-tune build, sign-off and tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dt_latch dt_driver dt_source dt_bias dt_gm dt_gm1 dt_cmamp dt_gmcore
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists cosim layout signoff test step crossings clean

all: netlists cosim layout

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

# drawn array ----------------------------------------------------------------
# Magic exits 0 after a Tcl error in batch, so the GDS is checked afresh.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/dt_array.gds

build/layout/dt_array.gds: layout/dt_array.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/dt_array.tcl > dt_array.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/dt_array.log; exit 1; }

# sign-off and tests ---------------------------------------------------------

signoff: all
	signoff run signoff/delta_tune.toml

STEP_RUN := build/signoff/delta_tune.sim.macro_step/spec/macro_step/tt/macro

step: all
	signoff sim signoff/delta_tune.toml macro_step --corner tt
	$(PYTHON) scripts/plot_step.py $(STEP_RUN)/macro_step.txt build/step_tt.png

# crossings of the ranges, outside CI -----------------------------------------

CROSS_CONFIG  := benches/crossings/crossings.toml
CROSS_BENCHES := unit startup headroom cm_loop noise trim
CROSS_CORNERS := ss_cold ff_hot_low ss_cold_low_passives ff_hot_high_passives

crossings: all
	@mkdir -p build/crossings
	@for corner in $(CROSS_CORNERS); do \
	  ( for bench in $(CROSS_BENCHES); do \
	      signoff sim $(CROSS_CONFIG) $$bench --corner $$corner --samples 0 \
	        --out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; wait
	@cat build/crossings/*.log | grep -E '^(row|[a-z_]+ [a-z_]+:)' | tee build/crossings/summary.txt

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
