#!/bin/sh
# slimmer_power_up.sp at the three corners of the macro, one run at a time
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/unit/slimmer_power_up
mkdir -p "$out"

for cell in bias pulse_slimmer; do
    test -s "$root/build/xschem/$cell.spice" || { echo "no build/xschem/$cell.spice; run make netlists" >&2; exit 1; }
    sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$root/build/xschem/$cell.spice" > "$out/$cell.spice"
done
cp "$here/corners.lib" "$out/corners.lib"

status=0
for corner in ${*:-ss_cold tt ff_hot}; do
    sed "s/^\.lib corners\.lib .*/.lib corners.lib $corner/" "$here/slimmer_power_up.sp" > "$out/$corner.sp"
    if (cd "$out" && ngspice -b "$corner.sp" > "$corner.log" 2>&1) && ! grep -qi "error" "$out/$corner.log"; then
        echo "== $corner"
        grep -E '^(final_low_first|final_high|settle_inj_en_low_ns|offset_at_inj_en_pct|settle_inj_en_high_us) ' "$out/$corner.log"
    else
        echo "== $corner: ngspice failed, see $out/$corner.log" >&2
        status=1
    fi
done
exit $status
