# Wilrot: switched-capacitor DEM amplifier, gain 7, on SKY130.
# make tables   gm/ID sweeps of the four device types, at tt (build/tables)
# make sizes    device sizes from those tables and sizes/*.csv (docs/sizes.md, generated)
# make rtl      the controller for ngspice's d_cosim (build/rtl/wilrot_ctrl.vvp)
# make sim      the gain bench at one condition: make sim CORNER=ss VDD=1.62 TEMP=-40
#               (CORNER tt, ss or ff picks the locked corner tt, ss_cold or ff_hot, whose VDDH,
#               process and passives it takes; VDD and TEMP default to that corner's)
# make mc       the gain bench's fixed-seed mismatch samples at the slow, cold corner:
#               make mc SEEDS=40 VDD=1.62
# make test     measurement tests, the build, signoff run on each configuration, the pending list
# make pending  print signoff/pending

SHELL   := bash
PYTHON  ?= python3
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

CORNER  ?= tt
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
SIMCORNER = $(or $(corner_$(CORNER)),$(error CORNER must be tt, ss or ff))
VDD  ?=
TEMP ?=
AT    = $(strip $(if $(VDD),vdd=$(VDD)) $(if $(TEMP),temp=$(TEMP)))

.PHONY: all tables sizes rtl sim mc pytest signoff test pending clean
SEEDS ?= 40

all: rtl

tables:
	$(PYTHON) scripts/gmid_tables.py

sizes: tables
	$(PYTHON) scripts/sizes.py

rtl: build/rtl/wilrot_ctrl.vvp

build/rtl/wilrot_ctrl.vvp: rtl/wilrot_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

benches/probe.inc benches/probe_trim.inc: scripts/probe_inc.py
	$(PYTHON) scripts/probe_inc.py

sim: rtl
	$(SIGNOFF) sim signoff/wilrot.toml gain --corner $(SIMCORNER) --samples 0 $(foreach a,$(AT),--at $(a))

mc: rtl
	$(SIGNOFF) sim signoff/wilrot.toml gain --corner ss_cold --samples $(SEEDS) $(foreach a,$(AT),--at $(a))

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -o pipefail; for c in signoff/*.toml; do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; $(SIGNOFF) run $$c -j $(JOBS) || exit 1; done

test: pytest rtl sizes signoff pending

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet)"; cat signoff/pending

clean:
	rm -rf build
