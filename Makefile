# cleaneye-tia: build, tests and sign-off

PYTHON ?= python3
CELLS := $(filter-out cells/tia.spice,$(wildcard cells/*.spice))
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
DUT_NODES := in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec

GENERATED := bench/probes_stress.spice bench/probes_currents.spice bench/thermal_hold.spice bench/prbs7_data.spice bench/prbs7_stress.spice

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all rtl generated layout picture test signoff check clean

all: rtl generated layout

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

generated: $(GENERATED)

bench/probes_stress.spice bench/probes_currents.spice &: tools/probes.py cells/tia.spice $(CELLS)
	$(PYTHON) tools/probes.py --cells cells/tia.spice $(CELLS) $(STDCELLS) --nodes "$(DUT_NODES)" \
		--stress bench/probes_stress.spice --currents bench/probes_currents.spice

bench/thermal_hold.spice: tools/thermal_hold.py tools/probes.py cells/tia.spice $(CELLS)
	$(PYTHON) tools/thermal_hold.py --cells cells/tia.spice $(CELLS) $(STDCELLS) --nodes "$(DUT_NODES)" --output $@

bench/prbs7_data.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --periods 3 --start 130e-9 --amplitude 100e-6 --name prbs7_data > $@

bench/prbs7_stress.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --periods 1 --start 1e-9 --amplitude 500e-6 --name prbs7_stress > $@

layout: build/gds/itia.gds build/gds/converter.gds

build/gds/itia.gds: layout/itia.py
	mkdir -p build/gds
	klayout -zz -rd output=$@ -r layout/itia.py

build/gds/converter.gds: layout/converter.py
	mkdir -p build/gds
	klayout -zz -rd output=$@ -r layout/converter.py

# The committed pictures of the drawn blocks in doc/ are made here.
picture: layout/itia.py layout/converter.py
	mkdir -p build/gds
	klayout -zz -rd output=build/gds/itia.gds -rd png=doc/itia-layout.png -r layout/itia.py
	klayout -zz -rd output=build/gds/converter.gds -rd png=doc/converter-layout.png -r layout/converter.py

test: all
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

signoff: all
	cat signoff/pending
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build
