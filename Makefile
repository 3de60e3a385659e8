# Wilrot: switched-capacitor DEM amplifier, gain 7, on SKY130.
# make tables   gm/ID sweeps of the four device types, at tt (build/tables)
# make sizes    device sizes from those tables and sizes/*.csv (doc/sizes.md, generated)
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

.PHONY: all deps tables sizes rtl sim mc pytest signoff test pending clean
SEEDS ?= 40

all: rtl

# Python packages that the project imports
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

tables: deps
	$(PYTHON) scripts/gmid_tables.py

sizes: tables
	$(PYTHON) scripts/sizes.py

rtl: build/rtl/wilrot_ctrl.vvp build/rtl/wilrot_ctrl_sim.vvp

build/rtl/wilrot_ctrl.vvp: rtl/wilrot_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# the image that ngspice runs: the controller with a progress count
build/rtl/wilrot_ctrl_sim.vvp: rtl/wilrot_ctrl.sv benches/progress.v
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s wilrot_ctrl_progress -o $@ $^

benches/probe.inc benches/probe_trim.inc: scripts/probe_inc.py
	$(PYTHON) scripts/probe_inc.py

# progress: the run's log, every 30 s
WATCH = while kill -0 $$pid 2>/dev/null; do sleep 30; \
	  for f in $(1)/spec/gain/*/run.log; do [ -f "$$f" ] && echo "$$f: $$(grep -h 'progress:' "$$f" | tail -1)"; done; done; wait $$pid

# the whole-circuit benches simulate the drawn core: a fresh clone builds it first (D-1)
sim: deps rtl build/layout/wilrot_core.gds
	@rm -rf build/sim; $(SIGNOFF) sim signoff/wilrot.toml gain --corner $(SIMCORNER) --samples 0 \
	  $(foreach a,$(AT),--at $(a)) --out build/sim -j 1 & pid=$$!; $(call WATCH,build/sim)

mc: deps rtl build/layout/wilrot_core.gds
	@rm -rf build/mc; $(SIGNOFF) sim signoff/wilrot.toml gain --corner ss_cold --samples $(SEEDS) \
	  $(foreach a,$(AT),--at $(a)) --out build/mc -j $(JOBS) & pid=$$!; $(call WATCH,build/mc)

pytest: deps
	$(PYTHON) -m pytest -q tests

# The drawn blocks' configurations (minutes, on two cores) run beside the whole amplifier's; their
# output follows its own, each ending in its verdict.
signoff: rtl layout
	@mkdir -p build/signoff; pids=(); confs=(); \
	for c in signoff/*.toml; do case $$c in *.limits.toml|signoff/wilrot.toml) continue;; esac; \
	  $(SIGNOFF) run $$c -j 2 > build/signoff/$$(basename $$c .toml).out 2>&1 & pids+=($$!); confs+=($$c); done; \
	echo "== signoff run signoff/wilrot.toml"; $(SIGNOFF) run signoff/wilrot.toml -j $(JOBS); ok=$$?; \
	for i in $${!pids[@]}; do wait $${pids[$$i]} || ok=1; echo "== signoff run $${confs[$$i]}"; \
	  cat build/signoff/$$(basename $${confs[$$i]} .toml).out; done; exit $$ok

test: pytest rtl sizes signoff pending

pending:
	@echo "== signoff/pending (unmet figures and parts not built yet)"; cat signoff/pending

# ---- the core's layout: build/layout/wilrot_core.gds, checked and extracted by signoff ----
PDK_ROOT ?= /opt/pdk
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout drc lvs pex

# one kit-generated device a cell
build/layout/devices.gds: layout/devices.tcl
	mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > $(@D)/devices.log 2>&1 \
	  || { tail -20 $(@D)/devices.log; exit 1; }

layout: deps build/layout/devices.gds
	$(PYTHON) layout/wilrot_core.py

# what the simulating targets need: the GDS, drawn once and again only after its script changes
build/layout/wilrot_core.gds: layout/wilrot_core.py build/layout/devices.gds | deps
	$(PYTHON) layout/wilrot_core.py

drc: layout
	$(SIGNOFF) run signoff/wilrot_core.toml --only drc

lvs: layout
	$(SIGNOFF) run signoff/wilrot_core.toml --only lvs

pex: layout
	$(SIGNOFF) extract signoff/wilrot_core.toml wilrot_core

clean:
	rm -rf build

# targets of the model, the logic and the datasheet
-include mk/*.mk
