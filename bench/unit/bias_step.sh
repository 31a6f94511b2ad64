#!/bin/sh
# bias_step.sp at the three corners of the macro, one run at a time
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# BIAS_NETLIST runs another netlist of the cell, for example one written from an older bias.sch.
netlist=${BIAS_NETLIST:-$root/build/xschem/bias.spice}
out=$root/build/unit/bias_step/$(basename "$netlist" .spice)
mkdir -p "$out"

test -s "$netlist" || { echo "no $netlist; run make netlists" >&2; exit 1; }
sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$netlist" > "$out/bias.spice"
cp "$here/corners.lib" "$out/corners.lib"

status=0
for corner in ${*:-ss_cold tt ff_hot}; do
    sed "s/^\.lib corners\.lib .*/.lib corners.lib $corner/" "$here/bias_step.sp" > "$out/$corner.sp"
    if (cd "$out" && ngspice -b "$corner.sp" > "$corner.log" 2>&1) && ! grep -qi "error" "$out/$corner.log"; then
        echo "== $corner"
        grep -E '^(n(tail|inj|buf|delay) settle_v_ns|ibias_(rise|fall)_mv|high_current_end_ns|idd_.*_ua) ' "$out/$corner.log"
    else
        echo "== $corner: ngspice failed, see $out/$corner.log" >&2
        status=1
    fi
done
exit $status
