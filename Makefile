# SAR ADC build, tables and sign-off
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/sar_adc.toml

.PHONY: all rtl tables array ramp pytest signoff test clean

all: rtl

rtl: build/sar_logic.spice

build/sar_logic.json: rtl/sar_logic.sv flow/synth.tcl
	mkdir -p build
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/synth.log -c flow/synth.tcl

build/sar_logic.spice: build/sar_logic.json flow/netlist_spice.py
	$(PYTHON) flow/netlist_spice.py $< $@

# the array netlist is committed; this rewrites it from its generator
array:
	$(PYTHON) spice/gen_cdac.py

tables:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay.py

ramp: rtl
	signoff sim $(CONFIG) ramp --corner typical

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
