# Gimsal: benches, logic and sign-off
CONFIG  := signoff/gimsal.toml
CORNER  ?= typical
BENCH   ?= conversion
BUILD   := build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all setup sim signoff logic cosim layout plots test clean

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

logic:
	tclsh tests/logic/run.tcl $(BUILD)/logic

# every configuration in signoff/, whole
signoff: cosim layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: logic signoff

clean:
	rm -rf $(BUILD)
