#!/bin/sh
# Runs OUT/NAME.sp in ngspice and prints its figures that match PATTERN under a "== LABEL" line.
# Usage: run_deck.sh OUT NAME LABEL PATTERN; exits 1 when ngspice fails or its log reports an error.
out=$1 name=$2 label=$3 pattern=$4
if (cd "$out" && ngspice -b "$name.sp" > "$name.log" 2>&1) && ! grep -qi "error" "$out/$name.log"; then
    echo "== $label"
    grep -E "^($pattern) " "$out/$name.log"
else
    echo "== $label: ngspice failed, see $out/$name.log" >&2
    exit 1
fi
