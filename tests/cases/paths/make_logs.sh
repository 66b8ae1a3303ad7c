#!/bin/sh
# Usage: LIBRARY=lib PROBEARC=probearc tests/cases/paths/make_logs.sh
set -eu

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
fixtures="$root/tests/fixtures/paths"
library=$(cd "$(dirname "$LIBRARY")" && pwd)/$(basename "$LIBRARY")
probearc=$(cd "$(dirname "$PROBEARC")" && pwd)/$(basename "$PROBEARC")
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
chain="$work/build/paths/tt/chain"

# CLEAN RUN
make -C "$root/sta" BUILD="$work/build" LIBRARY="$library" PROBEARC="$probearc" logs > /dev/null
cp "$work/build/paths/tt/sta.log" "$fixtures/sta_clean.txt"
cp "$work/build/paths/tt/spice/chain.log" "$fixtures/spice_clean.txt"

# VARIANTS
# A wire load that the library does not hold makes OpenSTA warn and still time every path.
sed -e '0,/delay_model/s//default_wire_load : "none_such";\n  delay_model/' "$library" > "$work/warning.lib"
(LIBRARY="$work/warning.lib" CHAIN="$chain" sta -no_init -exit "$root/sta/timed_path.tcl" > "$fixtures/sta_warning.txt" 2>&1) || true

# C1 of the short chain's a221oi tied high blocks that path, so its two measures fail.
mkdir "$work/blocked"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/blocked/"
sed -E 's/^(Xs_a221oi [^ ]+ [^ ]+ one one zero) zero/\1 one/' "$chain/chain.sp" > "$work/blocked/chain.sp"
grep -q -E '^Xs_a221oi [^ ]+ [^ ]+ one one zero one ' "$work/blocked/chain.sp"
(cd "$work/blocked" && PDK=ihp-sg13g2 ngspice -b -o chain.log chain.sp > /dev/null 2>&1) || true
cp "$work/blocked/chain.log" "$fixtures/spice_blocked.txt"

# Machine folders are taken out of the copies, so no log names where it ran.
for log in "$fixtures"/*.txt; do
  sed -i -e "s|$root/||g" -e "s|$work/|tmp/|g" -e "s|$library|probearc_tt.lib|g" "$log"
done
