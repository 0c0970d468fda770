# balfilt

PYTHON ?= python3
CONFIG := signoff/balfilt.toml
CROSSING_CONFIG := benches/crossings.toml
RECORD_CONFIG := benches/records.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DUTY_CONFIG := benches/duty_sweep.toml
JOBS ?= $(shell nproc)
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# Drawn cells, each with its layout script, the files that script reads, its sign-off
# configuration and the environment that the script takes
DRAWN := opamp sh biquad1 biquad2 phasegen biasgen
script_opamp := layout/opamp.py
config_opamp := signoff/opamp.toml
script_phasegen := layout/phasegen.py
reads_phasegen := cells/phasegen.spice scripts/merge_fingers.py
config_phasegen := signoff/support.toml
script_biasgen := layout/biasgen.py
config_biasgen := signoff/support.toml
$(foreach cell,sh biquad1 biquad2,$(eval script_$(cell) := layout/arrays.py) \
	$(eval reads_$(cell) := cells/$(cell).spice) $(eval config_$(cell) := signoff/arrays.toml) \
	$(eval env_$(cell) := ARRAYS_CELLS=$(cell)))

# The analog core: the drawn blocks placed and wired, extracted as one and merged onto the
# names of its flattened schematic
CORE_BLOCKS := phasegen biasgen sh biquad1 biquad2 opamp
DRAWN += balfilt_core
script_balfilt_core := layout/core.py
reads_balfilt_core := $(CORE_BLOCKS:%=build/layout/%.gds)
config_balfilt_core := signoff/core.toml
schematics_balfilt_core := $(CORE_BLOCKS:%=cells/%.spice)

DRAWN_GDS := $(DRAWN:%=build/layout/%.gds)
DRAWN_NETLISTS := $(DRAWN:%=build/layout/%.spice)
# merged is emptied so that the match runs before the merged netlist exists
EXTRACT = signoff extract $(config_$(1)) -D merged= $(1)
FILTER_BENCHES := function tone_1m tone_4m tone_5m thd psrr power duty
BLOCK_BENCHES := opamp_loop opamp_wake opamp_gain startup phasegen sh
CORNERS := tt,ss,ff
MODEL_CORNERS := tt ss ff
CROSSINGS := ss_hot_low,ss_cold_high,ff_hot_low,ff_cold_high,sf_cold,sf_hot,fs_cold,fs_hot,ss_bcs,ff_wcs
SIM := signoff sim -j $(JOBS)
# Print one table from several, keeping the first header only
JOIN_TABLES := awk 'FNR <= 2 && NR > FNR { next } { print }'
export TMPDIR := /tmp

.PHONY: FORCE all seq biquads layout drc lvs pex rules layout-plot logic flow model typ corners mismatch crossings reader positions duty-sweep datasheet test pytest signoff clean

all: seq layout

# Synthesised sequencer: kit cells on transistors, and the same netlist for d_cosim
seq: build/seq/balfilt_seq.spice build/seq/balfilt_seq.vvp

build/seq/balfilt_seq.v: rtl/balfilt_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	yosys -q -c scripts/synth_seq.tcl

build/seq/balfilt_seq.spice: build/seq/balfilt_seq.v scripts/vlog2spice.py
	$(PYTHON) scripts/vlog2spice.py build/seq/balfilt_seq.v $@

build/seq/balfilt_seq_flat.v: build/seq/balfilt_seq.v scripts/flatten_seq.tcl
	yosys -q -c scripts/flatten_seq.tcl

build/seq/balfilt_seq.vvp: build/seq/balfilt_seq_flat.v benches/seq_cosim.v
	iverilog -s balfilt_seq_cosim -o $@ benches/seq_cosim.v build/seq/balfilt_seq_flat.v

# Capacitor arrays and switches of both sections
biquads:
	$(PYTHON) scripts/gen_biquad.py

# Drawn cells: PCells and typed wires
layout: $(DRAWN_GDS)

# The kit's PCell library writes and deletes fixed file names in the temporary folder, so
# two KLayout runs at once (planted faults build side by side) each get a folder of their own.
# Called as $(call DRAW,script,environment).
DRAW = folder=$$(mktemp -d) && TMPDIR=$$folder $(2) KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $(1); \
	status=$$?; rm -rf $$folder; exit $$status

.SECONDEXPANSION:
$(DRAWN_GDS): build/layout/%.gds: $$(script_$$*) layout/draw.py $$(reads_$$*)
	$(call DRAW,$(script_$*),$(env_$*))

# The kit's DRC on one thread, density rules left out, into build/layout/drc_CELL
drc: layout
	@for cell in $(DRAWN); do \
		rm -rf build/layout/drc_$$cell; \
		$(PYTHON) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=build/layout/$$cell.gds --topcell=$$cell \
			--run_dir=build/layout/drc_$$cell --mp=1 --no_density || exit 1; \
	done

# Magic's extraction matched against each schematic, written to build/extracted/CELL.spice
lvs: layout
	$(foreach cell,$(DRAWN),$(call EXTRACT,$(cell)) &&) true

# The same netlists with each device's fingers merged back, which simulate three times faster
pex: $(DRAWN_NETLISTS)

$(DRAWN_NETLISTS): build/layout/%.spice: build/layout/%.gds cells/%.spice $$(schematics_$$*) scripts/merge_fingers.py
	$(call EXTRACT,$*)
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice cells/$*.spice $(schematics_$*) $@

# Latch-up tie distance, wide-line spacing and MIM area, measured by the project's own script
rules: layout
	@status=0; for gds in $(DRAWN_GDS); do \
		echo "rules $$gds"; $(PYTHON) -m balfilt.rules $$gds || status=1; \
	done; exit $$status

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/opamp.gds doc/opamp_layout.png
	$(PYTHON) layout/plot.py $(patsubst %,build/layout/%.gds,sh biquad1 biquad2) doc/arrays_layout.png
	$(PYTHON) layout/plot.py build/layout/phasegen.gds doc/phasegen_layout.png
	$(PYTHON) layout/plot.py build/layout/biasgen.gds doc/biasgen_layout.png
	$(PYTHON) layout/plot.py build/layout/balfilt_core.gds doc/core_layout.png

# Sequencer slot-table bench and netlist reset test in Icarus
logic: build/seq/balfilt_seq.v
	bash benches/logic/run.sh

# Sequencer through the stock OpenROAD flow: slack and violations of the routed layout
flow:
	flow/run.sh

# Whole filter at the typical corner, one ngspice run a core
typ: seq pex
	@$(SIM) $(CONFIG) $(FILTER_BENCHES) --corner tt --out build/typ; status=$$?; \
	cat build/typ/spec/table.md; exit $$status

corners: seq pex
	@$(SIM) $(RECORD_CONFIG) $(FILTER_BENCHES) $(BLOCK_BENCHES) opamp_positions noise recovery --corner $(CORNERS) --out build/corners; status=$$?; \
	cat build/corners/spec/table.md; exit $$status

# Fixed-seed mismatch at the typical corner
mismatch: seq pex
	@status=0; \
	$(SIM) $(CONFIG) opamp_wake opamp_loop startup --samples 20 --corner tt --out build/mismatch/blocks || status=1; \
	$(SIM) $(CONFIG) tone_4m function --samples 5 --corner tt --out build/mismatch/filter || status=1; \
	$(JOIN_TABLES) build/mismatch/blocks/spec/table.md build/mismatch/filter/spec/table.md; exit $$status

# Each block's shortest bench at the crossings, and the level shifters over VDDD
crossings: seq pex
	@status=0; \
	$(SIM) $(CROSSING_CONFIG) opamp_loop opamp_wake opamp_gain startup sh function --corner $(CROSSINGS) --out build/crossings/blocks || status=1; \
	$(SIM) $(CROSSING_CONFIG) phasegen --corner $(CROSSINGS) --at vddd=1.08,1.32 --out build/crossings/phasegen || status=1; \
	$(JOIN_TABLES) build/crossings/blocks/spec/table.md build/crossings/phasegen/spec/table.md; exit $$status

# Whole filter at ss with a switched 2 pF reader at VOUT in place of the fixed load
reader: seq pex
	@$(SIM) $(RECORD_CONFIG) reader_tone_1m reader_thd --corner ss --out build/reader; status=$$?; \
	cat build/reader/spec/table.md; exit $$status

# Loop gain of each op-amp in its place in the extracted core, in P1 and P2
positions: pex
	$(SIM) $(RECORD_CONFIG) core_positions --corner $(CORNERS) --out build/positions

# Supply power at tt for 4 to 8 bias-on slots; a failed point is tabled, not gated
duty-sweep: seq pex
	@$(SIM) $(DUTY_CONFIG) power_duty --corner tt --at bias_slots=4,5,6,7,8 --out build/duty_sweep || \
		echo "duty-sweep: some runs failed; they are listed as failed"
	$(PYTHON) scripts/duty_sweep.py build/duty_sweep

# Error and noise model at each sign-off corner, on its block benches (build/model/CORNER)
model: seq pex
	$(MAKE) -j3 $(MODEL_CORNERS:%=build/model/%.json)

build/model/%.json: FORCE
	$(PYTHON) -m balfilt.model --corner $* --json $@

FORCE:

# Datasheet from the last sign-off run's values and the model; RUN_COMMIT names the commit
# of the tree that made that run
datasheet: model
	$(PYTHON) scripts/datasheet.py build/signoff/balfilt/spec/values.csv --model $(MODEL_CORNERS:%=build/model/%.json) \
		$(if $(RUN_COMMIT),--run-commit $(RUN_COMMIT))

test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration at once, each into its own log, which is printed whole when it ends.
# The small ones finish inside the filter's run, which leaves about a quarter of the cores idle.
signoff: seq pex
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		log=build/signoff/$$(basename $$config .toml).log; \
		echo "signoff run $$config, log $$log"; \
		( start=$$(date +%s); status=0; \
		  signoff run $$config > $$log 2>&1 || status=$$?; \
		  seconds=$$(( $$(date +%s) - start )); \
		  ( flock 9; echo "== signoff run $$config"; cat $$log; \
		    echo "== signoff run $$config took $$seconds s, exit $$status" ) 9> build/signoff/print.lock; \
		  exit $$status ) & \
		pids="$$pids $$!"; \
	done; \
	status=0; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	exit $$status

clean:
	rm -rf build
