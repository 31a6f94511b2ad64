#!/bin/sh
# slimmer_power_up.sp at the three corners of the macro
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/unit/slimmer_power_up
mkdir -p "$out"

for cell in bias pulse_slimmer; do
    test -s "$root/build/xschem/$cell.spice" || { echo "no build/xschem/$cell.spice; run make netlists" >&2; exit 1; }
    sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$root/build/xschem/$cell.spice" > "$out/$cell.spice"
done
exec sh "$here/run_corners.sh" slimmer_power_up.sp "$out" \
    'final_low_first|final_high|settle_inj_en_low_ns|offset_at_inj_en_pct|settle_inj_en_high_us' "$@"
