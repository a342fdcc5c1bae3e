#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

fail() { echo "flow_seq: $*" >&2; exit 1; }

# work folder
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
work=$(cd "$run" && pwd)/orfs
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/gibmix_seq/base
logs=$work/logs/sky130hd/gibmix_seq/base
reports=$work/reports/sky130hd/gibmix_seq/base

# The flow's KLayout deck for sky130hd skips the front-end rules (npc.2 beside
# a conb_1 among them) and asks for four threads, so a run-time copy checks
# both groups on one thread.
deck=$work/sky130hd.lydrc
sed -e 's/^FEOL *= *false/FEOL = true/' -e 's/^threads([0-9]*)/threads(1)/' \
    "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^FEOL = true' "$deck" && grep -q '^threads(1)' "$deck" \
    || fail "the flow DRC deck no longer has the FEOL or threads line"

orfs() {
    (cd "$work" && make --no-print-directory --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        KLAYOUT_DRC_FILE="$deck" "$@")
}

# flow to the final stage, then DRC
orfs >"$work/flow.log" 2>&1 && orfs drc >>"$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef"; do
    [ -s "$file" ] || fail "missing $file"
done

# integer metric from a stage's json
metric() {
    python3 - "$logs/$1.json" "$2" <<'EOF' || fail "no integer $2 in $1.json"
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
if isinstance(value, bool) or not isinstance(value, int) or value < 0:
    sys.exit(1)
print(value)
EOF
}

# design-rule violations
route=$(metric 5_2_route detailedroute__route__drc_errors)
antenna=$(metric 5_2_route detailedroute__antenna__violating__nets)
slew=$(metric 6_report finish__timing__drv__max_slew)
cap=$(metric 6_report finish__timing__drv__max_cap)
fanout=$(metric 6_report finish__timing__drv__max_fanout)
grep -q '</report-database>' "$reports/6_drc.lyrdb" || fail "unfinished 6_drc.lyrdb"
drc=$(grep -c '<item>' "$reports/6_drc.lyrdb" || true)
violations=$((route + antenna + slew + cap + fanout + drc))

# worst slack, one corner's Liberty at a time
cat >"$work/slack.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
EOF
slacks=()
for corner in slow fast; do
    lib=$(orfs "print-${corner^^}_LIB_FILES" | sed -n "s/^${corner^^}_LIB_FILES: //p")
    [ -f "$lib" ] || fail "no Liberty for the $corner corner"
    log=$work/slack_$corner.log
    CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit -threads 1 "$work/slack.tcl" >"$log" 2>&1 \
        || fail "STA failed at the $corner corner, see $log"
    for side in max min; do
        value=$(sed -nE "s/^worst slack $side (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
        [ -n "$value" ] || fail "no finite $side slack in $log"
        slacks+=("$value")
    done
done
slack=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)

echo "violations = $violations"
echo "slack_ns = $slack"
