NGSPICE        ?= ngspice
NGSPICE_SHARE  ?= /usr/local/share/ngspice
VLNGGEN        := $(NGSPICE_SHARE)/scripts/vlnggen

BUILD          := build
COSIM          := altzin_cal_cosim
COSIM_SOURCES  := rtl/$(COSIM).v rtl/altzin_cal.sv
COSIM_WORK     := $(BUILD)/vlnggen

# Keep compiler flags from the environment out of the Verilator makefiles,
# which would otherwise pick up host-specific options such as -march=native.
unexport CFLAGS CXXFLAGS CPPFLAGS LDFLAGS LDLIBS OPT USER_CPPFLAGS USER_LDFLAGS USER_LDLIBS OBJCACHE

.PHONY: build setup test proof flow signoff layout robust crossed model-records datasheet clean

PYTHON         ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT_PATH   ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORNER         ?= typical
JOBS           ?= $(shell nproc)

build: $(BUILD)/$(COSIM).so

setup:
	$(PYTHON) -m pip install numpy scipy pytest matplotlib

test:
	$(PYTHON) -m pytest -q tests

# The drawn core; every run of signoff/altzin.toml simulates its extraction
layout: $(BUILD)/altzin_core.gds

$(BUILD)/altzin_core.gds: layout/altzin_core.py
	mkdir -p $(BUILD)
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT_PYTHON) layout/altzin_core.py $@

# One bench at one corner, while designing
proof: build layout
	signoff sim signoff/altzin.toml proof --corner $(CORNER) --out $(BUILD)/proof-$(CORNER) -j 1

# The stock OpenROAD flow on altzin_cal, with its figures
flow:
	bash flow/run.sh $(BUILD)/flow

# The core's configuration (DRC, LVS, extraction, its capacitance row) runs beside
# the whole design's, which simulates the same extraction; its output follows. Both
# run to the end, and the exit status is the worse.
signoff: build layout
	mkdir -p $(BUILD)
	status=0; \
	signoff run signoff/altzin_core.toml -j 1 > $(BUILD)/signoff-core.log 2>&1 & core=$$!; \
	signoff run signoff/altzin.toml -j $(JOBS) || status=1; \
	wait $$core || status=1; \
	cat $(BUILD)/signoff-core.log; \
	exit $$status

# Whole-circuit proofs outside CI: the crossed corners, EN at eight points of a
# CLK period, five bridge-offset pairs and a plain PULSE clock. The printout,
# failures too, goes to robust/proof_sweep.txt for committing.
robust: build layout
	JOBS=$(JOBS) robust/sweep.sh

# Each block's short bench at the crossed corners, outside CI
CROSSED        := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs
SHORT_BENCHES  := startup clkgen dac vgbias polarity loop noise vgdc zin

crossed: build layout
	-signoff sim robust/crossed.toml $(SHORT_BENCHES) --corner $(CROSSED) --samples 0 --out $(BUILD)/crossed -j $(JOBS) > $(BUILD)/crossed.txt 2>&1
	-signoff sim robust/crossed.toml comp --corner $(CROSSED) --samples 3 --out $(BUILD)/crossed-comp -j $(JOBS) > $(BUILD)/crossed-comp.txt 2>&1
	cat $(BUILD)/crossed.txt $(BUILD)/crossed-comp.txt > robust/benches_crossed.txt

# The model bench at the three corners, outside CI, with each corner's offset
# sweep and loading table, into model/records/.
model-records: build layout
	model/records.sh

# The datasheet's curves, outside CI: impedance and noise from the benches at the
# corners, and the model's committed records, into doc/datasheet_*.png
datasheet: build layout
	signoff sim signoff/altzin.toml zin noise --corner typical,slow_cold,fast_hot --samples 0 --out $(BUILD)/datasheet/locked -j $(JOBS)
	signoff sim robust/crossed.toml zin --corner $(CROSSED) --samples 0 --out $(BUILD)/datasheet/crossed -j $(JOBS)
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/datasheet model/records doc

# Run vlnggen in its own empty folder, because it refuses to run beside a
# stray inputs.h. It names the library after the first .v argument, so the
# wrapper goes first.
$(BUILD)/$(COSIM).so: $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) -b -- $(VLNGGEN) $(addprefix ../../,$(COSIM_SOURCES)) --top-module $(COSIM) -j 1
	test -s $(COSIM_WORK)/$(COSIM).so
	mv $(COSIM_WORK)/$(COSIM).so $@

clean:
	rm -rf $(COSIM_WORK) $(BUILD)/$(COSIM).so
