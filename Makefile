# ============================================================================
# Makefile   Armtank build, benches and checks
# ============================================================================

SHELL    := /bin/bash
.DELETE_ON_ERROR:
KIT_ROOT ?= /opt/pdk
VENV     ?= build/venv
PYTHON3  ?= python3
PYTHON   := $(VENV)/bin/python
CONFIG   := signoff/armtank.toml
CORNERS  := tt ss_hot ss_cold ff_cold
KIT      := build/kit/.done
export PATH := $(abspath $(VENV))/bin:$(PATH)

# Every simulation runs on the installed kit with the varactor diode update
# (kit/kit_overlay.sh), never on the kit as installed.
export PDK_ROOT := $(abspath build/kit)
STDCELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# coil target of the product
COIL_L := 1.87n
COIL_Q := 10
COIL_F := 2.4G

L ?= $(COIL_L)
Q ?= $(COIL_Q)
F ?= $(COIL_F)

.PHONY: all kit venv coil coil-check cosim counter test test-python test-rtl \
        test-counter test-model-rtl counter-bench counter-reset sim typ corners model check clean

all: kit cosim counter coil-check

# ----------------------------------------------------------------------------
# Kit overlay
# ----------------------------------------------------------------------------

kit: $(KIT)

$(KIT): kit/kit_overlay.sh kit/svaricap_dsubw_vj.patch
	bash kit/kit_overlay.sh $(KIT_ROOT) build/kit kit/svaricap_dsubw_vj.patch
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
	$(PYTHON) -m coil L=$(COIL_L) Q=$(COIL_Q) F=$(COIL_F) --out build/coil/coil.spice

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

build/counter/freq_counter.spice: rtl/freq_counter.sv flow/synth_counter.tcl flow/counter_spice.py $(VENV)/.done $(KIT)
	mkdir -p build/counter
	COUNTER_LIB=$(STDCELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	COUNTER_OUT=build/counter/freq_counter \
	TMPDIR=/tmp yosys -q -l build/counter/synth.log -c flow/synth_counter.tcl
	$(PYTHON) flow/counter_spice.py build/counter/freq_counter.json \
	    $(STDCELLS)/spice/sg13g2_stdcell.spice $@

# ----------------------------------------------------------------------------
# Counter through the stock OpenROAD flow
# ----------------------------------------------------------------------------

.PHONY: counter-flow

# Flow and timing run in build/counter_flow, from an empty folder every time.
counter-flow:
	bash flow/counter_flow.sh

# ----------------------------------------------------------------------------
# Layout: drawn core, sign-off and resimulation on the extracted netlist
# ----------------------------------------------------------------------------

PYTHON_EXE  ?= /opt/eda/bin/python3
LAYOUT_JOBS ?= 2
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT      := build/layout
RESIM       := $(LAYOUT)/resim

.PHONY: layout layout-gds layout-draw layout-signoff layout-resim layout-rules

# The core is drawn and extracted once, then checked and resimulated.
layout: layout-rules layout-signoff layout-resim

layout-signoff: layout-draw
	signoff run -j $(LAYOUT_JOBS) signoff/vco_core.toml

# The drawn core and its extraction are files made from their inputs, so a
# target on an unchanged layout starts at once. layout-gds and layout-draw
# stay as names, because the planted layout fault of signoff/vco_core.toml
# builds with make layout-draw.
layout-gds: $(LAYOUT)/vco_core.gds $(LAYOUT)/vco_core_layout.png

layout-draw: $(LAYOUT)/vco_core.extracted.spice $(LAYOUT)/vco_core_layout.png

$(LAYOUT)/svaricap.gds: layout/svaricap.py $(KIT)
	mkdir -p $(LAYOUT)
	$(PYTHON_EXE) layout/svaricap.py $@

# Magic reports script errors without an exit status, so each step checks
# that its output was written. The new drawing is finished beside the old one
# and then moved into place, so a simulation reading the old one never finds
# the file missing or half written.
$(LAYOUT)/vco_core.gds: layout/vco_core.tcl layout/extblock.py $(LAYOUT)/svaricap.gds $(KIT)
	rm -f $(LAYOUT)/vco_core.new.gds
	$(MAGIC) layout/vco_core.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	test -s $(LAYOUT)/vco_core.new.gds || { tail -20 $(LAYOUT)/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/vco_core.new.gds
	mv -f $(LAYOUT)/vco_core.new.gds $@

$(LAYOUT)/vco_core_layout.png: $(LAYOUT)/vco_core.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< $@

$(LAYOUT)/vco_core.extracted.spice: $(LAYOUT)/vco_core.gds layout/extract.tcl layout/core_extract.py \
                                    spice/vco_core.spice spice/varactor_pair.spice $(VENV)/.done $(KIT)
	rm -f $(LAYOUT)/vco_core.magic.spice $(LAYOUT)/svaricap.magic.spice
	$(MAGIC) layout/extract.tcl < /dev/null > $(LAYOUT)/extract.log 2>&1
	test -s $(LAYOUT)/vco_core.magic.spice -a -s $(LAYOUT)/svaricap.magic.spice || \
	    { tail -20 $(LAYOUT)/extract.log; exit 1; }
	$(PYTHON) layout/core_extract.py $(LAYOUT)/vco_core.magic.spice \
	    --cell $(LAYOUT)/svaricap.magic.spice -o $@.new
	mv -f $@.new $@

# Coverage and swing at tt on the extracted core against the schematic.
layout-resim: all layout-draw
	signoff sim -j $(LAYOUT_JOBS) $(CONFIG) coverage swing --corner tt --schematic --out $(RESIM).schematic \
	    > $(LAYOUT)/resim.schematic.log
	signoff sim -j $(LAYOUT_JOBS) $(CONFIG) coverage swing --corner tt --out $(RESIM).extracted \
	    > $(LAYOUT)/resim.extracted.log
	grep -h "^swing" $(LAYOUT)/resim.schematic.log $(LAYOUT)/resim.extracted.log
	$(PYTHON3) layout/band_shift.py $(RESIM).schematic/spec/coverage/tt/run.log \
	    $(RESIM).extracted/spec/coverage/tt/run.log

layout-rules: layout-gds
	$(PYTHON_EXE) layout/layout_rules.py $(LAYOUT)/vco_core.gds vco_core

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: test-python test-rtl

test-python: venv kit counter
	KIT_ROOT=$(KIT_ROOT) $(PYTHON) -m pytest -q tests

test-rtl: test-counter test-model-rtl

test-counter:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/counter_boundary tests/rtl/counter_boundary_tb.sv rtl/freq_counter.sv
	vvp -n build/rtl/counter_boundary | tee build/rtl/counter_boundary.log
	grep -q '^failures = 0$$' build/rtl/counter_boundary.log

# The model must run in both simulators that the project uses.
test-model-rtl:
	mkdir -p build/rtl
	iverilog -g2012 -I model -o build/rtl/armtank_vco tests/rtl/armtank_vco_tb.sv model/armtank_vco.sv
	vvp -n build/rtl/armtank_vco | tee build/rtl/armtank_vco.icarus.log
	grep -q '^failures = 0$$' build/rtl/armtank_vco.icarus.log
	rm -rf build/rtl/armtank_vco_verilator
	verilator --timing --binary -j 1 -Imodel --Mdir build/rtl/armtank_vco_verilator \
	    --top-module armtank_vco_tb tests/rtl/armtank_vco_tb.sv model/armtank_vco.sv \
	    > build/rtl/armtank_vco.build.log 2>&1 || { tail -20 build/rtl/armtank_vco.build.log; exit 1; }
	build/rtl/armtank_vco_verilator/Varmtank_vco_tb | tee build/rtl/armtank_vco.verilator.log
	grep -q '^failures = 0$$' build/rtl/armtank_vco.verilator.log

# The counter's own bench around the VCO model, and its reset test. signoff
# runs the same commands as the rows logic_bench and logic_reset.
counter-bench:
	bash benches/rtl_bench.sh verilator counter_bench failures tests/rtl/counter_bench_tb.sv \
	    model/armtank_vco.sv rtl/freq_counter.sv -- -Imodel
	grep -q '^failures = 0$$' build/rtl/counter_bench.log

counter-reset:
	bash benches/rtl_bench.sh icarus counter_reset unknown_outputs tests/rtl/counter_reset_tb.sv \
	    rtl/freq_counter.sv
	grep -q '^unknown_outputs = 0$$' build/rtl/counter_reset.log

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# one bench at one corner while designing
sim: all layout-draw
	@test -n "$(BENCH)" || { echo "usage: make sim BENCH=name [CORNER=tt]"; exit 1; }
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# The four benches of typ run side by side, each into its own log and
# folder under build/typ. A line is printed as each starts and ends, and the
# target fails if any of them fails.
TYP         := build/typ
TYP_BENCHES := coverage swing whole power

typ: all layout-draw
	rm -rf $(TYP) && mkdir -p $(TYP)
	@for bench in $(TYP_BENCHES); do \
	    ( start=$$(date +%s); \
	      echo "typ: $$bench started at $$(date -u '+%H:%M:%S UTC'), log $(TYP)/$$bench.log"; \
	      signoff sim $(CONFIG) $$bench --corner tt --out $(TYP)/$$bench > $(TYP)/$$bench.log 2>&1; \
	      status=$$?; \
	      echo "typ: $$bench ended after $$(( $$(date +%s) - start )) s, exit $$status"; \
	      echo $$status > $(TYP)/$$bench.status ) & \
	done; \
	wait; \
	status=0; \
	for bench in $(TYP_BENCHES); do \
	    grep -h "^row " $(TYP)/$$bench.log; \
	    [ "$$(cat $(TYP)/$$bench.status 2>/dev/null)" = 0 ] || { echo "typ: $$bench failed"; status=1; }; \
	done; \
	exit $$status

corners: all layout-draw
	for bench in coverage swing startup divide_core divide_drive whole power; do \
	    for corner in $(CORNERS); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	    done; \
	done

# ----------------------------------------------------------------------------
# Production test: count of one band, or the dead-tank screen
# ----------------------------------------------------------------------------

.PHONY: ate

# The band is checked before anything is built or run.
ate:
	@if [ -n "$(SCREEN)" ]; then \
	    [ "$(SCREEN)" = 1 ] || { echo "error: SCREEN must be 1 (make ate SCREEN=1)"; exit 1; }; \
	else \
	    echo "$(BAND)" | grep -qx '[0-7]' || \
	        { echo "error: BAND must be one of 0 to 7 (make ate BAND=5, or make ate SCREEN=1)"; exit 1; }; \
	fi
	$(MAKE) --no-print-directory all layout-draw
	$(PYTHON3) ate/ate.py $(if $(SCREEN),--screen,--band $(BAND))

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

# The model bench fits the model at tt on the extracted core; its fit file is
# then written into the committed table, with the run that made it.
MODEL_RUN   := build/model
MODEL_TABLE := model/armtank_vco_table.svh

model: all layout-draw
	set -o pipefail; signoff sim $(CONFIG) model --corner tt --out $(MODEL_RUN) | tee build/model.log
	$(PYTHON) model/model_fit.py $(MODEL_RUN)/spec/model/tt/model_fits.csv --out $(MODEL_TABLE) \
	    --source "Command    make model (signoff sim $(CONFIG) model --corner tt)" \
	    --source "Run        $$(date -u '+%Y-%m-%d %H:%M UTC'), commit $$(git describe --always --dirty), extracted core"
	grep -h "^| model\|^| adjacent" $(MODEL_RUN)/spec/table.md

# ----------------------------------------------------------------------------
# Power: macro and counter as transistors in one transient, outside CI
# ----------------------------------------------------------------------------

.PHONY: power-full

# The single run takes about half an hour, so CI judges power on the power
# bench's two shorter runs; this target runs both and prints them together.
power-full: all layout-draw
	mkdir -p build/power_full
	set -o pipefail; signoff sim -j 2 benches/power_full.toml power_full power --corner tt --out build/power_full/run \
	    | tee build/power_full/run.log
	grep -h "^power" build/power_full/run.log

# ----------------------------------------------------------------------------
# Mismatch and crossings, outside CI
# ----------------------------------------------------------------------------

# signoff runs up to -j simulations of one command side by side, and every
# ngspice run is one thread, so the commands below run one after another.
SIM_JOBS         ?= 3
MC_CONFIG        := benches/mc.toml
CROSSINGS_CONFIG := benches/crossings.toml
CROSSINGS        := ss_cold ss_cold_highv ff_hot_lowv ss_hot_fastpass \
                    ss_cold_fastpass ff_cold_slowpass ff_hot_slowpass
CROSSINGS_WHOLE  := ff_hot_lowv
CROSSINGS_BANK   := ff_cold_highcap ss_cold_lowcap ss_cold_fastpass

.PHONY: mc crossings

# A failed command is logged and the next one still runs, so every run is
# recorded; the target fails at the end.
mc: all
	mkdir -p build/mc
	status=0; \
	for run in "divide_drive ss_hot,ss_cold 100" \
	           "divide_band ss_hot 30" \
	           "startup ss_cold 30" \
	           "whole tt 10"; do \
	    set -- $$run; \
	    command="signoff sim -j $(SIM_JOBS) $(MC_CONFIG) $$1 --corner $$2 --samples $$3"; \
	    { echo "# $$(date -u '+%Y-%m-%d %H:%M UTC')  $$command"; \
	      $$command 2>&1; echo "# exit $$?"; } | tee build/mc/$$1.log; \
	    grep -q '^# exit 0$$' build/mc/$$1.log || status=1; \
	    cp build/signoff/mc.sim.$$1/spec/values.csv build/mc/$$1.values.csv || status=1; \
	done; \
	exit $$status

# The bank's own corners left CI, so stress, band_step and coverage run there
# on the drawn core, and this target is run again whenever the bank or the
# tank wiring changes.
crossings: all layout-draw
	mkdir -p build/crossings
	status=0; \
	corners=$$(echo $(CROSSINGS) | tr ' ' ','); \
	bank=$$(echo $(CROSSINGS_BANK) | tr ' ' ','); \
	both=$$(echo $(sort $(CROSSINGS) $(CROSSINGS_BANK)) | tr ' ' ','); \
	for run in "swing $$corners" "startup $$corners" "band_step $$both" \
	           "divide_drive $$corners" "whole $(CROSSINGS_WHOLE)" \
	           "stress $$bank" "coverage $$bank"; do \
	    set -- $$run; \
	    command="signoff sim -j $(SIM_JOBS) $(CROSSINGS_CONFIG) $$1 --corner $$2 --samples 0"; \
	    { echo "# $$(date -u '+%Y-%m-%d %H:%M UTC')  $$command"; \
	      $$command 2>&1; echo "# exit $$?"; } | tee build/crossings/$$1.log; \
	    grep -q '^# exit 0$$' build/crossings/$$1.log || status=1; \
	done; \
	exit $$status

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------

DATASHEET        := build/datasheet
DATASHEET_JOBS   ?= 4
DATASHEET_CONFIG := benches/datasheet.toml

.PHONY: datasheet

# Each run is logged with its command, commit, start, end and exit status,
# which the generator writes beside every figure. The short runs go first, two at a
# time on half the cores each, so a broken deck stops the target early.
datasheet: all layout-draw
	rm -rf $(DATASHEET) && mkdir -p $(DATASHEET)
	half=$$(( ($(DATASHEET_JOBS) + 1) / 2 )); \
	run() { name=$$1; shift; \
	    { echo "# command  $$*"; echo "# commit   $$(git describe --always --dirty)"; \
	      echo "# start    $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	      "$$@" 2>&1; status=$$?; \
	      echo "# end      $$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	      echo "# exit     $$status"; } > $(DATASHEET)/$$name.log; \
	    tail -n 4 $(DATASHEET)/$$name.log; test "$$status" = 0; }; \
	run typical signoff sim -j $$half $(CONFIG) swing startup --corner tt --out $(DATASHEET)/typical & typical=$$!; \
	run core signoff run -j $$half signoff/vco_core.toml --out $(DATASHEET)/core & core=$$!; \
	wait $$typical; typical=$$?; wait $$core; core=$$?; \
	test $$typical = 0 -a $$core = 0 && \
	run extra signoff sim -j $(DATASHEET_JOBS) $(DATASHEET_CONFIG) tuning startup_wave pushing --out $(DATASHEET)/extra && \
	run rows signoff sim -j $(DATASHEET_JOBS) $(CONFIG) coverage swing startup whole band_step power noise stress \
	    --out $(DATASHEET)/rows && \
	run model signoff sim -j 1 $(CONFIG) model --corner tt --out $(DATASHEET)/model
	PYTHONPATH=doc $(PYTHON) -m datasheet --runs $(DATASHEET) --out doc

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# The configurations run side by side, each into its own log, which is
# printed whole once every run has ended.
check: all test layout-draw layout-rules
	mkdir -p build/check
	status=0; names=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    name=$$(basename $$config .toml); names="$$names $$name"; \
	    { signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; \
	wait; \
	for name in $$names; do \
	    cat build/check/$$name.log; echo; \
	    [ "$$(cat build/check/$$name.status)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
