export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

TARGET ?= targets/lna_1g8_3g6.tcl
LAWVCE := tclsh bin/lawvce
KLAYOUT := klayout -zz
TCLSH := tclsh

.PHONY: all netlist layout unit test clean

all: netlist layout

netlist: build/netlist/npn_cell.spice

build/netlist/npn_cell.spice: $(TARGET) lawvce/schematic.tcl lawvce/target.tcl
	$(LAWVCE) schematic $(TARGET)

layout: build/gds/npn_cell.gds

build/layout/npn_cell.json: $(TARGET) lawvce/plan.tcl lawvce/target.tcl
	$(LAWVCE) plan $(TARGET)

build/gds/%.gds: build/layout/%.json layout/place.py
	$(KLAYOUT) -r layout/place.py -rd plan=$< -rd gds=$@

unit:
	$(TCLSH) tests/all.tcl

test: unit
	signoff run signoff/lna.toml

clean:
	rm -rf build
