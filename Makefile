# ----------------------------------------------------------------------------
# Makefile: build, test and sign-off of Okaref
# ----------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

.PHONY: all rtl stimulus model test signoff sim linearity-ends model-linearity model-spectrum logic flow clean

all: rtl stimulus layout model

# ----------------------------------------------------------------------------
# Register, synthesised to kit cells
# ----------------------------------------------------------------------------

build/rtl/typ.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/rtl
	cp $< $@

build/rtl/okaref_reg.json: rtl/okaref_reg.sv rtl/synth.ys build/rtl/typ.lib
	yosys -q -l build/rtl/synth.log -s rtl/synth.ys

build/rtl/okaref_reg.spice: build/rtl/okaref_reg.json okaref/netlist.py
	$(PYTHON) -m okaref.netlist $< $(STDCELL)/spice/sg13g2_stdcell.spice okaref_reg $@

rtl: build/rtl/okaref_reg.spice

# ----------------------------------------------------------------------------
# Bench stimulus
# ----------------------------------------------------------------------------

stimulus: okaref/stimulus.py
	$(PYTHON) -m okaref.stimulus build/stimulus

# ----------------------------------------------------------------------------
# Verilog-A model
# ----------------------------------------------------------------------------

build/model/okaref.osdi: model/okaref.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/okaref.osdi

# ----------------------------------------------------------------------------
# Core layout
# ----------------------------------------------------------------------------

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layoutplot

build/gds/okaref_core.gds: layout/okaref_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/okaref_core.py $@

layout: build/gds/okaref_core.gds

doc/layout.png: build/gds/okaref_core.gds scripts/layoutplot.py
	$(KLAYOUT_PYTHON) scripts/layoutplot.py $< $@

layoutplot: doc/layout.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	@for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "---- signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "---- signoff/pending"
	@cat signoff/pending

sim: all
	signoff sim signoff/okaref.toml function --corner tt
	$(PYTHON) scripts/plots.py transfer build/signoff/okaref.sim.function/spec/function/tt/function.txt doc/transfer.png

# ----------------------------------------------------------------------------
# Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------

RUN ?= build/signoff/okaref

.PHONY: plots

# the tt run of each bench, or its first sample; a plot without its data fails
plots:
	$(PYTHON) scripts/plots.py run $(RUN) doc

# ----------------------------------------------------------------------------
# Register bench and flow
# ----------------------------------------------------------------------------

logic: build/model/okaref.osdi
	signoff sim signoff/okaref.toml logic --corner tt

flow:
	signoff sim signoff/okaref.toml flow --corner tt

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

# DNL and INL at both ends of both trims and at the middle codes, 10 samples
linearity-ends: all
	signoff sim records/okaref.toml linearity_ends --corner tt --samples 10 --out build/records/linearity_ends -j $(or $(JOBS),2)

# every code through the model, 30 samples at each corner
model-linearity: all
	signoff sim records/okaref.toml model_linearity --corner tt,slow,fast --samples 30 --out build/records/model_linearity -j $(or $(JOBS),2)

# 8192-sample sine through the model, 10 samples
model-spectrum: all
	signoff sim records/okaref.toml model_spectrum --corner tt --samples 10 --out build/records/model_spectrum -j $(or $(JOBS),2)

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges, outside CI
# ----------------------------------------------------------------------------

CROSSINGS := slow_cold_high,slow_cold_low,fast_hot_low,fast_cold,shifter_worst,passives_high,passives_low
CROSSING_BENCHES ?= function settling current startup loop detector

.PHONY: crossings

crossings: all
	signoff sim crossings/okaref.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --out build/crossings -j $(or $(JOBS),2); \
	status=$$?; mkdir -p build/crossings; \
	$(PYTHON) crossings/table.py crossings/okaref.toml build/crossings > build/crossings/table.txt; \
	table=$$?; cat build/crossings/table.txt; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

clean:
	rm -rf build
