#!/usr/bin/env bash
# Shortest bench of each block at the crossing corners, outside CI.
set -euo pipefail
out=build/crossings
rm -rf "$out" && mkdir -p "$out"

corners="ff_low_hot ff_high_cold tt_rc_low tt_rc_high"
benches="s11 conversion compression lo_drive"

for bench in $benches; do
    for corner in $corners; do
        echo "$bench $corner"
    done
done | xargs -P 4 -n 2 sh -c 'signoff sim benches/crossings.toml "$0" --corner "$1" --out build/crossings/"$0"_"$1" > build/crossings/"$0"_"$1".log 2>&1 || echo "failed: $0 at $1" >> build/crossings/failed'

for bench in $benches; do
    for corner in $corners; do
        grep -h "^$bench $corner:" "$out/${bench}_$corner.log" || echo "no figures: $bench at $corner" >> "$out/failed"
    done
done
if [ -f "$out/failed" ]; then
    cat "$out/failed"
    exit 1
fi
