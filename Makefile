# naplayout-primitives

SHELL := /bin/bash
.DELETE_ON_ERROR:

# Build every cell and netlist when make is run alone
.DEFAULT_GOAL := all

PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
VENV = build/venv
PYTHON = $(VENV)/bin/python

# Cells, each from its generator in layout/
CELLS = nap_caparray nap_pair nap_ringn nap_ringp nap_pseudores nap_mirror nap_mirror_n nap_ota1 nap_ota2 nap_bias nap_prbias nap_bioamp
nap_caparray_SOURCE = layout/caparray.tcl
nap_caparray_PROC = nap::caparray
nap_pair_SOURCE = layout/pair.tcl
nap_pair_PROC = nap::pair
nap_ringn_SOURCE = layout/guardring.tcl
nap_ringn_PROC = nap::ringn
nap_ringp_SOURCE = layout/guardring.tcl
nap_ringp_PROC = nap::ringp
nap_pseudores_SOURCE = layout/pseudores.tcl
nap_pseudores_PROC = nap::pseudores
nap_mirror_SOURCE = layout/mirror.tcl
nap_mirror_PROC = nap::mirror_p
nap_mirror_n_SOURCE = layout/mirror.tcl
nap_mirror_n_PROC = nap::mirror_n
nap_ota1_SOURCE = layout/ota.tcl
nap_ota1_PROC = nap::ota1
nap_ota2_SOURCE = layout/ota.tcl
nap_ota2_PROC = nap::ota2
nap_bias_SOURCE = layout/bias.tcl
nap_bias_PROC = nap::bias
nap_prbias_SOURCE = layout/bias.tcl
nap_prbias_PROC = nap::prbias
nap_bioamp_SOURCE = layout/bioamp.tcl
nap_bioamp_PROC = nap::bioamp

GDS = $(CELLS:%=build/gds/%.gds)

# The amplifiers draw with the pair's and the mirror's routines
build/gds/nap_ota1.gds build/gds/nap_ota2.gds: layout/pair.tcl layout/mirror.tcl

# The bias cells draw with the amplifiers' routines
build/gds/nap_bias.gds build/gds/nap_prbias.gds: layout/ota.tcl layout/pair.tcl layout/mirror.tcl

# The front end draws every cell under it with their generators
build/gds/nap_bioamp.gds: layout/bias.tcl layout/ota.tcl layout/pair.tcl layout/mirror.tcl \
    layout/caparray.tcl layout/pseudores.tcl

NETLISTS = netlist/nap_caparray.spice netlist/nap_mirror.spice netlist/nap_mirror_n.spice \
    netlist/nap_pseudores.spice netlist/nap_prbias.spice
CONFIGS = primitives bioamp pump

# Expected units of the array, from the front end's capacitor table
CAPARRAY_GROUPS = XP:INP=32 XN:INN=32 XP:V2N=2 XN:V2P=2 YP:V2P=25 YN:V2N=25 YP:OUTP=2 YN:OUTN=2

.PHONY: all test check check-caparray check-pair check-rings signoff sizing crossings pdk venv clean

all: $(GDS) $(NETLISTS)

# Schematics typed out by their scripts
netlist/nap_caparray.spice: netlist/caparray.tcl
	@echo "netlist: nap_caparray"
	@tclsh $< $@

netlist/nap_mirror.spice netlist/nap_mirror_n.spice &: netlist/mirror.tcl
	@echo "netlist: nap_mirror, nap_mirror_n"
	@tclsh $< netlist

netlist/nap_pseudores.spice netlist/nap_prbias.spice &: netlist/pseudores.tcl
	@echo "netlist: nap_pseudores, nap_prbias"
	@tclsh $< netlist

pdk:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -r "$(MAGICRC)" || { echo "no Magic set-up at $(MAGICRC)"; exit 1; }

# One run folder per cell, so that make -j is safe
.SECONDEXPANSION:
build/gds/%.gds: $$($$*_SOURCE) layout/common.tcl | pdk
	@echo "layout: $*"
	@rm -rf build/run/layout/$* && mkdir -p build/run/layout/$* build/gds
	@printf '%s\n' \
	    'if {[catch {' \
	    '    source ../../../../layout/common.tcl' \
	    '    source ../../../../$($*_SOURCE)' \
	    '    nap::write_gds $* $($*_PROC) {} $*.gds' \
	    '} message]} {puts stderr $$message; exit 1}' \
	    'quit -noprompt' > build/run/layout/$*/build.tcl
	@cd build/run/layout/$* && $(MAGIC) build.tcl < /dev/null > magic.log 2>&1 \
	    || { grep -v RLIMIT magic.log | tail -n 20; exit 1; }
	@mv build/run/layout/$*/$*.gds $@

# Python tools for the project's own tests
$(VENV)/done: requirements.txt
	@echo "venv: $(VENV)"
	@python3 -m venv $(VENV)
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

venv: $(VENV)/done

# Layout checks on the built cells
check: check-caparray check-pair check-rings

check-caparray: build/gds/nap_caparray.gds | pdk
	@$(call extract,nap_caparray)
	@tclsh check/symmetry.tcl centre build/run/check/nap_caparray/nap_caparray_flat.ext 0.1 "$(CAPARRAY_GROUPS)"

check-pair: build/gds/nap_pair.gds | pdk
	@$(call extract,nap_pair)
	@tclsh check/symmetry.tcl pair build/run/check/nap_pair/nap_pair_flat.ext S 5

check-rings: build/gds/nap_pair.gds | pdk
	@rm -rf build/run/check/rings && mkdir -p build/run/check/rings
	@cd build/run/check/rings && CHECK_GDS=../../../gds/nap_pair.gds CHECK_CELL=nap_pair CHECK_NET=B \
	    $(MAGIC) ../../../../check/guardring.tcl < /dev/null

# Flat extraction of one cell into its own run folder
define extract
rm -rf build/run/check/$(1) && mkdir -p build/run/check/$(1) && \
cd build/run/check/$(1) && CHECK_GDS=../../../gds/$(1).gds CHECK_CELL=$(1) \
    $(MAGIC) ../../../../check/extract.tcl < /dev/null > magic.log 2>&1 \
    || { grep -v RLIMIT magic.log | tail -n 20; exit 1; }
endef

# Sizing of the front end from single-device runs at the slow corner
build/run/sizing/device.txt: sizing/device.sp | pdk
	@echo "sizing: single-device runs"
	@rm -rf build/run/sizing && mkdir -p build/run/sizing
	@ln -s $(PDK_ROOT)/$(PDK)/libs.tech/combined build/run/sizing/combined
	@cp sizing/device.sp build/run/sizing/
	@cd build/run/sizing && OMP_NUM_THREADS=1 ngspice -b device.sp > device.log 2>&1 \
	    || { tail -n 20 device.log; exit 1; }
	@if grep -qi 'error' build/run/sizing/device.log; then grep -i error build/run/sizing/device.log | head; exit 1; fi
	@grep -E '^(hot|cold) ' build/run/sizing/device.log > $@

sizing: build/run/sizing/device.txt
	@tclsh sizing/bioamp.tcl $< doc/sizing.rst

test: all check $(VENV)/done
	@$(PYTHON) -m pytest -q tests

signoff: all $(VENV)/done
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Run the ac bench at the crossings of the ranges, outside CI
CROSSINGS = ss_0_3v0_low ff_70_3v0_high ff_70_3v0_low

crossings:
	@rm -rf build/crossings && mkdir -p build/crossings
	@for corner in $(CROSSINGS); do \
	    echo "crossings: $$corner"; \
	    signoff sim crossings/bioamp_crossings.toml ac --corner $$corner > build/crossings/$$corner.txt 2>&1 \
	        || { cat build/crossings/$$corner.txt; exit 1; }; \
	done
	@tclsh crossings/report.tcl build/crossings "$(CROSSINGS)" doc/crossings.rst

clean:
	rm -rf build
