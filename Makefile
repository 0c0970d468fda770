# balfilt

PYTHON ?= python3
CONFIG := signoff/balfilt.toml
FILTER_BENCHES := function tone_1m tone_4m tone_5m thd power duty
CORNERS := tt ss ff
MISMATCH_SAMPLES := 5
export TMPDIR := /tmp

.PHONY: all seq biquads typ corners mismatch positions test pytest signoff clean

all: seq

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

# Whole filter at the typical corner
typ: seq
	@for bench in $(FILTER_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

corners: seq
	@for corner in $(CORNERS); do \
		for bench in $(FILTER_BENCHES); do \
			signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; \
		done; \
	done

mismatch: seq
	@for bench in $(FILTER_BENCHES); do \
		signoff sim $(CONFIG) $$bench --samples $(MISMATCH_SAMPLES) || exit 1; \
	done

# Loop gain of the op-amp at its lightest positions in the filter
positions:
	signoff sim $(CONFIG) opamp_positions --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
