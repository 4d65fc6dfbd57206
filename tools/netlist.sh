#!/bin/sh
# netlist one xschem schematic as a subcircuit into build/
set -eu
sch=$1
out=${2:-build}
name=$(basename "$sch" .sch)
mkdir -p "$out" "${HOME:-/tmp}/.xschem"
rm -f "$out/$name.spice"
xschem -n -s -q -x --rcfile "$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc" \
    --tcl 'set undo_type memory; set top_is_subckt 1' \
    -o "$out" -N "$name.spice" "$sch" >"$out/$name.xschem.log" 2>&1 || true
if ! grep -q "^.subckt $name " "$out/$name.spice" 2>/dev/null || ! grep -q '^.ends' "$out/$name.spice"; then
    echo "netlist: no subcircuit $name in $out/$name.spice" >&2
    cat "$out/$name.xschem.log" >&2
    exit 1
fi
