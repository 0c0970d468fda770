#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus

set -euo pipefail

cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
rtl=rtl/balfilt_seq.sv
netlist=build/seq/balfilt_seq.v

# Work in the sign-off run folder, or a temporary one
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR
else
    work=$(mktemp -d -t logic.XXXXXX)
fi
echo "logs in $work"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Compile one bench, run it and pass on its output, which must end in its figure
run_bench() {
    local name=$1 figure=$2
    shift 2
    echo "compiling $name"
    iverilog "$@" -o "$work/$name.vvp" >"$work/$name.compile.log" 2>&1 ||
        fail "iverilog failed on $name, see $work/$name.compile.log"
    echo "running $name"
    vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1 ||
        fail "vvp failed on $name, see $work/$name.log"
    cat "$work/$name.log"
    grep -Eq "^$figure = [0-9]+$" "$work/$name.log" ||
        fail "$name printed no $figure, see $work/$name.log"
}

# Check the RTL against the slot table
run_bench seq_tb failures -g2012 -s seq_tb benches/logic/seq_tb.sv "$rtl"

# Reset the synthesised netlist on the kit's cell models
[ -f "$netlist" ] || fail "$netlist is missing, run make seq"
[ "$netlist" -nt "$rtl" ] || fail "$netlist is older than $rtl, run make seq"
# The kit's flops read CLK and D through the delayed nets of $setuphold. Icarus makes
# those copies of the pins and skips the timing checks, whose limits are all zero here.
run_bench seq_reset_tb unknown_outputs -g2012 -gspecify -s seq_reset_tb \
    benches/logic/seq_reset_tb.sv "$netlist" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
