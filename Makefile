# ------------------------------------------------------------------------------
# Makefile    netlists, tests and runs of the Dorcal modulator
# ------------------------------------------------------------------------------

export PDK := ihp-sg13g2

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist \
            --tcl 'set top_is_subckt 1; set undo_type memory'

MAGIC    := magic -dnull -noconsole \
            -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: netlists layout test typical crossings plots clean logic calibration flow

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@

# ------------------------------------------------------------------------------
# Drawn DAC core
# ------------------------------------------------------------------------------
layout: build/gds/dac_core.gds

build/gds/dac_core.gds: layout/dac_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) $< > build/gds/dac_core.log 2>&1 || { tail -20 build/gds/dac_core.log; exit 1; }
	@test -s $@

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test: netlists layout
	python3 -m pytest -q tests
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/dac.toml
	signoff run signoff/dorcal.toml

typical: netlists layout
	signoff sim benches/typical.toml modulator --corner tt --samples 0 --out build/typical

# The datasheet's curves: a model run at tt, and the codes of the last
# make typical, which takes about 2 hours and is not run again here.
plots: netlists layout
	signoff sim signoff/dorcal.toml model --corner tt --samples 0 --out build/plots/model
	python3 -m dorcal.plots build/plots/model/spec/model/tt build/typical/spec/modulator/tt doc/plots

# Each block bench once at every crossing, then the whole modulator at the
# hottest fast one. A failed bench does not stop the others; make fails at
# the end.
CROSSINGS      := ff_hot_low ss_hot_bcs ff_cold_wcs
BLOCK_BENCHES  := ota_loop settling quantizer dac bias

crossings: netlists layout
	@status=0; \
	for corner in $(CROSSINGS); do \
	    for bench in $(BLOCK_BENCHES); do \
	        signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench || status=1; \
	    done; \
	done; \
	signoff sim benches/crossings.toml modulator --corner ff_hot_low --samples 0 \
	    --out build/crossings/ff_hot_low/modulator || status=1; \
	exit $$status

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------
RTL      := $(sort $(wildcard rtl/*.sv))
IVERILOG := iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale

logic: calibration flow

build/logic/%.vvp: rtl/tb/%.sv rtl/tb/engine_harness.sv $(RTL)
	@mkdir -p build/logic
	@$(IVERILOG) -o $@ $(RTL) rtl/tb/engine_harness.sv $<

# The logic bench writes its code streams into build/logic/streams.
calibration: build/logic/reset_tb.vvp build/logic/search_tb.vvp build/logic/logic_tb.vvp
	@vvp -n build/logic/reset_tb.vvp | grep ' = '
	@vvp -n build/logic/search_tb.vvp | grep ' = '
	@python3 -m dorcal.logic_bench build/logic/logic_tb.vvp build/logic/streams

flow:
	@sh flow/run.sh
