# Nantic: size, build and sign off the amplifier and the clock generator

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_SG13G2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SOURCES := layout/invamp.tcl layout/decoder.tcl layout/paint.tcl tools/drc_count.tcl

SOURCES := designs/invamp.tcl $(wildcard nantic/*.tcl)
CLKGEN_SOURCES := designs/clkgen.tcl $(wildcard nantic/*.tcl)

.PHONY: print-signoff-configs all size netlist layout layout-png views prediction clock clock-prediction fsm test unit signoff datasheet crossings mc pelgrom clean

all: size netlist layout views clock fsm

size: build/sky130/invamp_sizes.dict build/sg13g2/invamp_sizes.dict

include char.mk

netlist: build/sky130/invamp.spice build/sg13g2/invamp.spice

layout: build/sky130/invamp.gds build/sg13g2/invamp.gds

TABLES := $(CHAR_TABLES) $(FINGER_TABLES)

build/sky130/invamp_sizes.dict: $(SOURCES) tools/size.tcl $(TABLES)
	mkdir -p build/sky130
	tclsh tools/size.tcl sky130 build/sky130 > build/sky130/size.log 2>&1 || { cat build/sky130/size.log; exit 1; }
	cat build/sky130/size.log

build/sg13g2/invamp_sizes.dict: $(SOURCES) tools/size.tcl $(TABLES)
	mkdir -p build/sg13g2
	tclsh tools/size.tcl ihp-sg13g2 build/sg13g2 > build/sg13g2/size.log 2>&1 || { cat build/sg13g2/size.log; exit 1; }
	cat build/sg13g2/size.log

# The netlist is removed again when its decoder does not give the thermometer enables
build/sky130/invamp.spice: $(SOURCES) build/sky130/invamp_sizes.dict tools/decoder_check.tcl
	tclsh tools/emit.tcl sky130 build/sky130
	tclsh tools/decoder_check.tcl sky130 build/sky130 || { rm -f $@; exit 1; }

build/sg13g2/invamp.spice: $(SOURCES) build/sg13g2/invamp_sizes.dict tools/decoder_check.tcl
	tclsh tools/emit.tcl ihp-sg13g2 build/sg13g2
	tclsh tools/decoder_check.tcl ihp-sg13g2 build/sg13g2 || { rm -f $@; exit 1; }

# Clock generator, SKY130 only so far. The sizer writes its sizes before the
# table of every corner, which its children read, so a failed table removes them.
clock: build/sky130/clkgen.spice

build/sky130/clkgen_sizes.dict: $(CLKGEN_SOURCES) tools/size_clkgen.tcl $(TABLES)
	mkdir -p build/sky130
	tclsh tools/size_clkgen.tcl sky130 build/sky130 > build/sky130/size_clkgen.log 2>&1 || { cat build/sky130/size_clkgen.log; rm -f $@; exit 1; }
	cat build/sky130/size_clkgen.log

build/sky130/clkgen.spice: $(CLKGEN_SOURCES) tools/emit_clkgen.tcl build/sky130/clkgen_sizes.dict
	tclsh tools/emit_clkgen.tcl sky130 build/sky130

# Calibration FSM as a Verilator model for d_cosim in the cal bench
fsm: build/rtl/cal_fsm.so

build/rtl/cal_fsm.so: rtl/cal_fsm.v designs/clkgen.tcl nantic/cal.tcl tools/build_fsm.tcl
	tclsh tools/build_fsm.tcl build/rtl

# The GDS is removed again when the layout has DRC errors, so that the next make runs it again
build/sky130/invamp.gds: $(SOURCES) build/sky130/invamp_sizes.dict $(LAYOUT_SOURCES)
	mkdir -p build/sky130
	cd build/sky130 && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/invamp.tcl sky130 invamp.gds > layout.log 2>&1 \
		|| { tail -20 layout.log; exit 1; }
	tclsh tools/drc_count.tcl build/sky130/layout.log || { grep -A20 "DRC errors" build/sky130/layout.log; rm -f $@; exit 1; }

build/sg13g2/invamp.gds: $(SOURCES) build/sg13g2/invamp_sizes.dict $(LAYOUT_SOURCES)
	mkdir -p build/sg13g2
	cd build/sg13g2 && magic -dnull -noconsole -rcfile $(MAGICRC_SG13G2) ../../layout/invamp.tcl ihp-sg13g2 invamp.gds > layout.log 2>&1 \
		|| { tail -20 layout.log; exit 1; }
	tclsh tools/drc_count.tcl build/sg13g2/layout.log || { grep -A20 "DRC errors" build/sg13g2/layout.log; rm -f $@; exit 1; }

# Pictures of both layouts for the notes, in the kits' layer colours
layout-png: layout
	klayout -zz -r tools/layout_png.py -rd gds=build/sky130/invamp.gds \
		-rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -rd png=doc/sky130_layout.png
	klayout -zz -r tools/layout_png.py -rd gds=build/sg13g2/invamp.gds \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp -rd png=doc/sg13g2_layout.png

views: build/sky130/invamp.sym build/sky130/invamp.va build/sg13g2/invamp.sym build/sg13g2/invamp.va

build/%/invamp.sym: build/%/invamp.spice tools/symbol.tcl
	tclsh tools/symbol.tcl $< $@

build/%/invamp.va: build/%/invamp.spice tools/veriloga.tcl
	tclsh tools/veriloga.tcl $< $@

unit: netlist
	tclsh tests/all.tcl

prediction: netlist
	tclsh tools/prediction.tcl sky130
	tclsh tools/prediction.tcl ihp-sg13g2

clock-prediction: clock
	tclsh tools/ring_prediction.tcl sky130

# The three sign-offs run side by side, each into a log of its own, which
# keeps the cores busy while one of them runs its faults one after another
SIGNOFF_CONFIGS := invamp_sky130 invamp_sg13g2 clkgen_sky130

print-signoff-configs:
	@echo $(SIGNOFF_CONFIGS)

signoff: all
	@mkdir -p build
	@status=0; pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do echo "signoff run signoff/$$config.toml"; cat build/signoff_$$config.log; done; \
	exit $$status

test: unit char-check prediction clock-prediction signoff

# Needs gnuplot, a finished sign-off run in build/signoff/invamp_BUILD, and
# make mc and make pelgrom for that build; make datasheet DATASHEET_BUILD=sg13g2
# writes SG13G2's
DATASHEET_BUILD ?= sky130
DATASHEET_KIT := $(if $(filter sg13g2,$(DATASHEET_BUILD)),ihp-sg13g2,$(DATASHEET_BUILD))

datasheet:
	tclsh tools/datasheet.tcl $(DATASHEET_KIT) build/signoff/invamp_$(DATASHEET_BUILD) \
		"signoff run signoff/invamp_$(DATASHEET_BUILD).toml at commit $$(git rev-parse --short HEAD)" doc/datasheet_$(DATASHEET_BUILD).md

# 500 mismatch samples at each of the tightest corners on the extracted
# netlist, ten fixed seeds of 50; gates nothing, needs gnuplot.
# make mc MC_BUILD=sg13g2 runs it on SG13G2, at its own tightest corners.
MC_BUILD ?= sky130
MC_CORNERS_sky130 := tt_27 ss_n40 tt_125
MC_CORNERS_sg13g2 := ff_27 ff_125 tt_125
MC_CORNERS ?= $(MC_CORNERS_$(MC_BUILD))
MC_DIR := build/mc/$(MC_BUILD)
CORES := $(shell nproc)

mc: all
	tclsh tools/mc.tcl run signoff/invamp_$(MC_BUILD).toml signoff/invamp_$(MC_BUILD).limits.toml $(MC_DIR) "$(MC_CORNERS)" 10 50 $(CORES)
	tclsh tools/mc.tcl report signoff/invamp_$(MC_BUILD).limits.toml $(MC_DIR) "$(MC_CORNERS)" doc \
		"make mc$(if $(filter-out sky130,$(MC_BUILD)), MC_BUILD=$(MC_BUILD)) at commit $$(git rev-parse --short HEAD)"

# Pelgrom check on the samples of make mc at one corner: the spread of the
# current and the ugf at a fixed code against the estimate from the kit's
# mismatch; gates nothing. make pelgrom PELGROM_BUILD=sg13g2 checks SG13G2's,
# at one of its make mc corners (PELGROM_CORNER=ff_27) or with tt_27 added to
# them (MC_CORNERS), and PELGROM_CODE fixes the code where the samples split
# evenly.
PELGROM_BUILD ?= sky130
PELGROM_KIT := $(if $(filter sg13g2,$(PELGROM_BUILD)),ihp-sg13g2,$(PELGROM_BUILD))
PELGROM_CORNER ?= tt_27
PELGROM_CODE ?=
PELGROM_RUN ?= make mc$(if $(filter-out sky130,$(PELGROM_BUILD)), MC_BUILD=$(PELGROM_BUILD)) at commit $$(git rev-parse --short HEAD)

pelgrom:
	tclsh tools/pelgrom.tcl $(PELGROM_KIT) build/mc/$(PELGROM_BUILD) $(PELGROM_CORNER) "$(PELGROM_RUN)" $(PELGROM_CODE)

# Crossings study on the netlist of a finished sign-off run (extracted, or the
# schematic where there is no layout yet); gates nothing.
# make crossings CROSSINGS_BUILD=sg13g2 runs it on SG13G2.
CROSSINGS_BUILD ?= sky130
CROSSINGS_LIMITS := signoff/invamp_$(CROSSINGS_BUILD).limits.toml
CROSSINGS_RUN ?= build/signoff/invamp_$(CROSSINGS_BUILD)
CROSSINGS_DIR := build/crossings/$(CROSSINGS_BUILD)
CROSSINGS := $(shell tclsh tools/crossings.tcl list $(CROSSINGS_LIMITS))

crossings: $(CROSSINGS:%=$(CROSSINGS_DIR)/%/figures.txt)
	tclsh tools/crossings.tcl report $(CROSSINGS_RUN) $(CROSSINGS_LIMITS) $(CROSSINGS_DIR)

$(CROSSINGS_DIR)/%/figures.txt: tools/crossings.tcl designs/invamp.tcl
	tclsh tools/crossings.tcl run $(CROSSINGS_RUN) $(CROSSINGS_LIMITS) $* $(CROSSINGS_DIR)/$* > /dev/null

clean:
	rm -rf build
