# Nantic: size, build and sign off the amplifier

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

SOURCES := designs/invamp.tcl $(wildcard nantic/*.tcl)

.PHONY: all netlist layout test unit signoff clean

all: netlist layout

include char.mk

netlist: build/sky130/invamp.spice

layout: build/sky130/invamp.gds

build/sky130/invamp.spice: $(SOURCES)
	tclsh tools/emit.tcl sky130 build/sky130

build/sky130/invamp.gds: $(SOURCES) layout/invamp.tcl layout/decoder.tcl layout/paint.tcl
	mkdir -p build/sky130
	cd build/sky130 && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/invamp.tcl sky130 invamp.gds > layout.log 2>&1 \
		|| { tail -20 layout.log; exit 1; }
	grep "DRC errors" build/sky130/layout.log

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/invamp_sky130.toml

test: unit char-check signoff

clean:
	rm -rf build
