# tapir build: netlists, sequencer, checks
SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
export PDK := ihp-sg13g2
PYTHON ?= python3

LEAF_CELLS := tapir_bias tapir_mirror tapir_switch tapir_splitpath tapir_schmitt
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLIST_DIR ?= netlist

need = $(if $(shell command -v $(1)),,$(error $(1) is not on PATH; $(2)))
need_file = $(if $(wildcard $(1)),,$(error $(1) is missing; $(2)))

.PHONY: build/netlist all netlists rtl check test signoff convert crossings setup clean tools layout layout-rules layout-match layout-picture schematic-pictures trigger mismatch100 flow flow-picture datasheet

all: build/netlist rtl layout

tools:
	$(call need,xschem,install xschem)
	$(call need,ngspice,install ngspice 45)
	$(call need,iverilog,install Icarus Verilog)
	$(call need,signoff,install the signoff command)
	$(call need_file,$(XSCHEMRC),set PDK_ROOT to the folder that holds ihp-sg13g2)

# Leaf cells
# xschem writes the schematic's absolute path into each netlist, so that line is dropped
# to keep a netlist built in one folder equal to one built in another.
netlists:
	$(MAKE) --no-print-directory NETLIST_DIR=netlist $(LEAF_CELLS:%=netlist/%.spice)

build/netlist:
	$(MAKE) --no-print-directory NETLIST_DIR=build/netlist $(LEAF_CELLS:%=build/netlist/%.spice)

$(NETLIST_DIR)/%.spice: xschem/%.sch
	$(call need,xschem,install xschem)
	$(call need_file,$(XSCHEMRC),set PDK_ROOT to the folder that holds ihp-sg13g2)
	mkdir -p build/xschem/$* $(NETLIST_DIR) "$${HOME:?}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem/$* $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	test -s build/xschem/$*/$*.spice || { echo "xschem wrote no netlist for $<"; exit 1; }
	{ echo "* $*: made by make netlists from $< (xschem); do not edit"; \
	  grep -v '^\*\* sch_path:' build/xschem/$*/$*.spice; } > $@

# Pictures of the leaf cells in doc/schematics
# xschem leaves a simulations folder where it runs, so it runs in build/. rsvg-convert writes
# full colour, so ImageMagick cuts each picture to 16 colours to keep the files small.
PICTURE_ZOOM := 1.4

schematic-pictures: $(LEAF_CELLS:%=doc/schematics/%.png)

doc/schematics/%.png: xschem/%.sch xschem/picture.tcl
	$(call need,xschem,install xschem)
	$(call need,rsvg-convert,install librsvg2-bin)
	$(call need,magick,install ImageMagick 7)
	$(call need_file,$(XSCHEMRC),set PDK_ROOT to the folder that holds ihp-sg13g2)
	mkdir -p build/pictures doc/schematics "$${HOME:?}/.xschem"
	rm -f build/pictures/$*.svg
	cd build/pictures && xschem -x -q --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; source $(CURDIR)/xschem/picture.tcl' \
	  --command 'write_picture $(CURDIR)/build/pictures/$*.svg' $(CURDIR)/$< > $*.log 2>&1 || { cat $*.log; exit 1; }
	test -s build/pictures/$*.svg || { echo "xschem wrote no picture of $<"; exit 1; }
	rsvg-convert --zoom $(PICTURE_ZOOM) --background-color white build/pictures/$*.svg -o build/pictures/$*.png
	magick build/pictures/$*.png +dither -colors 16 -strip PNG8:$@

# Python side: measurement package and test tools
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(call need,$(PYTHON),install Python 3.11 or newer)
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# One conversion at tt on the default 13 pF sensor
convert: all setup
	$(call need,signoff,install the signoff command)
	signoff sim signoff/tapir.toml convert --corner tt --at cs=13p

# Whole test: unit tests, then every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all setup
	$(call need,signoff,install the signoff command)
	mkdir -p build
	status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config 2>&1 | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; exit $$status

check: all setup
	$(MAKE) --no-print-directory test
	status=0; $(MAKE) --no-print-directory layout-rules layout-match || status=1; \
	$(MAKE) --no-print-directory linearity || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory linearity-transistors || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	echo; echo "Sign-off verdicts and the items that did not pass:"; \
	grep -h -E "^(FAIL|OPEN) |^ +fail |^SIGNOFF" build/signoff-*.log || true; exit $$status

# Core layout
# Magic exits 0 after a Tcl error in its script, so the log is searched for one. It also goes on
# placing cells when the box has lost its cell ("not in the same coordinate system"), so that
# message stops the build too.
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/tapir_core.gds build/layout/tapir_core.png

build/layout/tapir_core.gds: layout/tapir_core.tcl
	$(call need,magic,install Magic 8.3)
	$(call need_file,$(MAGICRC),set PDK_ROOT to the folder that holds ihp-sg13g2)
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/tapir_core.tcl \
	  < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	! grep -n "Error" build/layout/magic.log || { echo "Magic stopped in layout/tapir_core.tcl"; exit 1; }
	! grep -n "not in the same coordinate system" build/layout/magic.log || \
	  { echo "Magic lost the box while placing cells in layout/tapir_core.tcl"; exit 1; }
	test -s $@ && test -s build/layout/tapir_core.mag || { echo "Magic wrote no layout"; exit 1; }

build/layout/tapir_core.png: build/layout/tapir_core.gds layout/plot.py | setup
	$(PYTHON) layout/plot.py $< $@

# The committed picture of the layout in doc/
layout-picture: build/layout/tapir_core.png
	cp $< doc/tapir_core_layout.png

# Substrate tie distance and wide-metal spacing of the drawn core
layout-rules: build/layout/tapir_core.gds setup
	$(PYTHON) layout/rules.py --top tapir_core $<

# Channel matching on the core's extraction
layout-match: build/layout/tapir_core.gds setup
	$(call need,signoff,install the signoff command)
	signoff extract signoff/core.toml tapir_core
	$(PYTHON) -m layout.matching build/extracted/tapir_core.spice

# Crossings, outside CI: each block's shortest bench once at every crossing, on the extracted core
# A conversion at 129 kHz (ff, wcs, -20 C) lasts about 200 us, past the convert deck's own end.
CROSSING_CORNERS := ss_cold_1v32,ff_hot_1v08,ss_bcs_hot_1v08,ff_wcs_cold_1v32
CROSSING_BENCHES ?= bias splitpath window offset startup convert

crossings: all setup
	$(call need,signoff,install the signoff command)
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	  case $$bench in startup) at="--at ramp=0,1u";; convert) at="--at cs=12p,14p --at t_stop=230u";; *) at="";; esac; \
	  signoff sim crossings/tapir.toml $$bench $$at --corner $(CROSSING_CORNERS) -j $(JOBS) \
	    --out build/crossings/$$bench 2>&1 | tee build/crossings/$$bench.log || status=1; \
	done; exit $$status

# Design runs outside CI
# trigger: Schmitt thresholds and delay of one channel, 30 mismatch seeds at one corner
# mismatch100: the mismatch row on 100 seeds, with the sigma's 95% upper bound
CORNER ?= tt
TRIGGER_FIGURES := vdd_v,vh_v,vl_v,window_mv,td_rise_ns,td_fall_ns,slope_up_mv_ns,slope_down_mv_ns

trigger: setup
	$(call need,ngspice,install ngspice 45)
	$(PYTHON) -m tapir.montecarlo benches/trigger.sp --corner $(CORNER) --samples 30 -j $(JOBS) \
	  --out build/trigger/$(CORNER) --figures $(TRIGGER_FIGURES)

mismatch100: all setup
	$(call need,signoff,install the signoff command)
	status=0; signoff sim signoff/tapir.toml mismatch --corner tt --samples 100 -j $(JOBS) \
	  --out build/mismatch100 || status=1; \
	$(PYTHON) -m tapir.sigma build/mismatch100 mismatch ratio_deviation_pct; exit $$status

# Sequencer through the OpenROAD flow, outside CI's make check (signoff runs it as the flow bench)
FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= 2
export FLOW_HOME NUM_CORES

flow:
	$(call need,openroad,install OpenROAD)
	$(call need,yosys,install Yosys)
	$(call need_file,$(FLOW_HOME)/Makefile,set FLOW_HOME to OpenROAD-flow-scripts' flow folder)
	$(PYTHON) flow/run.py

# The committed picture of the routed sequencer in doc/
FLOW_GDS := build/flow/results/ihp-sg13g2/tapir_sequencer/base/6_final.gds

flow-picture: | setup
	$(call need_file,$(FLOW_GDS),run make flow first)
	$(PYTHON) layout/plot.py $(FLOW_GDS) doc/sequencer_layout.png --width 700 --height 700

# Sequencer image for d_cosim
rtl: build/rtl/tapir_sequencer.vvp

# ngspice's libvvp runs only images of its own Icarus release (13), and Debian's iverilog 12
# in /usr/bin can come first on PATH, so the version is checked first.
build/rtl/tapir_sequencer.vvp: rtl/tapir_sequencer.sv
	$(call need,iverilog,install Icarus Verilog)
	version="$$(iverilog -V 2>&1 || true)"; [[ "$${version}" == *"version 13."* ]] || \
	  { echo "iverilog on PATH is not Icarus Verilog 13: $${version%%$$'\n'*}"; exit 1; }
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Real-number model: 21-point sweep of the ratio over the sensor range at three corners
.PHONY: linearity

linearity: setup
	$(call need,iverilog,install Icarus Verilog)
	$(PYTHON) -m tapir.linearity --out build/linearity

# The same figure on transistors, from the convert runs of a sign-off run; outside CI
.PHONY: linearity-transistors
SPEC ?= build/signoff/tapir/spec

linearity-transistors: setup
	$(PYTHON) -m tapir.linearity --transistors $(SPEC)

# Datasheet plots and its table of characteristics, from a sign-off run's build folder and the
# model's linearity sweep; outside CI. RUN names the run in the datasheet.
RUN_BUILD ?= build
RUN ?= the sign-off run in $(RUN_BUILD)

datasheet: linearity
	$(PYTHON) -c "import matplotlib" || { echo "install the plot extra: pip install -e '.[plot]'"; exit 1; }
	$(PYTHON) doc/plots.py $(RUN_BUILD)/signoff/tapir/spec build/linearity/linearity.csv doc
	$(PYTHON) doc/table.py $(RUN_BUILD) "$(RUN)"

clean:
	rm -rf build
