# Gimsal: benches, logic and sign-off
CONFIG  := signoff/gimsal.toml
CORNER  ?= typical
BENCH   ?= conversion
BUILD   := build
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all setup sim signoff logic cosim test clean

all: cosim

setup:
	bash .ci/setup

# one bench at one corner while designing
sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cosim:
	tclsh benches/cosim/build.tcl $(BUILD)/cosim

logic:
	tclsh tests/logic/run.tcl $(BUILD)/logic

# every configuration in signoff/, whole
signoff: cosim
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: logic signoff

clean:
	rm -rf $(BUILD)
