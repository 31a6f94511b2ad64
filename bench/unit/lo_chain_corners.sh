#!/bin/sh
# lo_chain.sp at the three corners and at their crossings, one run at a time
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/unit/lo_chain
mkdir -p "$out"

# CELL NETLISTS
for cell in tank_buffer polyphase lo_buffer; do
    test -s "$root/build/xschem/$cell.spice" || { echo "no build/xschem/$cell.spice; run make netlists" >&2; exit 1; }
    sed 's/^\*\*\.\(subckt\|ends\)/.\1/' "$root/build/xschem/$cell.spice" > "$out/$cell.spice"
done

# RUNS
# A case is a section of corners.lib, optionally with the supply and temperature of a crossing
# (ss_cold:1.62:105) and with the res and cap corners swapped (ss_cold:1.62:-40:low), or a mismatch
# section of the kit with its seed (tt_mm:7).
cases=${*:-"tt ss_cold ff_hot ss_cold:1.62:105 ff_hot:1.98:-40 ff_hot:1.62:105 ss_cold:1.62:-40:low ff_hot:1.98:105:high"}
kit=${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice
status=0
for item in $cases; do
    section=$(echo "$item" | cut -d: -f1)
    vdd=$(echo "$item" | cut -s -d: -f2)
    temp=$(echo "$item" | cut -s -d: -f3)
    rescap=$(echo "$item" | cut -s -d: -f4)
    name=$(echo "$item" | tr ':' '_')
    deck=$out/$name.sp
    case $section in
    *_mm)
        sed -e "s#^\.lib .*#.lib $kit $section\n.option seed=$vdd#" "$here/lo_chain.sp" > "$deck" ;;
    *)
        sed -n "/^\.lib $section\$/,/^\.endl $section\$/p" "$here/corners.lib" > "$out/$name.lib"
        if [ -n "$rescap" ]; then
            sed -i -e "s/parameters_res_[a-z]*/parameters_res_$rescap/" -e "s/parameters_cap_[a-z]*/parameters_cap_$rescap/" \
                -e "s/res_[a-z]*__cap_[a-z]*/res_${rescap}__cap_$rescap/g" "$out/$name.lib"
        fi
        sed -e "s#^\.lib .*#.lib $out/$name.lib $section#" -e '/^\.param vdd=/d' -e '/^\.temp /d' "$here/lo_chain.sp" > "$deck"
        if [ -n "$vdd" ]; then
            sed -i "/^\.lib /a .param vdd=$vdd\n.temp $temp" "$deck"
        fi ;;
    esac
    sh "$here/run_deck.sh" "$out" "$name" "$item" \
        'lo_.._pp|iq_phase(_mid)?_deg|lo_mirror_vds_min|pre_mirror_vds_min|idd_lo_[iq]_ma|tank_cin_ff' || status=1
done
exit $status
