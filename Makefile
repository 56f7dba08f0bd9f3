# tabard-upmix: build everything from source, run the main job, and CI's test.
#   make          netlists of every leaf schematic, the logic's gate netlist and its SPICE, bench probes
#   make sim      the main job: the conversion bench at typical (schematic), printing its figures
#   make headroom the operating point of design review DR9 at both resistor corners (tools/headroom.py)
#   make crossings, isolation-corners, powerup, test-mode-mismatch
#                 recorded runs outside CI (tools/records.py), written into doc/crossings.md and doc/mismatch.md
#   make test     CI: Python tests of measure/, the logic bench, then `signoff run` on every configuration
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
CELLS := $(basename $(notdir $(wildcard xschem/*.py)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic probes sim headroom test pytest signoff logic-sim flow deps clean \
	crossings isolation-corners powerup test-mode-mismatch
all: netlists logic probes

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.py tools/schgen.py tools/netlist.sh
	tools/netlist.sh $*

logic: build/logic/tm_ctrl.spice
build/logic/tm_ctrl.v: rtl/tm_ctrl.sv logic/synth.tcl
	@mkdir -p build/logic
	yosys -q -c logic/synth.tcl -l build/logic/synth.log > /dev/null || (yosys -c logic/synth.tcl; exit 1)
build/logic/tm_ctrl.spice: build/logic/tm_ctrl.v tools/v2spice.py
	python3 tools/v2spice.py $< $@

probes: build/benches/hbt_probes.json
build/benches/hbt_probes.json: $(NETLISTS) build/logic/tm_ctrl.spice $(wildcard spice/*.spice) tools/hbt_probes.py
	python3 tools/hbt_probes.py $@ build/benches/hbt_probes.spice

sim: all
	signoff sim signoff/tabard_upmix.toml conversion --corner tt

# design review DR9's operating point (2.35 V, -40 C, both resistor corners); not a gate of CI
headroom: all
	python3 tools/headroom.py build/headroom

# RECORDED RUNS
# At most 3 runs side by side, one ngspice thread each. CROSSINGS and BENCHES narrow `make crossings`
# to some crossings or benches (comma-separated); the other entries keep their last results.
JOBS ?= 3
crossings: all
	python3 tools/records.py crossings --jobs $(JOBS) $(if $(CROSSINGS),--corners $(CROSSINGS)) $(if $(BENCHES),--benches $(BENCHES))

isolation-corners: all
	python3 tools/records.py isolation-corners --jobs $(JOBS)

powerup: all
	python3 tools/records.py powerup --jobs $(JOBS)

test-mode-mismatch: all
	python3 tools/records.py test-mode-mismatch --jobs $(JOBS)

logic-sim: logic
	logic/run_logic.sh

flow:
	logic/run_flow.sh

deps:
	python3 -m pip install -q -r requirements.txt

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; rc=0; signoff run $$config || rc=$$?; \
	  python3 tools/bench_times.py build/signoff/$$(basename $$config .toml) || rc=1; [ $$rc = 0 ] || exit $$rc; done

test: all pytest signoff

clean:
	rm -rf build
