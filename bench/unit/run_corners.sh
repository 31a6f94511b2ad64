#!/bin/sh
# Runs a unit deck at corners of corners.lib, one run at a time, in a folder that holds its cell netlists.
# Usage: run_corners.sh DECK OUT PATTERN CORNER...; DECK's first .lib line names corners.lib.
set -e
here=$(cd "$(dirname "$0")" && pwd)
deck=$1 out=$2 pattern=$3
shift 3
cp "$here/corners.lib" "$out/corners.lib"

status=0
for corner in ${*:-ss_cold tt ff_hot}; do
    sed "s/^\.lib corners\.lib .*/.lib corners.lib $corner/" "$here/$deck" > "$out/$corner.sp"
    sh "$here/run_deck.sh" "$out" "$corner" "$corner" "$pattern" || status=1
done
exit $status
