#!/bin/sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"

sed -e "s|{{netlist}}|$PDK_ROOT/$PDK/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice|" \
    -e 's|{{load_p1}}|5f|' -e 's|{{load_p2}}|20f|' "$here/inv_1.sp" > "$work/clean.sp"

# VARIANTS
sed -e '/^echo probearc p2 echo_load/i meas tran bad trig v(a) val=5 rise=1 targ v(y) val=0.6 fall=1' \
    -e '/^echo probearc p2 tf/a echo probearc p2 bad = $\&bad' \
    "$work/clean.sp" > "$work/bad_measure.sp"
sed -e 's/^alterparam cl=/alterparam cll=/' "$work/clean.sp" > "$work/bad_alterparam.sp"
sed -e 's/mos_tt/mos_xx/' "$work/clean.sp" > "$work/bad_section.sp"

# RUNS
for deck in clean bad_measure bad_alterparam bad_section; do
  (cd "$work" && ngspice -b -o "$deck.log" "$deck.sp" < /dev/null > /dev/null 2>&1) || true
  cp "$work/$deck.log" "$here/inv_1_$deck.txt"
done
