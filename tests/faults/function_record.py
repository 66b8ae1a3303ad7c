# Own test of a cell's function-proof record: it passes when the cell's JSON
# record holds no function-proof miss, and fails, printing every miss, when it
# holds one. The a221oi_1 planted fault is caught by it.
import json
import sys

if len(sys.argv) != 2:
    raise SystemExit("usage: function_record.py build/cells/CORNER/CELL.json")
try:
    with open(sys.argv[1]) as handle:
        record = json.load(handle)
except (OSError, ValueError) as error:
    raise SystemExit(f"function_record.py: {sys.argv[1]}: {error}")

proofs = record.get("function_proof")
if not isinstance(proofs, list) or not proofs:
    raise SystemExit(f"function_record.py: {sys.argv[1]} holds no function proof")
misses = [line for proof in proofs for line in proof.get("misses", [])]
for line in misses:
    print(f"function proof of {record['cell']}: {line}")
if misses:
    sys.exit(1)
print(f"function proof of {record['cell']}: every input vector as discovered")
