# tabard-upmix: build everything from source, run the main job, and CI's test.
#   make          netlists of every leaf schematic, the drawn core's GDS, the logic's gate netlist and its SPICE, bench probes
#   make sim      the main job: the conversion bench at typical (schematic), printing its figures
#   make headroom the operating point of design review DR9 at both resistor corners (tools/headroom.py)
#   make rules    the project's own LU.b and wide-metal checks on the drawn core (tools/rules/)
#   make crossings, isolation-corners, powerup, test-mode-mismatch
#                 recorded runs outside CI (tools/records.py), written into doc/crossings.md and doc/mismatch.md
#   make two-tone both macros' two-tone OIP3 at three corners beside the model's, OP1dB at tt (tools/two_tone.py, doc/characterisation.md)
#   make slow-powerup  the bias's start-up on a 20 us VCC ramp, figures printed
#   make sparams, operating-range
#                 recorded runs outside CI (tools/rf_ports.py), written into doc/characterisation.md
#   make gain-frequency, gain-lo-power, lo-balun, spectrum, test-mode-plot
#                 the datasheet's curves (tools/characterise.py), written into doc/characterisation.md and doc/*.png
#   make test     CI: Python tests, the own layout rules, then `signoff run` on every configuration, side by side
SHELL := /bin/bash
export PDK ?= ihp-sg13g2
export TMPDIR ?= /tmp
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RULES_GDS ?= build/layout/gm_core.gds
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists layout logic probes sim headroom rules test pytest pending signoff logic-sim flow deps clean \
	crossings isolation-corners powerup test-mode-mismatch two-tone slow-powerup sparams operating-range \
	gain-frequency gain-lo-power lo-balun spectrum test-mode-plot
all: netlists layout logic probes

netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/%.sym tools/netlist.sh
	tools/netlist.sh $*

# the drawn core instances three cells
build/xschem/gm_core.spice: xschem/if_gm.sch xschem/if_gm.sym xschem/quad.sch xschem/quad.sym xschem/c1.sch xschem/c1.sym

layout: build/layout/gm_core.gds
build/layout/gm_core.gds: layout/gm_core.tcl layout/if_gm.tcl layout/quad.tcl layout/c1.tcl
	@mkdir -p build/layout
	$(MAGIC) layout/gm_core.tcl > build/layout/gm_core.log 2>&1 || (tail -20 build/layout/gm_core.log; exit 1)
	@grep -q "^gm_core bounding box" build/layout/gm_core.log || (tail -20 build/layout/gm_core.log; echo "make: Magic wrote no gm_core" >&2; exit 1)

logic: build/logic/tm_ctrl.spice
build/logic/tm_ctrl.v: rtl/tm_ctrl.sv logic/synth.tcl
	@mkdir -p build/logic
	yosys -q -c logic/synth.tcl -l build/logic/synth.log > /dev/null || (yosys -c logic/synth.tcl; exit 1)
build/logic/tm_ctrl.spice: build/logic/tm_ctrl.v tools/v2spice.py
	python3 tools/v2spice.py $< $@

# The benches probe gm_core in the netlist that the sign-off simulates, signoff's own extraction;
# tools/headroom.py runs on the schematic and has its own list.
probes: build/benches/hbt_probes.json build/benches/schematic/hbt_probes.json
build/extracted/gm_core.spice: build/layout/gm_core.gds build/xschem/gm_core.spice signoff/gm_core.toml
	signoff extract signoff/gm_core.toml gm_core
build/benches/hbt_probes.json: $(NETLISTS) build/extracted/gm_core.spice build/logic/tm_ctrl.spice $(wildcard spice/*.spice) tools/hbt_probes.py
	python3 tools/hbt_probes.py build/benches --extracted gm_core=build/extracted/gm_core.spice
build/benches/schematic/hbt_probes.json: $(NETLISTS) build/logic/tm_ctrl.spice $(wildcard spice/*.spice) tools/hbt_probes.py
	python3 tools/hbt_probes.py build/benches/schematic

sim: all
	signoff sim signoff/tabard_upmix.toml conversion --corner tt

# design review DR9's operating point (2.35 V, -40 C, both resistor corners); not a gate of CI
headroom: all
	python3 tools/headroom.py build/headroom

# Both scripts run even when the first fails; a missing or unreadable GDS fails both.
rules: $(RULES_GDS)
	@rc=0; python3 tools/rules/lu_b.py $(RULES_GDS) || rc=1; \
	  python3 tools/rules/wide_metal.py --require Metal1,Metal2,Metal3,Metal4,Metal5 $(RULES_GDS) || rc=1; \
	  exit $$rc

# RECORDED RUNS
# At most 3 runs side by side, one ngspice thread each. CROSSINGS and BENCHES narrow `make crossings`
# to some crossings or benches (comma-separated), and BENCHES `make test-mode-mismatch` to one macro's
# bench; the other entries keep their last results.
JOBS ?= 3
crossings: all
	python3 tools/records.py crossings --jobs $(JOBS) $(if $(CROSSINGS),--corners $(CROSSINGS)) $(if $(BENCHES),--benches $(BENCHES))

isolation-corners: all
	python3 tools/records.py isolation-corners --jobs $(JOBS)

powerup: all
	python3 tools/records.py powerup --jobs $(JOBS)

test-mode-mismatch: all
	python3 tools/records.py test-mode-mismatch --jobs $(JOBS) $(if $(BENCHES),--benches $(BENCHES))

# the bias's start-up on a 20 us VCC ramp at the three corners (figures printed; design notes)
slow-powerup: all
	signoff sim records/slow_powerup.toml slow_powerup --corner tt,slow_cold,fast_hot -j $(JOBS) --out build/records/slow_powerup

# both macros' two-tone at tt, slow_cold and fast_hot and the output power sweep at tt, beside the model's
# (doc/characterisation.md); at most 3 runs side by side
two-tone: all
	python3 tools/two_tone.py --jobs $(JOBS)

# The ports' Touchstone files go to build/sparams/, the return-loss plot to doc/return_loss.png.
sparams: all
	python3 tools/rf_ports.py sparams --jobs $(JOBS)

operating-range: all
	python3 tools/rf_ports.py operating-range --jobs $(JOBS)

# CHARACTERISATION
# WRITE_ONLY=1 runs nothing and redraws from the last recorded run; CORNERS narrows the three sweeps.
CHARACTERISE = python3 tools/characterise.py --jobs $(JOBS) $(if $(WRITE_ONLY),--write-only) $(if $(CORNERS),--corners $(CORNERS))
gain-frequency: $(if $(WRITE_ONLY),,all)
	$(CHARACTERISE) gain-frequency

gain-lo-power: $(if $(WRITE_ONLY),,all)
	$(CHARACTERISE) gain-lo-power

# the single-ended macro's LO balance and return loss from 4.4 to 5.6 GHz, large-signal
lo-balun: $(if $(WRITE_ONLY),,all)
	$(CHARACTERISE) lo-balun

spectrum: $(if $(WRITE_ONLY),,all)
	$(CHARACTERISE) spectrum

test-mode-plot: $(if $(WRITE_ONLY),,all)
	$(CHARACTERISE) test-mode-plot

logic-sim: logic
	logic/run_logic.sh

flow:
	logic/run_flow.sh

deps:
	python3 -m pip install -q -r requirements.txt

pytest:
	python3 -m pytest -q tests

# Every configuration at once, each with its log; the logs are printed whole once all have ended.
signoff: all
	@mkdir -p build/signoff; pids=""; for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff/$$name.log 2>&1 & pids="$$pids $$!:$$config"; done; rc=0; \
	  for entry in $$pids; do pid=$${entry%%:*}; config=$${entry#*:}; name=$$(basename $$config .toml); \
	    wait $$pid || rc=1; echo "== signoff run $$config"; cat build/signoff/$$name.log; \
	    python3 tools/bench_times.py build/signoff/$$name || rc=1; done; exit $$rc

# The open items, printed whole on every test run; a missing list stops the run.
pending:
	@echo "== signoff/pending"; cat signoff/pending

test: all pytest rules pending signoff

clean:
	rm -rf build
