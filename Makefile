# AGOLA build and test
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all build netlists rtl layout test pattern-tt flow crossings code-table cross-calibration clean

all: build pattern-tt

build: netlists rtl layout

netlists: $(NETLISTS)

rtl: build/rtl/agola_startup.vvp

build/rtl/agola_startup.vvp: rtl/agola_startup.sv rtl/code_table.txt
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/agola_startup.sv

# xschem needs a writable HOME with a .xschem folder, and one undo buffer in memory
# so that parallel runs do not trip over each other.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/devices/*.sym)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; set top_is_subckt 1; set undo_type memory" \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q "^.subckt $* " $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# drawn core: one KLayout script writes all three cells
CORE := nblgen boost writedriver
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(CORE:%=build/layout/%.gds)

# The kit's PCell library writes each preprocessed module to one fixed name in the temporary
# folder and deletes it after loading, so two KLayout runs at once (the planted faults build in
# parallel) take each other's file; each build gets a temporary folder of its own.
$(CORE:%=build/layout/%.gds) &: layout/core.py
	@mkdir -p build/layout build/tmp
	TMPDIR=$(CURDIR)/build/tmp klayout -zz -r layout/core.py

pattern-tt: netlists
	signoff sim signoff/agola.toml pattern --corner tt

# start-up logic through the stock OpenROAD flow, one thread
flow:
	$(PYTHON) flow/run.py build/flow

# Crossings outside CI: the column slice and the half-select hold at corners beyond the five.
# A miss is recorded with the rest, so the run's own verdict does not stop the target.
CROSSING_JOBS ?= 2
crossings: build
	-signoff run crossings/crossings.toml -j $(CROSSING_JOBS) --out build/signoff/crossings
	python3 crossings/record.py build/signoff/crossings > doc/crossings.md

# Code table: the control's phases and the ring counts over the operating range and the margin
# model at 0 and 85 C for every corner, gathered into model/data (generated, committed), then
# the table generated from them by one rule. The model runs compare with the files they replace, so a first run prints
# no drift.
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
MODEL_JOBS ?= 5
code-table: build
	signoff sim signoff/agola.toml phases --corner $(CORNERS) --at vdd=0.7,0.76,0.8,0.84 --at temp=0,27,85 \
	  -j $(MODEL_JOBS) --out build/phases_grid
	$(PYTHON) -m agola.phases build/phases_grid
	signoff sim signoff/agola.toml rings --corner $(CORNERS) --at vdd=0.76,0.8,0.84 --at temp=0,27,85 \
	  -j $(MODEL_JOBS) --out build/rings_grid
	signoff sim signoff/agola.toml model --corner $(CORNERS) --at temp=0,85 -j $(MODEL_JOBS) --out build/model_grid
	$(PYTHON) -m model.collect build/rings_grid build/model_grid
	$(PYTHON) -m model.table model/data model/data/rings.csv --out rtl/code_table.txt

# Dies that wake at one end of the ranges and work at the other, on transistors: sf and ss
# calibrated at 0.84 V and 85 C, then the pattern at 0.76 V and 0 C, and fs calibrated at 0.76 V
# and 0 C, then the pattern at 85 C. Recorded in doc/cross_calibration.md.
cross-calibration: build
	-AGOLA_CALIBRATION=0.84,85 signoff sim signoff/agola.toml pattern --corner sf_cold,ss_cold \
	  --at vdd=0.76 --at temp=0 -j 2 --out build/cross_hot_wake & \
	AGOLA_CALIBRATION=0.76,0 signoff sim signoff/agola.toml pattern --corner fs_hot \
	  --at vdd=0.76 --at temp=85 -j 1 --out build/cross_cold_wake; wait

test: build
	bash tests/run_all.sh

clean:
	rm -rf build spec
