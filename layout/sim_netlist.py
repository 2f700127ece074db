#!/usr/bin/env python3
# Magic's netlist of descurve_core as the sign-off simulates it: the schematic's selft=0 on every
# npn13G2, the dummies (every terminal on one net) left out, and the resistor bodies removed.
# Magic carries no instance parameters over, and the HBT's thermal node stalls the solver at low
# current and when cold. Magic writes each resistor body as a node that only capacitors touch; with no
# DC path, the star-mesh transform removes it exactly, and half the matrix goes with it.
# A coupling capacitor below COUPLING between two signal nets then goes to VSS from each side. That
# keeps each net's total and cut the matrix's factor time by 40 % in the wake at tt.
import heapq
import re
import sys

SHUNT = 1e12    # a resistor to node 0 of at least this is a shunt that signoff adds, not a path
SMALLEST = 1e-18  # Magic writes none smaller
COUPLING = 0.1e-15  # 3,116 of the core's 4,559 capacitors, 62 fF of its 3,765
GROUNDS = {"VSS", "VDD", "0"}  # a capacitor to either supply stays, for the supply rejection


def value(word):
    """A SPICE number with its scale suffix."""
    scales = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15}
    lower = word.lower()
    for suffix, scale in scales.items():
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * scale
    return float(lower)


def transform(text):
    lines = text.splitlines()
    subckts = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(subckts) != 1:
        raise SystemExit(f"expected one .subckt, found {len(subckts)}")
    ports = set(subckts[0][2:])

    kept, capacitors, shunts, devices, npn, dummies = [], {}, {}, set(), 0, 0
    for line in lines:
        words = line.split()
        kind = words[0][0].lower() if words else ""
        terminals = [word for word in words[1:] if "=" not in word][:-1]
        if kind == "x" and len(set(terminals)) == 1:
            dummies += 1
            continue
        if kind == "c":
            a, b, farad = words[1], words[2], value(words[3])
            if a != b:
                key = tuple(sorted((a, b)))
                capacitors[key] = capacitors.get(key, 0) + farad
            continue
        if kind == "r" and "0" in words[1:3] and value(words[3]) >= SHUNT:
            shunts[words[1] if words[2] == "0" else words[2]] = line
            continue
        if kind == "x" and len(words) > 5 and words[5].lower() == "npn13g2":
            if re.search(r"\bselft\s*=", line, re.I):
                raise SystemExit(f"selft already set: {line}")
            line += " selft=0"
            npn += 1
        if kind and kind not in "*.+":
            devices.update(word for word in words[1:] if "=" not in word)
        kept.append(line)
    if npn == 0:
        raise SystemExit("no npn13G2 in the netlist")

    # STAR-MESH over the nodes that only capacitors and shunts touch
    neighbours = {}
    for (a, b), farad in capacitors.items():
        neighbours.setdefault(a, {})[b] = farad
        neighbours.setdefault(b, {})[a] = farad
    islands = {node for node in set(neighbours) | set(shunts) if node not in devices | ports | {"0"}}
    queue = [(len(neighbours.get(node, {})), node) for node in islands]
    heapq.heapify(queue)
    done = set()
    while queue:
        degree, node = heapq.heappop(queue)
        if node in done or degree != len(neighbours.get(node, {})):
            if node not in done:
                heapq.heappush(queue, (len(neighbours.get(node, {})), node))
            continue
        done.add(node)
        star = neighbours.pop(node, {})
        total = sum(star.values())
        for other in star:
            del neighbours[other][node]
        names = sorted(star)
        for index, a in enumerate(names):
            for b in names[index + 1:]:
                farad = star[a] * star[b] / total
                neighbours[a][b] = neighbours[a].get(b, 0) + farad
                neighbours[b][a] = neighbours[b].get(a, 0) + farad
        for other in star:
            if other in islands and other not in done:
                heapq.heappush(queue, (len(neighbours[other]), other))

    # SMALL COUPLING TO VSS
    kept_pairs, moved = {}, 0
    for a in neighbours:
        for b, farad in neighbours[a].items():
            if a > b or farad < SMALLEST:
                continue
            if farad < COUPLING and a not in GROUNDS and b not in GROUNDS:
                moved += 1
                keys = [tuple(sorted((a, "VSS"))), tuple(sorted((b, "VSS")))]
            else:
                keys = [(a, b)]
            for key in keys:
                kept_pairs[key] = kept_pairs.get(key, 0) + farad
    pairs = sorted((a, b, farad) for (a, b), farad in kept_pairs.items())
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    shunt_lines = [line for node, line in sorted(shunts.items()) if node not in islands]
    capacitor_lines = [f"Cw{index} {a} {b} {farad:.6g}" for index, (a, b, farad) in enumerate(pairs)]
    result = kept[:ends[-1]] + shunt_lines + capacitor_lines + kept[ends[-1]:]
    report = (f"selft=0 on {npn} npn13G2; {dummies} dummies and {len(islands)} capacitor-only nodes removed; "
              f"{len(capacitors)} capacitors, {1e15 * sum(capacitors.values()):.1f} fF, became "
              f"{len(pairs)}, {1e15 * sum(farad for _, _, farad in pairs):.1f} fF, with {moved} couplings "
              f"under {1e15 * COUPLING:g} fF moved to VSS at both ends")
    return "\n".join(result) + "\n", report


def main(source, target):
    try:
        text = open(source).read()
    except (OSError, UnicodeDecodeError) as error:
        raise SystemExit(f"cannot read {source}: {error}")
    try:
        netlist, report = transform(text)
    except (ValueError, IndexError) as error:
        raise SystemExit(f"{source}: garbled netlist: {error}")
    with open(target, "w") as handle:
        handle.write(netlist)
    print(f"{target}: {report}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: sim_netlist.py EXTRACTED.spice OUT.spice")
    main(sys.argv[1], sys.argv[2])
