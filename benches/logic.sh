#!/usr/bin/env bash
set -euo pipefail

cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
rm -f "$work"/seq_tb.* "$work"/seq_reset_tb.*

# the kit's functional models, with the unit delay that its flip-flop models ask for
for bench in seq_tb seq_reset_tb; do
    if ! iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -o "$work/$bench.vvp" \
            "benches/$bench.sv" rtl/gibmix_seq.sv model/gibmix_model.sv \
            "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" > "$work/$bench.compile.log" 2>&1; then
        tail -n 20 "$work/$bench.compile.log" >&2
        echo "logic.sh: $bench did not compile" >&2
        exit 1
    fi
    if ! vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1; then
        tail -n 20 "$work/$bench.log" >&2
        echo "logic.sh: $bench did not run to its end" >&2
        exit 1
    fi
done

# failure lines, then exactly one line per figure
grep -h '^FAIL' "$work/seq_tb.log" "$work/seq_reset_tb.log" || true
for figure in 'failures' 'unknown_outputs'; do
    lines=$(grep -hE "^$figure = [0-9]+$" "$work/seq_tb.log" "$work/seq_reset_tb.log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
        echo "logic.sh: no single '$figure = N' line in the bench output" >&2
        exit 1
    fi
    echo "$lines"
done
