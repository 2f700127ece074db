#!/usr/bin/env python3
"""float_mv: largest node shift against VSS between the PD-high runs of bench/float.spice."""

import math
import sys

REFERENCE = "vss"
# Not judged: VSS itself; unknowns that a device model adds, named with '#' (PSP's noise node NOI,
# collapsed series-resistor nodes, r3_cmc's branch currents), as the device's terminals are judged;
# the thermal nodes that the kit ties to node 0, by last name segment: t of npn13G2 (Rt) and dt of
# the r3_cmc resistors rppd, rhigh and rsil. No design net may be named t or dt.
THERMAL = ("t", "dt")
LEAST_NODES = 10
# least rise of node 0 against VSS from the VSS run to the VDD run, in V
LEAST_PULL = 1.0


def read(path):
    """{name: volts} of the voltage vectors in an ngspice ASCII raw file of one operating point."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}")
    header, index = {}, 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise SystemExit(f"{path}: no 'Variables:' line, not an ngspice ASCII raw file")
    if header.get("Flags") != "real" or header.get("No. Points") != "1":
        raise SystemExit(f"{path}: not one real operating point (Flags {header.get('Flags')!r}, "
                         f"No. Points {header.get('No. Points')!r})")
    try:
        count = int(header["No. Variables"])
    except (KeyError, ValueError):
        raise SystemExit(f"{path}: no valid 'No. Variables' line")
    variables = lines[index + 1:index + 1 + count]
    if len(variables) != count:
        raise SystemExit(f"{path}: truncated in the variable list")
    names = []
    for number, line in enumerate(variables):
        words = line.split()
        if len(words) < 3 or words[0] != str(number):
            raise SystemExit(f"{path}: garbled variable line {line.strip()!r}")
        names.append((words[1].lower(), words[2]))
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise SystemExit(f"{path}: no 'Values:' line after {count} variables")
    words = " ".join(lines[index + 1:]).split()
    # the first value carries the point number
    if not words or words[0] != "0":
        raise SystemExit(f"{path}: no values for point 0")
    words = words[1:]
    if len(words) != count:
        raise SystemExit(f"{path}: {len(words)} values for {count} variables")
    voltages = {}
    for (name, kind), word in zip(names, words):
        try:
            value = float(word)
        except ValueError:
            raise SystemExit(f"{path}: garbled value {word!r} for {name}")
        if not math.isfinite(value):
            raise SystemExit(f"{path}: {name} is {word}")
        if kind != "voltage":
            continue
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if name in voltages:
            raise SystemExit(f"{path}: {name} appears twice")
        voltages[name] = value
    return voltages


def judged(name):
    return name != REFERENCE and "#" not in name and name.rsplit(".", 1)[-1] not in THERMAL


def shifts(pulled_to_vss, pulled_to_vdd):
    """{node: |shift| in mV} of each judged node against VSS between the two runs."""
    only = sorted(set(pulled_to_vss) ^ set(pulled_to_vdd))
    if only:
        raise SystemExit(f"nodes in one run and not the other: {', '.join(only[:5])}")
    if REFERENCE not in pulled_to_vss:
        raise SystemExit(f"no reference node {REFERENCE}")
    low, high = pulled_to_vss[REFERENCE], pulled_to_vdd[REFERENCE]
    # node 0 lies at -v(vss) against VSS
    if low - high < LEAST_PULL:
        raise SystemExit(f"node 0 moved {1000 * (low - high):.1f} mV against VSS between the runs, "
                         f"not up to VDD")
    result = {name: 1000 * abs((pulled_to_vdd[name] - high) - (pulled_to_vss[name] - low))
              for name in pulled_to_vss if judged(name)}
    if len(result) < LEAST_NODES:
        raise SystemExit(f"only {len(result)} nodes judged, fewer than {LEAST_NODES}")
    return result


def ranked(result):
    """(node, mV) from the largest shift down."""
    return sorted(result.items(), key=lambda item: item[1], reverse=True)


def main(paths):
    if len(paths) != 2:
        raise SystemExit("usage: float_mv.py FILE_PULLED_TO_VSS FILE_PULLED_TO_VDD")
    pulled_to_vss, pulled_to_vdd = read(paths[0]), read(paths[1])
    result = shifts(pulled_to_vss, pulled_to_vdd)
    worst = ranked(result)
    print(f"float_mv = {worst[0][1]:.6g}")
    print(f"judged {len(result)} of {len(pulled_to_vss)} voltage vectors; worst nodes:")
    for name, shift in worst[:5]:
        print(f"worst node: {name}: {shift:.3f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
