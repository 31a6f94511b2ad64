#!/bin/sh
# tank_wiring.sp at tt: the drawn core and bank extracted capacitance-only, as the macro's benches run
# them, against the same layouts extracted with their wiring's resistance (parasitics = "rc").
# The resistance extraction runs in a project root of its own under the run folder, so that
# build/extracted keeps the capacitance-only netlists.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/unit/tank_wiring
scratch=$out/root
rm -rf "$out"
mkdir -p "$scratch/signoff" "$scratch/build/layout" "$scratch/build/xschem"

for cell in ilo_core trim_bank; do
    for file in build/layout/$cell.gds build/xschem/$cell.spice build/extracted/$cell.spice; do
        test -s "$root/$file" || { echo "no $file; run make layout extracted" >&2; exit 1; }
    done
    cp "$root/build/layout/$cell.gds" "$scratch/build/layout/"
    cp "$root/build/xschem/$cell.spice" "$scratch/build/xschem/"
    cp "$root/signoff/$cell.limits.toml" "$scratch/signoff/"
    # the cell's configuration without the reduced netlist, with the wiring's resistance extracted
    sed -e '/^extracted = /d' -e "s|^layout = \"build/layout/$cell.gds\"|&\nparasitics = \"rc\"|" \
        "$root/signoff/$cell.toml" > "$scratch/signoff/$cell.toml"
    grep -q '^parasitics = "rc"' "$scratch/signoff/$cell.toml" || { echo "no layout key in signoff/$cell.toml" >&2; exit 1; }
    (cd "$scratch" && signoff extract "signoff/$cell.toml" "$cell") > "$out/$cell.extract.log" 2>&1 \
        || { echo "signoff extract of $cell failed, see $out/$cell.extract.log" >&2; exit 1; }
    grep -q '^R' "$scratch/build/extracted/$cell.spice" || { echo "the rc extraction of $cell holds no resistor" >&2; exit 1; }
    sed "s/^\.subckt $cell /.subckt ${cell}_rc /" "$scratch/build/extracted/$cell.spice" > "$out/${cell}_rc.spice"
    sed "s/^\.subckt $cell /.subckt ${cell}_c /" "$root/build/extracted/$cell.spice" > "$out/${cell}_c.spice"
done
for cell in bias tank_buffer; do
    test -s "$root/build/xschem/$cell.spice" || { echo "no build/xschem/$cell.spice; run make netlists" >&2; exit 1; }
    sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$root/build/xschem/$cell.spice" > "$out/$cell.spice"
done
cp "$root/spice/tank_inductor.spice" "$here/corners.lib" "$here/tank_wiring.sp" "$out/"
exec sh "$here/run_deck.sh" "$out" tank_wiring tt 'core_[a-z_]+|code_[0-9]+'
