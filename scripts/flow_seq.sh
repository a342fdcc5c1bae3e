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

# timing at the kit's two slow Liberty files and its fast one
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
corners=(ss_100c ss_n40c ff_n40c)
declare -A liberty=(
    [ss_100c]=sky130_fd_sc_hd__ss_100C_1v60.lib
    [ss_n40c]=sky130_fd_sc_hd__ss_n40C_1v60.lib
    [ff_n40c]=sky130_fd_sc_hd__ff_n40C_1v95.lib
)

# Both checks print nothing when clean, so each is fenced by marker lines, and
# the worst pulse width is reported too, to show that pulse widths were checked
# at all. Any line that the parse below does not expect fails the bench.
cat >"$work/sta.tcl" <<'EOF'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
puts "pulse_width begin"
report_check_types -min_pulse_width -violators
puts "pulse_width end"
puts "pulse_width_worst begin"
report_check_types -min_pulse_width
puts "pulse_width_worst end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta end"
EOF

# setup and hold slack of one log, after its checks
sta_log() {
    python3 - "$1" <<'EOF'
import re, sys

path = sys.argv[1]
try:
    lines = [line.rstrip() for line in open(path)]
except OSError:
    sys.exit(f"flow_seq: no STA log {path}")

blocks, slack, unexpected = {}, {}, []
block, ended = None, False
for line in lines:
    marker = re.fullmatch(r"(check_setup|pulse_width|pulse_width_worst) (begin|end)", line)
    if marker:
        name, edge = marker.groups()
        if edge == "begin" and block is None and name not in blocks:
            block, blocks[name] = name, []
        elif edge == "end" and block == name:
            block = None
        else:
            unexpected.append(line)
    elif block is not None:
        if line.strip():
            blocks[block].append(line)
    elif re.fullmatch(r"worst slack (max|min) -?[0-9]+\.[0-9]+", line) and line.split()[2] not in slack:
        slack[line.split()[2]] = line.split()[3]
    elif line == "sta end" and not ended:
        ended = True
    elif line.strip() and line != "[INFO ORD-0030] Using 1 thread(s).":
        unexpected.append(line)

errors = [f"unexpected line: {line}" for line in unexpected]
if block is not None or not ended or sorted(blocks) != ["check_setup", "pulse_width", "pulse_width_worst"]:
    errors.append("the checks did not run to their end")
errors += [f"check_setup: {line}" for line in blocks.get("check_setup", [])]
errors += [f"pulse width: {line}" for line in blocks.get("pulse_width", [])]

# two header lines, a rule and the worst pin, which must be met
worst = blocks.get("pulse_width_worst", [])
row = r"\S+ \((high|low)\)( +-?[0-9]+\.[0-9]+){3} \(MET\)"
if len(worst) != 4 or not re.fullmatch(r"-+", worst[2]) or not re.fullmatch(row, worst[3]):
    errors.append("no met pulse-width check in the form expected")
if sorted(slack) != ["max", "min"]:
    errors.append("no finite setup and hold slack")

if errors:
    sys.exit("\n".join(f"{path}: {error}" for error in errors))
print(slack["max"], slack["min"])
EOF
}

slacks=()
figures=()
for corner in "${corners[@]}"; do
    lib=$kit_lib/${liberty[$corner]}
    [ -f "$lib" ] || fail "no Liberty $lib"
    log=$work/sta_$corner.log
    CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads 1 "$work/sta.tcl" >"$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "STA failed at $corner, see $log"; }
    values=$(sta_log "$log") || fail "STA checks failed at $corner"
    read -r setup hold <<<"$values"
    slacks+=("$setup" "$hold")
    figures+=("slack_${corner}_setup_ns = $setup" "slack_${corner}_hold_ns = $hold")
done
slack=$(printf '%s\n' "${slacks[@]}" | sort -g | head -n 1)

# reset test on the routed netlist, with the kit's functional cell models
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
reset=$work/seq_reset_gl
iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -DGATE_LEVEL -o "$reset.vvp" \
        "$root/benches/seq_reset_tb.sv" "$results/6_final.v" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" >"$reset.compile.log" 2>&1 \
    || { tail -n 20 "$reset.compile.log" >&2; fail "the routed reset test did not compile"; }
vvp -n "$reset.vvp" >"$reset.log" 2>&1 \
    || { tail -n 20 "$reset.log" >&2; fail "the routed reset test did not run to its end"; }
grep '^FAIL' "$reset.log" >&2 || true
routed=$(sed -nE 's/^unknown_outputs = ([0-9]+)$/\1/p' "$reset.log")
[ "$(printf '%s' "$routed" | grep -c .)" = 1 ] \
    || fail "no single 'unknown_outputs = N' line in $reset.log"

echo "violations = $violations"
echo "slack_ns = $slack"
printf '%s\n' "${figures[@]}"
echo "routed_unknown_outputs = $routed"
