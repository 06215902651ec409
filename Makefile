# Gimsal: benches, logic and sign-off
CONFIG  := signoff/gimsal.toml
CORNER  ?= typical
BENCH   ?= conversion
BUILD   := build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all setup sim yield signoff logic measure flow cosim layout plots datasheet crossings test clean

all: cosim layout

setup:
	bash .ci/setup

# one bench at one corner while designing
sim: cosim layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cosim:
	tclsh benches/cosim/build.tcl $(BUILD)/cosim

# drawn core, GDS under build/ only
layout: $(BUILD)/layout/mixer_core.gds

$(BUILD)/layout/mixer_core.gds: layout/mixer_core.tcl layout/devices.py
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mixer_core.tcl

plots: doc/mixer_core_layout.png

doc/mixer_core_layout.png: $(BUILD)/layout/mixer_core.gds layout/plot_layout.py
	klayout -b -rd gds=$< -rd png=$@ -r layout/plot_layout.py

# datasheet plots and table of rows from the last sign-off run of the whole circuit
datasheet: plots
	python3 doc/datasheet.py $(BUILD)/signoff/gimsal --out doc

# LO suppression after calibration over another draw of 15 mismatch samples at slow_cold:
# make yield SEED=7
SEED ?= 2
yield: cosim layout
	signoff sim $(CONFIG) trim --corner slow_cold --samples 15 --seed $(SEED) --out $(BUILD)/yield.$(SEED)

logic:
	tclsh tests/logic/run.tcl $(BUILD)/logic

# known-signal tests of the benches' own measurements and of the flow's figures
measure:
	tclsh tests/measure/run.tcl
	tclsh tests/flow/run.tcl
	tclsh tests/model/run.tcl
	python3 tests/datasheet/run.py

# the logic through the stock OpenROAD flow
flow:
	tclsh flow/run.tcl $(BUILD)/flow

# each block's shortest bench at the corners that sign-off does not run, outside CI
CROSSING_BENCHES := detector comparator trim_dac powerup conversion
CROSSING_CORNERS := slow_cold_high fast_hot_low passives_slow passives_fast
crossings: cosim layout
	@for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/gimsal_crossings.toml $$bench --corner $$corner \
	      --out $(BUILD)/crossings/$$bench.$$corner | tee $(BUILD)/crossings.$$bench.$$corner.log; \
	  done; \
	done

# every configuration in signoff/, whole
signoff: cosim layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: logic measure signoff

clean:
	rm -rf $(BUILD)
