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

.PHONY: netlists layout test typical clean logic calibration flow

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

# ------------------------------------------------------------------------------
# Calibration logic
# ------------------------------------------------------------------------------
RTL      := $(sort $(wildcard rtl/*.sv))
IVERILOG := iverilog -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale

logic: calibration flow

build/logic/%.vvp: rtl/tb/%.sv $(RTL)
	@mkdir -p build/logic
	@$(IVERILOG) -o $@ $(RTL) $<

calibration: build/logic/reset_tb.vvp build/logic/search_tb.vvp
	@vvp -n build/logic/reset_tb.vvp | grep ' = '
	@vvp -n build/logic/search_tb.vvp | grep ' = '

flow:
	@sh flow/run.sh
