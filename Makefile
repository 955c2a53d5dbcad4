# SAR ADC build, tables and sign-off
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/sar_adc.toml
CELL_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all rtl tables array layout ramp plots unit_capacitor pytest signoff test clean

all: rtl

rtl: build/sar_logic.spice build/logic_cosim.vvp

build/sar_logic.json: rtl/sar_logic.sv flow/synth.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth.log -c flow/synth.tcl

build/sar_logic.spice: build/sar_logic.json flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $@

# gate-level logic for the co-simulated benches; the kit's specify blocks are left out, which
# Icarus reports once a cell
build/logic_cosim.vvp: build/sar_logic.json benches/logic_cosim.v
	iverilog -gno-specify -o $@ -s logic_cosim benches/logic_cosim.v build/sar_logic.v \
		$(CELL_VERILOG)/sg13g2_stdcell.v $(CELL_VERILOG)/sg13g2_udp.v 2>build/logic_cosim.log

# the array netlist is committed; this rewrites it from its generator
array:
	$(PYTHON) spice/gen_cdac.py

layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.py spice/gen_cdac.py
	$(PYTHON) layout/cdac.py

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

ramp: rtl layout
	signoff sim $(CONFIG) ramp --corner typical

# datasheet plots and results table from the last sign-off run of $(CONFIG); RUN names that run
plots: layout
	$(PYTHON) doc/plots.py --run "$(RUN)"

# model SFDR against the unit side, from the model.json of every corner under MODEL_RUNS, made on an
# array of RECORDED_SIDE um units
MODEL_RUNS ?= build/signoff/sar_adc/spec/model
RECORDED_SIDE ?= 3.5
unit_capacitor:
	$(PYTHON) sizing/unit_capacitor.py $(MODEL_RUNS) --recorded-side $(RECORDED_SIDE)

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/cdac.toml
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
