#!/usr/bin/env python3
import sys


def drop(text, pairs):
    """The netlist without the capacitors between each pair of nets, and the farads removed per pair."""
    if not any(line.lower().startswith(".subckt") for line in text.splitlines()):
        raise SystemExit("no .subckt in the netlist")
    wanted = {frozenset(pair): pair for pair in pairs}
    removed = {pair: 0.0 for pair in pairs}
    kept = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0][0].lower() == "c" and frozenset(words[1:3]) in wanted:
            if len(words) < 4:
                raise SystemExit(f"line {number}: capacitor with no value: {line}")
            try:
                removed[wanted[frozenset(words[1:3])]] += float(words[3])
            except ValueError:
                raise SystemExit(f"line {number}: capacitor value {words[3]} is not a plain number")
            continue
        kept.append(line)
    missing = [f"{a}-{b}" for (a, b), farad in removed.items() if farad == 0.0]
    if missing:
        raise SystemExit(f"no capacitor between {', '.join(missing)}")
    return "\n".join(kept) + "\n", removed


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: drop_caps.py NETLIST OUT NET:NET [NET:NET ...]")
    source, target, *specs = arguments
    pairs = []
    for spec in specs:
        nets = spec.split(":")
        if len(nets) != 2 or not all(nets) or nets[0] == nets[1]:
            raise SystemExit(f"not a pair of nets: {spec}")
        pairs.append(tuple(nets))
    try:
        text = open(source).read()
    except (OSError, UnicodeDecodeError) as error:
        raise SystemExit(f"cannot read {source}: {error}")
    netlist, removed = drop(text, pairs)
    with open(target, "w") as handle:
        handle.write(netlist)
    print(f"{target}: " + ", ".join(f"{a}-{b} {1e15 * farad:.2f} fF" for (a, b), farad in removed.items())
          + " removed")


if __name__ == "__main__":
    main(sys.argv[1:])
