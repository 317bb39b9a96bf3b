# ----------------------------------------------------------------------------
# Makefile: build, test and sign-off of Okaref
# ----------------------------------------------------------------------------

PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
export TMPDIR ?= /tmp

.PHONY: all rtl stimulus test signoff sim clean

all: rtl stimulus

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

clean:
	rm -rf build
