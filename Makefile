export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

TARGET ?= targets/lna_1g8_3g6.tcl
LAWVCE := tclsh bin/lawvce
# Every KLayout run gets a temporary folder of its own, because the kit's PCell
# library writes a module to a fixed name in TMPDIR and removes it, so two runs
# at once (faults built side by side) can lose it.
KLAYOUT := TMPDIR=$$(mktemp -d) klayout -zz
TCLSH := tclsh
PYTHON_EXE ?= python3

.DELETE_ON_ERROR:

.PHONY: all netlist layout sweep choose check-noise check-yopt check-extracted check-lna lna-report trim-sweep trim-spread crossings settling check-p1db large-signal plots size size-search benches schematic router-drc wiring views model model-schematic datasheet cace-views cace-install cace schematic-runs unit test clean

all: netlist layout sweep choose plots size benches schematic views cace-views model

netlist: build/netlist/npn_cell.spice

build/netlist/npn_cell.spice: $(TARGET) lawvce/schematic.tcl lawvce/target.tcl
	$(LAWVCE) schematic $(TARGET)

layout: build/gds/npn_cell.gds build/gds/lna.gds build/layout/lna.png

PLAN_SOURCES := lawvce/plan.tcl lawvce/plan_rf.tcl lawvce/plan_bias.tcl lawvce/route.tcl lawvce/geometry.tcl lawvce/pcells.tcl lawvce/target.tcl

build/layout/npn_cell.json build/layout/lna.json &: $(TARGET) build/lawvce/sizing.csv $(PLAN_SOURCES)
	$(LAWVCE) plan $(TARGET)

build/layout/lna.png: build/gds/lna.gds layout/picture.py
	$(KLAYOUT) -r layout/picture.py -rd gds=$< -rd png=$@

build/gds/%.gds: build/layout/%.json layout/place.py
	$(KLAYOUT) -r layout/place.py -rd plan=$< -rd gds=$@

# a row of kit devices wired by the channel router, in the kit's DRC deck; outside CI
router-drc: build/gds/router_demo.gds
	cd build && $(PYTHON_EXE) $(KLAYOUT_PATH)/tech/drc/run_drc.py --path=gds/router_demo.gds --run_dir=drc/router_demo --mp=1 --no_density

build/layout/router_demo.json: tests/router_demo.tcl lawvce/route.tcl lawvce/plan.tcl lawvce/geometry.tcl lawvce/pcells.tcl
	$(TCLSH) tests/router_demo.tcl $@

sweep: build/lawvce/noise_parameters.csv

build/lawvce/noise_parameters.csv: build/netlist/npn_cell.spice $(TARGET) lawvce/sweep.tcl lawvce/noise.tcl benches/npn_noise.sp
	$(LAWVCE) sweep $(TARGET)

choose: build/lawvce/bias_point.csv

build/lawvce/bias_point.csv: build/lawvce/noise_parameters.csv lawvce/choose.tcl lawvce/sweep.tcl lawvce/noise.tcl benches/npn_noise.sp
	$(LAWVCE) choose $(TARGET)

plots: build/lawvce/plots/vce_floor.png

build/lawvce/plots/vce_floor.png: build/lawvce/bias_point.csv lawvce/plots.tcl
	$(LAWVCE) plots $(TARGET)

size: build/lawvce/sizing.csv

SIZE_SOURCES := lawvce/size.tcl lawvce/trim.tcl lawvce/schematic.tcl benches/lna_size.sp benches/lna_size_noise.sp benches/lna_size_trim.sp

# The committed winner of size-search and its neighbours are simulated again,
# and the rule fails when a neighbour beats the winner.
build/lawvce/sizing.csv: build/lawvce/bias_point.csv views/sizing.csv views/trim.csv views/sizing_samples.csv $(SIZE_SOURCES)
	$(LAWVCE) size $(TARGET)

# the whole sizing search, outside CI; it writes the views that size confirms
size-search: build/lawvce/bias_point.csv $(SIZE_SOURCES)
	$(LAWVCE) size-search $(TARGET)

# lawvce size writes build/lawvce/trim.csv beside sizing.csv
BENCHES := $(foreach bench,sp nf supply step p1db iip3,build/benches/$(bench).sp)

benches: $(BENCHES)

$(BENCHES) &: build/lawvce/sizing.csv $(wildcard benches/templates/*.sp) lawvce/benches.tcl lawvce/trim.tcl
	$(LAWVCE) benches $(TARGET)

schematic: build/netlist/lna.spice

build/netlist/lna.spice: build/lawvce/sizing.csv lawvce/schematic.tcl
	$(LAWVCE) schematic-lna $(TARGET)

check-noise: build/netlist/npn_cell.spice
	$(LAWVCE) check-noise $(TARGET)

check-yopt: build/netlist/npn_cell.spice
	$(LAWVCE) check-yopt $(TARGET)

check-extracted: build/extracted/npn_cell.spice
	$(LAWVCE) check-extracted $(TARGET)

build/extracted/npn_cell.spice: build/gds/npn_cell.gds build/netlist/npn_cell.spice signoff/lna.toml
	signoff extract signoff/lna.toml npn_cell

check-lna: build/netlist/lna.spice $(BENCHES)
	$(LAWVCE) check-lna $(TARGET)

# the p1db bench's small-signal gain against S21 on the schematic at typical.
# signoff sim exits 1 when a row misses, so its status is not judged here;
# check-p1db fails when a run left no figure.
check-p1db: build/netlist/lna.spice signoff/large_signal.toml $(BENCHES)
	rm -rf build/signoff/check_p1db
	signoff sim signoff/large_signal.toml sp p1db --schematic --corner typical --samples 0 -j 2 --out build/signoff/check_p1db > build/signoff/check_p1db.log 2>&1 \
		|| echo "signoff sim sp p1db --schematic exited nonzero, see build/signoff/check_p1db.log"
	$(LAWVCE) check-p1db $(TARGET)

# the large-signal benches on the extracted lna at every corner, outside CI
LARGE_SIGNAL_JOBS ?= 5
large-signal: build/netlist/lna.spice build/gds/lna.gds signoff/large_signal.toml benches/p1db.sp benches/iip3.sp
	rm -rf build/signoff/large_signal
	signoff sim signoff/large_signal.toml p1db iip3 --samples 0 -j $(LARGE_SIGNAL_JOBS) --out build/signoff/large_signal

lna-report: build/netlist/lna.spice
	$(LAWVCE) report-lna $(TARGET)

# Only the corners written in signoff/crossings.toml are named, because signoff sim
# would also run the five of the specification. Mismatch rows are left out. Every
# bench runs even after one misses a row, and the target fails at the end.
crossings: build/netlist/lna.spice build/gds/lna.gds signoff/crossings.toml
	corners=$$(python3 -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("signoff/crossings.toml", "rb"))["corner"]))') || exit 1; \
	status=0; \
	for bench in sp nf supply step; do \
		signoff sim signoff/crossings.toml $$bench --corner $$corners --samples 0 -j 2 --out build/signoff/crossings/$$bench || status=1; \
	done; \
	exit $$status

# The large-signal benches with every settling time scaled by SETTLING_FACTOR
# (doubled unless set), at SETTLING_CORNERS, outside CI. Each .param line of a
# settling time is rewritten, and the rule fails when a bench has no such line.
# P1DB_BAND=1 runs the p1db bench at 1.8, 2.7 and 3.6 GHz.
SETTLING_FACTOR ?= 2
SETTLING_CORNERS ?= typical,slow_hot,fast_cold,slow_cold,fast_hot
P1DB_BAND ?= 0
SETTLING_JOBS ?= 4
SETTLING_DIR := build/settling/band$(P1DB_BAND)/x$(SETTLING_FACTOR)

settling: build/netlist/lna.spice signoff/settling.toml benches/p1db.sp benches/iip3.sp
	mkdir -p $(SETTLING_DIR)
	for bench in p1db iip3; do \
		sed -E -e 's/^\.param (first_settle|settle)=(.+)$$/.param \1={$(SETTLING_FACTOR)*(\2)}/' -e 's/^\.param band=.*$$/.param band=$(P1DB_BAND)/' benches/$$bench.sp > $(SETTLING_DIR)/$$bench.sp || exit 1; \
		grep -q '^\.param settle={$(SETTLING_FACTOR)\*' $(SETTLING_DIR)/$$bench.sp || { echo "benches/$$bench.sp sets no settle"; exit 1; }; \
	done
	grep -q '^\.param band=$(P1DB_BAND)$$' $(SETTLING_DIR)/p1db.sp || { echo "benches/p1db.sp sets no band"; exit 1; }
	signoff sim signoff/settling.toml p1db_settling iip3_settling -D factor=$(SETTLING_FACTOR) -D band=$(P1DB_BAND) --schematic --corner $(SETTLING_CORNERS) --samples 0 -j $(SETTLING_JOBS) --out build/signoff/settling/band$(P1DB_BAND)/x$(SETTLING_FACTOR)

# every trim code at typical and the two hot corners; fails on a step back of a whole LSB
trim-sweep: build/netlist/lna.spice build/lawvce/sizing.csv
	$(LAWVCE) trim-sweep $(TARGET)

# 300 mismatch samples at fast_hot on seeds other than the 30 of signoff run, outside CI.
# signoff sim exits 1 when a row misses or a run is voided, so its status is
# ignored here and lawvce trim-spread counts the voided runs itself.
trim-spread: build/netlist/lna.spice $(BENCHES)
	-signoff sim signoff/lna.toml supply --schematic --corner fast_hot --samples 300 --seed 1000 --at vdd=0.9 -j 8 --out build/signoff/trim_spread
	$(LAWVCE) trim-spread $(TARGET)

# wiring capacitance of the RF nets in the netlist that signoff run extracts
wiring:
	$(LAWVCE) wiring $(TARGET)

# the LEF of lna from its layout plan, which views/lna.lef holds committed
views: build/lef/lna.lef

build/lef/lna.lef: build/layout/lna.json build/lawvce/sizing.csv lawvce/lef.tcl lawvce/pcells.tcl lawvce/geometry.tcl lawvce/schematic.tcl
	$(LAWVCE) views $(TARGET)

# the two-port model, fitted to the extracted lna and held to it
model: build/extracted/lna.spice build/lawvce/sizing.csv
	$(LAWVCE) model $(TARGET)

build/extracted/lna.spice: build/gds/lna.gds build/netlist/lna.spice signoff/lna.toml
	signoff extract signoff/lna.toml lna

# the same fit on the schematic netlist, into build/va/schematic
model-schematic: build/netlist/lna.spice build/lawvce/sizing.csv
	$(LAWVCE) model-schematic $(TARGET)

# doc/datasheet.md and its pictures from the last signoff run
datasheet:
	$(LAWVCE) datasheet $(TARGET)

# the CACE datasheet and its templates under build/cace, which cace/ holds committed
CACE_VIEWS := build/cace/lna.yaml

cace-views: $(CACE_VIEWS)

$(CACE_VIEWS): build/lawvce/sizing.csv lawvce/cace.tcl lawvce/benches.tcl $(wildcard benches/templates/*.sp) signoff/lna.toml signoff/lna.limits.toml views/lna.sym
	$(LAWVCE) cace $(TARGET)

# CACE at the version of cace/requirements.txt, in a venv of its own
cace-install: build/cace-venv/bin/cace

build/cace-venv/bin/cace: cace/requirements.txt
	python3 -m venv build/cace-venv
	build/cace-venv/bin/pip install -r cace/requirements.txt

# CACE on the schematic, held to signoff sim runs of the benches on the schematic
cace: build/cace-venv/bin/cace build/netlist/lna.spice
	$(MAKE) schematic-runs
	$(LAWVCE) cace-check $(TARGET)

# The benches on the schematic, which CACE is held to. signoff sim exits 1 when
# a row misses, as s11 does, so its status is not judged here; cace-check fails
# when a run left no values.
schematic-runs: build/netlist/lna.spice $(BENCHES)
	mkdir -p build/signoff/schematic
	for bench in sp nf supply step; do \
		rm -rf build/signoff/schematic/$$bench; \
		signoff sim signoff/lna.toml $$bench --schematic --out build/signoff/schematic/$$bench > build/signoff/schematic_$$bench.log 2>&1 \
			|| echo "signoff sim $$bench --schematic exited nonzero, see build/signoff/schematic_$$bench.log"; \
	done

unit:
	$(TCLSH) tests/all.tcl

test: unit check-noise check-extracted check-lna check-p1db lna-report trim-sweep build/cace-venv/bin/cace
	signoff run signoff/lna.toml
	$(LAWVCE) datasheet $(TARGET)
	$(MAKE) schematic-runs
	$(LAWVCE) cace-check $(TARGET)

clean:
	rm -rf build
