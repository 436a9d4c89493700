# cleaneye-tia: build, tests and sign-off

PYTHON ?= python3
CELLS := $(filter-out cells/tia.spice,$(wildcard cells/*.spice))
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
DUT_NODES := in outp outn vcc 0 vdd_logic iref code0 code1 code2 code3 code4 code5 strobe dec

# Probes and thermal holds name the devices of drawn blocks as their extraction does.
DRAWN := itia converter
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))
NETLISTS := $(EXTRACTED) cells/tia.spice $(filter-out $(addprefix cells/,$(addsuffix .spice,$(DRAWN))),$(CELLS)) $(STDCELLS)

GENERATED := generated/probes_stress.spice generated/probes_currents.spice generated/probes_resistors.spice generated/thermal_hold.spice generated/prbs7_data.spice generated/prbs7_stress.spice

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# NumPy's BLAS would start a thread a core in every test and measurement script, and CI counts
# every thread's time; one a process is plenty for these sizes.
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: all rtl generated layout picture test signoff check crossed logic model-records flow datasheet dc-levels clean

all: rtl generated layout

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv rtl/trim_sar_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/trim_sar_cosim.sv rtl/trim_sar.sv

generated: $(GENERATED)

generated/probes_stress.spice generated/probes_currents.spice generated/probes_resistors.spice &: tools/probes.py cells/tia.spice $(CELLS) $(EXTRACTED)
	$(PYTHON) tools/probes.py --cells $(NETLISTS) --nodes "$(DUT_NODES)" \
		--stress generated/probes_stress.spice --currents generated/probes_currents.spice \
		--resistors generated/probes_resistors.spice

generated/thermal_hold.spice: tools/thermal_hold.py tools/probes.py cells/tia.spice $(CELLS) $(EXTRACTED)
	$(PYTHON) tools/thermal_hold.py --cells $(NETLISTS) --nodes "$(DUT_NODES)" --output $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

generated/prbs7_data.spice: tools/prbs.py
	$(PYTHON) tools/prbs.py --periods 3 --start 130e-9 --amplitude 100e-6 --name prbs7_data > $@

generated/prbs7_stress.spice: tools/prbs.py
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

# Trim logic bench and reset test outside signoff. The bench needs a parameter file from the
# model's fit, which runs only under signoff: by default the one that
# `signoff sim signoff/tia.toml logic --corner tt` leaves in its run folder.
LOGIC_PARAMETERS ?= build/signoff/tia.sim.logic/spec/logic/tt/model.params

logic:
	tests/logic/run.sh $(LOGIC_PARAMETERS) build/logic

# Long records on the real-number model, outside CI; the results go to doc/model_records.md.
model-records: all
	$(PYTHON) tools/model_records.py

# Crossed corners, outside CI: each block's shortest testbench once at each corner of crossed/crossed.toml.
CROSSED_BENCHES := startup itia_block converter_block buffer_block dac_sweep comparator stab ac
CROSSED_CORNERS := x_ss_cold_high x_ff_hot_low x_ffmos_wcs_cold x_ffmos_wcs_hot x_ssmos_bcs_cold x_ssmos_bcs_hot

crossed: all
	rm -rf build/crossed
	$(MAKE) -k $(addprefix build/crossed/,$(addsuffix .log,$(CROSSED_BENCHES))); status=$$?; \
	grep -h "^row \|not measured\|runs failed" build/crossed/*.log; exit $$status

# One testbench a job, so that `make -j4 crossed` keeps one run folder a worker.
build/crossed/%.log:
	mkdir -p build/crossed
	status=0; for corner in $(CROSSED_CORNERS); do \
		signoff sim -j 2 crossed/crossed.toml $* --corner $$corner >> $@.part 2>&1 || status=1; \
	done; mv $@.part $@; exit $$status

# trim_sar through the kit's OpenROAD flow, as the flow bench runs it
flow:
	bash flow/run.sh

# Datasheet pictures and table of rows from the last `signoff run signoff/tia.toml`, outside CI; needs matplotlib.
datasheet:
	$(PYTHON) tools/datasheet.py build/signoff/tia/spec --config signoff/tia.toml --figures doc --table doc/rows.md --datasheet doc/datasheet.md

# DC level table of doc/dc_levels.rst from the last `signoff run signoff/tia.toml`, outside CI.
dc-levels:
	$(PYTHON) tools/dc_levels.py build/signoff/tia/spec --document doc/dc_levels.rst

clean:
	rm -rf build
