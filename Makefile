# Sarto: build both libraries from source, test, and sign off.

PYTHON ?= .venv/bin/python
JOBS ?= 4
TEMPLATES := s t

export PYTHONPATH := $(CURDIR)
export OMP_NUM_THREADS := 1

SETUP := .venv/.sarto-setup
TIMED = /usr/bin/time -f "time of $@: %e s wall, %U s user, %S s system"
# The same inside a loop over templates, naming the template
TIMED_EACH = /usr/bin/time -f "time of $@ $$template: %e s wall, %U s user, %S s system"
# The same for a part named in the call
TIMED_AS = /usr/bin/time -f "time of $(1): %e s wall, %U s user, %S s system"

# Every cell of cells/cells.toml is built and characterised on every template; the sign-off
# configurations list the same cells, which tests/test_cell_lists.py holds.

# Liberty at every corner of the template's sign-off configuration, from the netlists that
# signoff extract writes, and the Verilog again with specify delays from the tt Liberty
CHARACTERISE = $(PYTHON) -m sarto.characterisation.characterise --config signoff/sarto_$*.toml \
	--cells-file cells/cells.toml --prefix sarto_$*__ --library sarto_$* --lef 'build/$*/lef/{cell}.lef' \
	--out build/$*/lib --run build/$*/characterise --verilog 'build/$*/verilog/{cell}.v' --template $* \
	--jobs $(JOBS)

# HD_REF: the kit cells of cells/kit_cells.toml (xor2_4, xnor2_4 and xor3_4) through our
# characteriser on their extracted layout, at our own index points for their drive. One more slew
# point at 1 ns, because xor3_4's tables bend between 0.65 and 1.5 ns, where sign-off checks these
# tables between points.
KIT_HD = $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
HD_REF_SLEWS := 0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.0 1.5

# The block on each template, and on the kit's cells as a reference
BLOCKS := $(TEMPLATES:%=block-%) block-hd

.PHONY: all setup lib block $(BLOCKS) layout views access-report tracks-report datasheets test test-sizer sizing levenberg sizing-report sizing-check check signoff clean $(TEMPLATES:%=lib-%) $(TEMPLATES:%=layout-%)

all: lib block

.PHONY: lib-hd_ref hd_ref-report

# Venvs and packages; tools/setup.sh is safe to run again.
setup: $(SETUP)

$(SETUP): tools/setup.sh pyproject.toml
	tools/setup.sh
	touch $@

lib: $(TEMPLATES:%=lib-%)

# Layout, CDL, LEF and Verilog without timing, for fault builds that only need the layout
layout: $(TEMPLATES:%=layout-%)

$(TEMPLATES:%=layout-%): layout-%: $(SETUP)
	$(TIMED) $(PYTHON) -m sarto.build --template $* --jobs $(JOBS)

$(TEMPLATES:%=lib-%): lib-%: layout-%
	$(call TIMED_AS,characterise-$*) $(CHARACTERISE)

# HD_REF: Liberty of the kit cells, and the characterisation report from the last sign-off run
lib-hd_ref: $(SETUP)
	$(call TIMED_AS,characterise-hd_ref) $(PYTHON) -m sarto.characterisation.characterise --config signoff/hd_ref.toml \
	  --cells-file cells/kit_cells.toml --prefix sky130_fd_sc_hd__ --library hd_ref \
	  --lef $(KIT_HD)/lef/sky130_fd_sc_hd.lef --out build/hd_ref/lib --run build/hd_ref/characterise \
	  --slews $(HD_REF_SLEWS) --jobs $(JOBS)

hd_ref-report: $(SETUP)
	$(PYTHON) -m sarto.characterisation.reference_report --signoff build/signoff/hd_ref --hd-ref-lib build/hd_ref/lib \
	  --kit-lib $(KIT_HD)/lib --s-lib build/s/lib --t-lib build/t/lib --out doc/characterisation_report.rst

# BLOCK
# The syndrome generator of the (72,64) code on the row cells of one library: Yosys maps it and
# proves the netlist equal to the model, OpenROAD places and routes it, and KLayout streams the
# GDS with the cells' own GDS merged in. Each library has its own run folder in $(BLOCK_FOLDER),
# emptied first, so that a failed run leaves no database or GDS of an earlier one. The libraries
# are our templates and hd, the kit's own cells through the same recipe as a reference run.
BLOCK_TOP := syndrome
BLOCK_RTL := block/syndrome/syndrome.v
BLOCK_MODEL := block/syndrome/syndrome_model.v
BLOCK_INCLUDE := block/syndrome
BLOCK_FOLDER := build/block
BLOCK_UTILISATION := 70
BLOCK_SEED := 42
BLOCK_ROUTE_ITERATIONS := 64
# tapcell's distance: taps 2 x 14 um apart in a row and offset by 14 um in the next, so that every
# cell lies within 14 um of a tap, inside sign-off's 15 um
BLOCK_TAP_DISTANCE := 14
# Sites of placement padding on each side of every cell
BLOCK_PADDING := 0
KIT_TECH_LEF = $(KIT_HD)/techlef/sky130_fd_sc_hd__nom.tlef
KIT_TRACKS = $$PDK_ROOT/sky130A/libs.tech/openlane/sky130_fd_sc_hd/tracks.info

# The site, its LEF and the met1 rail width of each template (tech/templates/<template>.toml)
SITE_s := unithd
SITE_t := sarto_t
SITE_LEF_s :=
SITE_LEF_t := build/t/tlef/sarto_t.tlef
RAIL_WIDTH_s := 0.48
RAIL_WIDTH_t := 0.48

# Cells and views of each library. The LEF, model and GDS settings are shell patterns, which
# the recipe expands.
LIBERTY_s := build/s/lib/sarto_s__tt_025C_1v80.lib
LIBERTY_t := build/t/lib/sarto_t__tt_025C_1v80.lib
CELL_PREFIX_s := sarto_s__
CELL_PREFIX_t := sarto_t__
TIE_CELL_s := sarto_s__tie
TIE_CELL_t := sarto_t__tie
TAP_CELL_s := sarto_s__tap
TAP_CELL_t := sarto_t__tap
FILL_CELLS_s := sarto_s__tap
FILL_CELLS_t := sarto_t__tap
CELL_LEFS_s := build/s/lef/*.lef
CELL_LEFS_t := build/t/lef/*.lef
CELL_MODELS_s := build/s/verilog/*.v
CELL_MODELS_t := build/t/verilog/*.v
CELL_GDS_s := build/s/gds/*.gds
CELL_GDS_t := build/t/gds/*.gds

# The kit's cells. Yosys cannot read the kit's Verilog models (pullups and UDPs), so the proof
# builds each cell from the function in its Liberty.
SITE_hd := unithd
SITE_LEF_hd :=
RAIL_WIDTH_hd := 0.48
LIBERTY_hd := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_PREFIX_hd := sky130_fd_sc_hd__
TIE_CELL_hd := sky130_fd_sc_hd__conb_1
TAP_CELL_hd := sky130_fd_sc_hd__tapvpwrvgnd_1
FILL_CELLS_hd := sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1
CELL_LEFS_hd := $(KIT_HD)/lef/sky130_fd_sc_hd.lef
CELL_MODELS_hd := $(LIBERTY_hd)
CELL_GDS_hd := $(KIT_HD)/gds/sky130_fd_sc_hd.gds

block: $(TEMPLATES:%=block-%)

$(BLOCKS): block-%: $(SETUP)
	rm -rf $(BLOCK_FOLDER)/$*
	mkdir -p $(BLOCK_FOLDER)/$*
	$(call TIMED_AS,synthesis-$*) env TMPDIR=/tmp BLOCK_TOP=$(BLOCK_TOP) BLOCK_RTL="$(BLOCK_RTL)" \
	  BLOCK_INCLUDE=$(BLOCK_INCLUDE) LIBERTY=$(LIBERTY_$*) \
	  CELL_XOR2=$(CELL_PREFIX_$*)xor2_4 CELL_XNOR2=$(CELL_PREFIX_$*)xnor2_4 CELL_INV=$(CELL_PREFIX_$*)inv_4 \
	  CELL_TIE=$(TIE_CELL_$*) BLOCK_NETLIST=$(BLOCK_FOLDER)/$*/synth.v \
	  yosys -q -l $(BLOCK_FOLDER)/$*/synth.log -c block/synth.tcl
	$(call TIMED_AS,proof-$*) env TMPDIR=/tmp BLOCK_TOP=$(BLOCK_TOP) BLOCK_NETLIST=$(BLOCK_FOLDER)/$*/synth.v \
	  CELL_MODELS="$$(ls $(CELL_MODELS_$*))" MODEL_TOP=$(BLOCK_TOP)_model BLOCK_MODEL="$(BLOCK_MODEL)" \
	  BLOCK_INCLUDE=$(BLOCK_INCLUDE) yosys -q -w 'Replacing floating point parameter' -l $(BLOCK_FOLDER)/$*/proof.log -c block/equiv.tcl
	$(call TIMED_AS,placement-$*) env BLOCK_TOP=$(BLOCK_TOP) BLOCK_NETLIST=$(BLOCK_FOLDER)/$*/synth.v \
	  BLOCK_RUN=$(BLOCK_FOLDER)/$* TECH_LEF=$(KIT_TECH_LEF) CELL_LEFS="$(SITE_LEF_$*) $$(ls $(CELL_LEFS_$*))" \
	  LIBERTY=$(LIBERTY_$*) SITE=$(SITE_$*) TAP_CELL=$(TAP_CELL_$*) \
	  FILL_CELLS="$(FILL_CELLS_$*)" RAIL_WIDTH=$(RAIL_WIDTH_$*) UTILISATION=$(BLOCK_UTILISATION) \
	  TAP_DISTANCE=$(BLOCK_TAP_DISTANCE) PADDING=$(BLOCK_PADDING) TRACKS=$(KIT_TRACKS) \
	  openroad -exit -no_init -threads 1 -log $(BLOCK_FOLDER)/$*/place.log block/place.tcl > /dev/null
	$(call TIMED_AS,routing-$*) env BLOCK_RUN=$(BLOCK_FOLDER)/$* SEED=$(BLOCK_SEED) \
	  ROUTE_ITERATIONS=$(BLOCK_ROUTE_ITERATIONS) \
	  openroad -exit -no_init -threads 1 -log $(BLOCK_FOLDER)/$*/route.log block/route.tcl > /dev/null
	$(call TIMED_AS,gds-$*) $$PYTHON_EXE block/stream.py --def $(BLOCK_FOLDER)/$*/final.def --top $(BLOCK_TOP) \
	  --tech-lef $(KIT_TECH_LEF) --lef $(SITE_LEF_$*) $(CELL_LEFS_$*) --gds $(CELL_GDS_$*) \
	  --map block/sky130_def.map --out $(BLOCK_FOLDER)/$*/final.gds
	$(PYTHON) -m sarto.block.router_log $(BLOCK_FOLDER)/$*/route.log

# Copy the built views over the committed ones, with the build record; sign-off holds them
# equal. Nothing is copied unless every template's build holds every cell, clean in Magic's DRC.
views: lib
	$(PYTHON) -m sarto.views.copy --template $(TEMPLATES)
	$(MAKE) access-report
	$(MAKE) tracks-report
	$(MAKE) datasheets

# S, T and the kit's XOR cells side by side, from the committed LEF.
access-report: $(SETUP)
	$(PYTHON) -m sarto.access.compare --s-lef lib/sarto_s/lef/*.lef --t-lef lib/sarto_t/lef/*.lef \
	  --kit-lef $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  --kit-cells sky130_fd_sc_hd__xor2_4 sky130_fd_sc_hd__xnor2_4 \
	  --s-build lib/sarto_s/build.toml --t-build lib/sarto_t/build.toml --out doc/pin_access_s_t.rst

# The met1 tracks that each cell leaves open on S and T, beside the kit's cells of the same
# function, from the committed LEF.
tracks-report: $(SETUP)
	$(PYTHON) -m sarto.access.tracks --s-lef lib/sarto_s/lef/*.lef --t-lef lib/sarto_t/lef/*.lef \
	  --kit-lef $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  --kit-cells sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__conb_1 sky130_fd_sc_hd__tapvpwrvgnd_1 \
	    sky130_fd_sc_hd__xnor2_4 sky130_fd_sc_hd__xor2_4 --out doc/met1_tracks.rst

# One datasheet per cell, S beside T and the kit, from the committed Liberty and LEF.
datasheets: $(SETUP)
	$(PYTHON) -m sarto.views.datasheet --s-lib lib/sarto_s/lib/*.lib --t-lib lib/sarto_t/lib/*.lib \
	  --s-lef lib/sarto_s/lef/*.lef --t-lef lib/sarto_t/lef/*.lef \
	  --kit-lib $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	    $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
	  --kit-lef $$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef \
	  --kit-cells sky130_fd_sc_hd__xor2_4 sky130_fd_sc_hd__xnor2_4 --cells cells/cells.toml \
	  --corners tt_025C_1v80 ss_100C_1v60 --slew 0.122474 --load 0.0104785 --out doc/datasheets

test: lib
	$(TIMED) $(PYTHON) -m pytest -q tests

# The sizer's own tests, which the sizer_least_delay fault runs alone.
test-sizer: $(SETUP)
	$(PYTHON) -m pytest -q tests/test_stages.py tests/test_effort.py tests/test_spice_measurements.py tests/test_levenberg.py

# Logical-effort sweep of the central cells: rewrites sizes/<template>/, the
# record beside them, doc/sizing_<template>.rst and the side-by-side
# doc/sizing_s_t.rst, then the Levenberg-Marquardt study and the views.
sizing: $(SETUP)
	for template in $(TEMPLATES); do \
	  $(TIMED_EACH) $(PYTHON) -m sarto.sizing.sizer sweep --template $$template --jobs $(JOBS) || exit 1; \
	done
	$(PYTHON) -m sarto.sizing.sizer compare --template $(TEMPLATES)
	$(MAKE) levenberg

# The study's report of every template side by side: doc/levenberg_s_t.rst
LEVENBERG_REPORT = doc/levenberg_$(firstword $(TEMPLATES))$(foreach template,$(wordlist 2,9,$(TEMPLATES)),_$(template)).rst

# The Levenberg-Marquardt study on the committed sweep records: rewrites
# sizes/<template>/levenberg.toml, the sizes files where the fit wins and
# doc/levenberg_s_t.rst, then the committed views.
levenberg: $(SETUP)
	for template in $(TEMPLATES); do \
	  $(TIMED_EACH) $(PYTHON) -m sarto.sizing.levenberg_record run --template $$template --jobs $(JOBS) || exit 1; \
	done
	$(PYTHON) -m sarto.sizing.levenberg_report --template $(TEMPLATES) --out $(LEVENBERG_REPORT)
	$(MAKE) views

# The reports again from the committed records, without a sweep.
sizing-report: $(SETUP)
	for template in $(TEMPLATES); do \
	  $(PYTHON) -m sarto.sizing.sizer report --template $$template || exit 1; \
	done
	$(PYTHON) -m sarto.sizing.sizer compare --template $(TEMPLATES)
	$(PYTHON) -m sarto.sizing.levenberg_report --template $(TEMPLATES) --out $(LEVENBERG_REPORT)

# Each committed sizing point, and each fit at a committed delay, simulated
# again; fails when a record's inputs changed, when a sizes file leaves the
# committed widths, or when a delay, input capacitance or energy moved.
sizing-check: $(SETUP)
	status=0; \
	for template in $(TEMPLATES); do \
	  $(TIMED_EACH) $(PYTHON) -m sarto.sizing.sizer check --template $$template --jobs $(JOBS) || status=1; \
	  $(call TIMED_AS,sizing-check levenberg $$template) $(PYTHON) -m sarto.sizing.levenberg_record check \
	    --template $$template --jobs $(JOBS) || status=1; \
	done; \
	exit $$status

# Every configuration runs, whatever the one before gave.
signoff: lib
	status=0; \
	for template in $(TEMPLATES); do \
	  $(TIMED_EACH) signoff run signoff/sarto_$$template.toml || status=1; \
	done; \
	$(MAKE) -o $(SETUP) lib-hd_ref || status=1; \
	$(call TIMED_AS,signoff-hd_ref) signoff run signoff/hd_ref.toml || status=1; \
	exit $$status

# Every part whose inputs exist runs, whatever the ones before gave, and a summary of the parts
# and of each configuration's SIGNOFF line comes last.
check: $(SETUP)
	MAKE="$(MAKE)" PYTHON="$(PYTHON)" JOBS="$(JOBS)" TEMPLATES="$(TEMPLATES)" tools/check.sh

clean:
	rm -rf build
