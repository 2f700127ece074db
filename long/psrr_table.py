#!/usr/bin/env python3
import csv
import math
import sys

CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold", "fast_hot_low", "slow_cold_high", "ss_bcs",
           "ff_wcs"]
COLUMNS = ["schematic", "extracted", "extracted, no VDD-VA, VDD-VB"]


def read(path):
    """Corner -> psrr_db from one values.csv of signoff sim; every corner of CORNERS must be there once."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise SystemExit(f"cannot read {path}: {error}")
    values = {}
    for row in rows:
        if row.get("row") != "psrr_db":
            continue
        corner = row.get("where")
        if corner in values:
            raise SystemExit(f"{path}: psrr_db at {corner} twice")
        try:
            values[corner] = float(row.get("value"))
        except (TypeError, ValueError):
            values[corner] = math.nan
        if not math.isfinite(values[corner]):
            raise SystemExit(f"{path}: psrr_db at {corner} is not a number: {row.get('value')}")
    missing = [corner for corner in CORNERS if corner not in values]
    if missing:
        raise SystemExit(f"{path}: no psrr_db at {', '.join(missing)}")
    return values


def table(runs):
    lines = ["| corner | " + " | ".join(COLUMNS) + " | schematic - extracted |",
             "|---" * (len(COLUMNS) + 2) + "|"]
    for corner in CORNERS:
        figures = [run[corner] for run in runs]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.1f}" for value in figures)
                     + f" | {figures[0] - figures[1]:.1f} |")
    lows = [min(run.values()) for run in runs]
    gaps = [abs(run_s - run_e) for run_s, run_e in ((runs[0][c], runs[1][c]) for c in CORNERS)]
    lines.append("| least | " + " | ".join(f"{value:.1f}" for value in lows) + f" | {max(gaps):.1f} largest |")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != len(COLUMNS):
        raise SystemExit("usage: psrr_table.py SCHEMATIC.csv EXTRACTED.csv NO_VDD_VA_VB.csv")
    print(table([read(path) for path in arguments]))


if __name__ == "__main__":
    main(sys.argv[1:])
