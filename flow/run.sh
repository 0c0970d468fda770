#!/usr/bin/env bash
# Sequencer through the OpenROAD flow

set -euo pipefail

root=$PWD
if [ ! -f rtl/balfilt_seq.sv ] || [ -z "${FLOW_HOME:-}" ]; then
    echo "error: run from the project's root with FLOW_HOME set" >&2
    exit 1
fi

# Work under the sign-off run, else under build
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
results=$work/results/ihp-sg13g2/balfilt_seq/base
logs=$work/logs/ihp-sg13g2/balfilt_seq/base

# Run the stock flow on one thread
# make runs in the work folder, because extraction writes a scratch file into
# the current folder, which must not be the flow's own.
echo "flow: running ORFS in $work"
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 finish 2>&1) | tee "$work/flow.log" \
        | sed -un 's/^Running \(.*\)\.tcl, stage \(.*\)/flow: \2/p'; then
    tail -n 20 "$work/flow.log" >&2
    echo "error: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow: done in $((SECONDS - start)) s"

# Time the routed design at each corner
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
cat > "$work/slack.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
foreach corner {slow fast} {
    puts [format "setup_slack_%s_ns = %.4f" \$corner [sta::worst_slack -corner \$corner -max]]
    puts [format "hold_slack_%s_ns = %.4f" \$corner [sta::worst_slack -corner \$corner -min]]
}
EOF
echo "flow: timing 6_final.odb"
if ! openroad -no_init -no_splash -exit "$work/slack.tcl" > "$work/slack.log" 2>&1; then
    cat "$work/slack.log" >&2
    echo "error: OpenSTA failed on the routed design" >&2
    exit 1
fi

# Pick one figure from a file, failing when it is absent
figure() {
    local value
    value=$(sed -n "$2" "$1" 2>/dev/null | tail -n 1)
    if [[ ! $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]]; then
        echo "error: no figure for '$2' in $1" >&2
        exit 1
    fi
    echo "$value"
}

# Collect slack
worst=
for check in setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    value=$(figure "$work/slack.log" "s/^$check = \(.*\)/\1/p")
    echo "$check = $value"
    if [ -z "$worst" ] || awk "BEGIN { exit !($value < $worst) }"; then
        worst=$value
    fi
done
echo "worst_slack_ns = $worst"

# Collect violations
# The DRC report is empty when the router ends clean, so the count comes from
# its last iteration in the log, and the report must still exist.
if [ ! -f "$work/reports/ihp-sg13g2/balfilt_seq/base/5_route_drc.rpt" ]; then
    echo "error: no 5_route_drc.rpt" >&2
    exit 1
fi
drc=$(figure "$logs/5_2_route.log" 's/.*DRT-0199\] *Number of violations = \([0-9]*\)\..*/\1/p')
antenna=$(figure "$logs/5_2_route.log" 's/.*ANT-0002\] Found \([0-9]*\) net violations\..*/\1/p')
echo "routing_drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "violations = $((drc + antenna))"
