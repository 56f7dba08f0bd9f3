# tabard-upmix: build everything from source, run the main job, and CI's test.
#   make          netlists of every leaf schematic, the logic's gate netlist and its SPICE, bench probes
#   make sim      the main job: the conversion bench at typical (schematic), printing its figures
#   make headroom the operating point of design review DR9 at both resistor corners (tools/headroom.py)
#   make rules    the project's own LU.b and wide-metal checks on the drawn core (tools/rules/)
#   make test     CI: Python tests of measure/, the logic bench, then `signoff run` on every configuration
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
CELLS := $(basename $(notdir $(wildcard xschem/*.py)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
RULES_GDS ?= build/layout/gm_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic probes sim headroom rules test pytest signoff logic-sim flow deps clean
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

# Both scripts run even when the first fails; a missing or unreadable GDS fails both.
rules:
	@rc=0; python3 tools/rules/lu_b.py $(RULES_GDS) || rc=1; \
	  python3 tools/rules/wide_metal.py --require Metal1,Metal2,Metal3,Metal4,Metal5 $(RULES_GDS) || rc=1; \
	  exit $$rc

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
