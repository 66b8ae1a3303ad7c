# Deliberate test bug: it writes a damaged netlist copy on purpose and must never feed a release.
# It copies the kit's SPICE netlist with the length of pFET XP1 of
# sg13g2_ebufn_2 doubled from 130 nm to 260 nm, then re-characterises
# sg13g2_ebufn_2 from the copy and merges the sample library again. XP1 is the
# pull-up of the TE_B inverter, whose output net3 turns on the series nFET XN3
# of the output pull-down, so the enable edge that drives Z low is slower in
# the copy. The offset check simulates the kit's netlist, so it must fail
# that three_state_enable arc.
import os
import re
import subprocess
import sys

CELL = "sg13g2_ebufn_2"
DEVICE = "XP1"

copy = sys.argv[1] if len(sys.argv) > 1 else "build/faults/ebufn_2_pfet_length_doubled/sg13g2_stdcell.spice"
kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

lines = open(kit).read().split("\n")
inside = False
changed = 0
for number, line in enumerate(lines):
    words = line.split()
    if words[:2] == [".subckt", CELL]:
        inside = True
    elif inside and words[:1] == [".ends"]:
        inside = False
    elif inside and words[:1] == [DEVICE]:
        if "sg13_lv_pmos" not in words:
            raise SystemExit(f"{DEVICE} of {CELL} is not a pFET: {line}")
        lines[number], count = re.subn(r"\bl=130\.00n\b", "l=260.00n", line)
        changed += count
if changed != 1:
    raise SystemExit(f"expected one length of {DEVICE} in {CELL} to double, changed {changed}")

os.makedirs(os.path.dirname(copy), exist_ok=True)
with open(copy, "w") as out:
    out.write("\n".join(lines))
print(f"wrote {copy} with {DEVICE} of {CELL} at l=260.00n")

subprocess.run(["make", "redo", "SET=sample", f"NETLIST={copy}", f"REDO={CELL}"], check=True)
