# ============================================================================
# Makefile   Armtank build, benches and checks
# ============================================================================

SHELL    := /bin/bash
KIT_ROOT ?= /opt/pdk
VENV     ?= build/venv
PYTHON3  ?= python3
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/armtank.toml
CORNERS  := tt ss_hot ss_cold ff_cold
KIT      := build/kit/.done
export PATH := $(abspath $(VENV))/bin:$(PATH)

# Every simulation runs on the installed kit with the varactor diode update
# (scripts/kit_overlay.sh), never on the kit as installed.
export PDK_ROOT := $(abspath build/kit)
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

L ?= 2.0n
Q ?= 10
F ?= 2.4G

.PHONY: all kit venv coil coil-check cosim counter test test-python test-rtl \
        sim typ corners check clean

all: kit cosim counter coil-check

# ----------------------------------------------------------------------------
# Kit overlay
# ----------------------------------------------------------------------------

kit: $(KIT)

$(KIT): scripts/kit_overlay.sh kit/svaricap_dsubw_vj.patch
	bash scripts/kit_overlay.sh $(KIT_ROOT) build/kit kit/svaricap_dsubw_vj.patch
	touch $@

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Coil synthesis
# ----------------------------------------------------------------------------

coil: venv
	$(PYTHON) -m coil L=$(L) Q=$(Q) F=$(F) --out spice/coil.spice

# Rebuilds the committed coil model for signoff's comparison.
coil-check: venv
	mkdir -p build/coil
	$(PYTHON) -m coil L=2.0n Q=10 F=2.4G --out build/coil/coil.spice

# ----------------------------------------------------------------------------
# Counter: d_cosim library and standard-cell netlist
# ----------------------------------------------------------------------------

cosim: build/cosim/freq_counter_cosim.so

# vlnggen names its library after the first .v source, so the wrapper is
# copied under that suffix.
build/cosim/freq_counter_cosim.so: rtl/freq_counter.sv rtl/cosim/freq_counter_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/cosim/freq_counter_cosim.sv build/cosim/freq_counter_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module freq_counter_cosim \
	    freq_counter_cosim.v ../../rtl/freq_counter.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

counter: build/counter/freq_counter.spice

build/counter/freq_counter.spice: rtl/freq_counter.sv scripts/synth_counter.tcl scripts/counter_spice.py $(VENV)/.done $(KIT)
	mkdir -p build/counter
	COUNTER_LIB=$(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	COUNTER_OUT=build/counter/freq_counter \
	TMPDIR=/tmp yosys -q -l build/counter/synth.log -c scripts/synth_counter.tcl
	$(PYTHON) scripts/counter_spice.py build/counter/freq_counter.json \
	    $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-python test-rtl

test-python: venv kit
	KIT_ROOT=$(KIT_ROOT) $(PYTHON) -m pytest -q tests

test-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/counter_boundary tests/rtl/counter_boundary_tb.sv rtl/freq_counter.sv
	vvp -n build/rtl/counter_boundary | tee build/rtl/counter_boundary.log
	grep -q '^failures = 0$$' build/rtl/counter_boundary.log

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# one bench at one corner while designing
sim: all
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

typ: all
	signoff sim $(CONFIG) coverage --corner tt
	signoff sim $(CONFIG) swing --corner tt
	signoff sim $(CONFIG) whole --corner tt
	signoff sim $(CONFIG) power --corner tt

corners: all
	for bench in coverage swing startup divide_core divide_drive whole power; do \
	    for corner in $(CORNERS); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

check: all test
	status=0; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
