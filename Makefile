# ============================================================================
# Makefile   delta-tune build, sign-off and tests
# ============================================================================

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := dt_latch dt_driver dt_source dt_bias dt_gm dt_gm1 dt_gm2 dt_cmamp dt_gmcore
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists cosim layout signoff test step crossings model model-sfdr-sweep flow datasheet-plots clean

all: netlists cosim layout model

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

# real-number model -----------------------------------------------------------
# Verilator may leave an unchanged binary alone, so it is touched for make and
# for the staleness check of delta_tune.model.

MODEL_SOURCES := model/dt_model_tb.sv model/dt_model.sv model/dt_dac_model.sv \
                 model/dt_biquad_model.sv rtl/dt_logic.sv rtl/dt_modulator.sv rtl/dt_thermometer.sv

model: build/model/dt_model

build/model/dt_model: $(MODEL_SOURCES)
	@mkdir -p build/model
	verilator --binary -j 2 --timescale 1ps/1ps --top-module dt_model_tb \
	  --Mdir build/model/obj -o ../dt_model $(MODEL_SOURCES) > build/model/build.log 2>&1 \
	  || { tail -20 build/model/build.log; exit 1; }
	@touch $@

# The parameters come from one sign-off run of the model_sfdr bench at tt.
SFDR_RUN := build/model_sfdr_sweep

model-sfdr-sweep: all
	signoff sim signoff/delta_tune.toml model_sfdr --corner tt --out $(SFDR_RUN)
	$(PYTHON) benches/model_sfdr.py --sweep 200 --report doc/model_sfdr_sweep.txt \
	  --parameters $(SFDR_RUN)/spec/model_sfdr/tt/parameters.txt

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

# logic through the stock OpenROAD flow --------------------------------------

flow:
	bash flow/run.sh build/flow

# sign-off and tests ---------------------------------------------------------

signoff: all
	signoff run signoff/delta_tune.toml

STEP_RUN := build/signoff/delta_tune.sim.macro_step/spec/macro_step/tt/macro

step: all
	signoff sim signoff/delta_tune.toml macro_step --corner tt
	$(PYTHON) scripts/plot_step.py $(STEP_RUN)/macro_step.txt build/step_tt.png

# datasheet curves from the run folders of a sign-off run ---------------------

RUNS ?= build/signoff/delta_tune/spec

ONE_TRIM_RUNS ?= build/signoff/one_trim/spec

datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(RUNS) doc --one-trim $(ONE_TRIM_RUNS)

# crossings of the ranges, outside CI -----------------------------------------

CROSS_CONFIG  := benches/crossings/crossings.toml
CROSS_BENCHES := unit startup headroom cm_loop noise trim filter_hd3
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
