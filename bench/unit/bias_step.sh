#!/bin/sh
# bias_step.sp at the three corners of the macro
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# BIAS_NETLIST runs another netlist of the cell, for example one written from an older bias.sch.
netlist=${BIAS_NETLIST:-$root/build/xschem/bias.spice}
out=$root/build/unit/bias_step/$(basename "$netlist" .spice)
mkdir -p "$out"

test -s "$netlist" || { echo "no $netlist; run make netlists" >&2; exit 1; }
sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$netlist" > "$out/bias.spice"
exec sh "$here/run_corners.sh" bias_step.sp "$out" \
    'n(tail|inj|buf|delay) settle_v_ns|ibias_(rise|fall)_mv|high_current_end_ns|idd_.*_ua' "$@"
