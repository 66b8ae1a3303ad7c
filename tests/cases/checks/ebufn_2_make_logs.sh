#!/bin/sh
# ebufn_2_enable.sp and ebufn_2_disable.sp are decks that the replay benches
# rendered for sg13g2_ebufn_2 TE_B to Z at tt (96.6 ps, 10 fF, A=0 as e0 and
# A=1 as e1), with the model and netlist includes changed to names that the
# kit's .spiceinit resolves. Each variant below changes point e1 only.
set -eu

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$work/"

# Replace or drop the second occurrence of a line that starts with $1
second() {
  awk -v start="$1" -v with="$2" '
    index($0, start) == 1 { seen++; if (seen == 2) { if (with != "") print with; next } }
    { print }' "$3"
}

# VARIANTS
cp "$here/ebufn_2_enable.sp" "$work/enable_clean.sp"
second "meas tran cross_out_mid " "meas tran cross_out_mid when v(Z)=0.6 crss=1" \
  "$here/ebufn_2_enable.sp" > "$work/enable_garbled.sp"
second "meas tran cross_out_mid " "" "$here/ebufn_2_enable.sp" > "$work/enable_missing.sp"
second "alterparam hold_level " "alterparam hold_levl = 0" "$here/ebufn_2_enable.sp" > "$work/enable_bad_hold.sp"

cp "$here/ebufn_2_disable.sp" "$work/disable_clean.sp"
second "meas tran off_tenth " "meas tran off_tenth when pin_share=0.1 fal=1" \
  "$here/ebufn_2_disable.sp" > "$work/disable_garbled.sp"
second "meas tran off_tenth " "" "$here/ebufn_2_disable.sp" > "$work/disable_missing.sp"
second "meas tran pin_mean " "" "$here/ebufn_2_disable.sp" > "$work/disable_missing_mean.sp"

# RUNS
for deck in enable_clean enable_garbled enable_missing enable_bad_hold \
            disable_clean disable_garbled disable_missing disable_missing_mean; do
  (cd "$work" && ngspice -b -o "$deck.log" "$deck.sp" < /dev/null > /dev/null 2>&1) || true
  cp "$work/$deck.log" "$here/ebufn_2_$deck.txt"
done
