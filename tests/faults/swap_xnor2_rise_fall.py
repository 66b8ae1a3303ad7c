# Deliberate test bug: it damages a built Liberty on purpose and must never run on a release.
# It swaps rise and fall (cell_rise with cell_fall, rise_transition with
# fall_transition) on the sg13g2_xnor2_1 timing group whose cell_rise and
# cell_fall differ most, in place. The signoff command must then fail that arc.
import re
import sys

CELL = "sg13g2_xnor2_1"


def block_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise SystemExit(f"unbalanced braces after offset {start}")


def table(text, name):
    match = re.search(r"\b" + name + r"\s*\([^)]*\)\s*\{", text)
    if not match:
        raise SystemExit(f"no {name} table in a {CELL} timing group")
    end = block_end(text, match.start())
    values = re.search(r"values\s*\((.*?)\);", text[match.start():end], re.S)
    if not values:
        raise SystemExit(f"no values in {name}")
    start = match.start() + values.start(1)
    stop = match.start() + values.end(1)
    numbers = [float(n) for n in re.findall(r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?", values.group(1))]
    return start, stop, numbers


def main(path):
    text = open(path).read()
    cell = re.search(r"cell\s*\(\s*" + CELL + r"\s*\)\s*\{", text)
    if not cell:
        raise SystemExit(f"{path} has no cell {CELL}")
    cell_end = block_end(text, cell.start())

    # Timing group where rise and fall delays differ most
    best = None
    for timing in re.finditer(r"timing\s*\(\s*\)\s*\{", text[cell.start():cell_end]):
        start = cell.start() + timing.start()
        end = block_end(text, start)
        group = text[start:end]
        rise = table(group, "cell_rise")[2]
        fall = table(group, "cell_fall")[2]
        if len(rise) != len(fall):
            raise SystemExit("cell_rise and cell_fall differ in size")
        difference = max(abs(a - b) for a, b in zip(rise, fall))
        if best is None or difference > best[0]:
            best = (difference, start, end)
    if best is None:
        raise SystemExit(f"{CELL} has no timing group")

    _, start, end = best
    group = text[start:end]
    for first, second in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        a_start, a_stop, _ = table(group, first)
        b_start, b_stop, _ = table(group, second)
        a_text, b_text = group[a_start:a_stop], group[b_start:b_stop]
        if a_start < b_start:
            group = group[:a_start] + b_text + group[a_stop:b_start] + a_text + group[b_stop:]
        else:
            group = group[:b_start] + a_text + group[b_stop:a_start] + b_text + group[a_stop:]
    open(path, "w").write(text[:start] + group + text[end:])
    print(f"swapped rise and fall in {CELL} timing group at offset {start} (largest difference {best[0]:.4g})")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: swap_xnor2_rise_fall.py LIBERTY")
    main(sys.argv[1])
