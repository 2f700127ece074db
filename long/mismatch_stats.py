#!/usr/bin/env python3
# Mean and sigma of one figure over ranges of mismatch samples, from signoff sim's sample folders.
import argparse
import math
import re
import sys
from pathlib import Path


def values(folder, corner, figure, count):
    """Sample number -> value; a sample with no folder, log or figure maps to None."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"no folder {folder}")
    # the corner, then any parameter settings (tt_vdd_3.3), then the sample
    pattern = re.compile(rf"^{re.escape(corner)}(_[a-z]+_-?[0-9.]+)*_sample_(\d+)$")
    found = {}
    for run in folder.iterdir():
        match = pattern.match(run.name)
        if match:
            number = int(match.group(match.lastindex))
            if number in found:
                # two parameter settings of one sample: which one is meant is not the script's guess
                raise SystemExit(f"{folder}: two folders for {corner} sample {number}: {found[number].parent.name}, {run.name}")
            found[number] = run / "run.log"
    result = {}
    for number in range(1, count + 1):
        log = found.get(number)
        text = log.read_text(errors="replace") if log and log.is_file() else ""
        lines = re.findall(rf"^{re.escape(figure)} = (\S+)$", text, re.M)
        if len(lines) > 1:
            raise SystemExit(f"{log}: {figure} printed {len(lines)} times")
        if lines:
            try:
                result[number] = float(lines[0])
            except ValueError:
                raise SystemExit(f"{log}: {figure} = {lines[0]} is not a number")
        else:
            result[number] = None
    return result


def summary(samples):
    """(n, mean, sigma with n - 1, largest, its sample) of the values present."""
    present = [(value, number) for number, value in samples.items() if value is not None]
    n = len(present)
    if n == 0:
        return 0, None, None, None, None
    mean = sum(value for value, _ in present) / n
    sigma = math.sqrt(sum((value - mean) ** 2 for value, _ in present) / (n - 1)) if n > 1 else None
    largest, where = max(present)
    return n, mean, sigma, largest, where


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("corner")
    parser.add_argument("figure")
    parser.add_argument("count", type=int)
    parser.add_argument("ranges", nargs="+", help="FIRST-LAST, samples counted from 1")
    parser.add_argument("--above", type=float, help="also count the samples above this value")
    parser.add_argument("--each", action="store_true", help="also print every sample's value")
    options = parser.parse_args(arguments)

    samples = values(options.folder, options.corner, options.figure, options.count)
    for text in options.ranges:
        match = re.fullmatch(r"(\d+)-(\d+)", text)
        if not match or not 1 <= int(match.group(1)) <= int(match.group(2)) <= options.count:
            raise SystemExit(f"bad range {text}")
        first, last = int(match.group(1)), int(match.group(2))
        part = {number: samples[number] for number in range(first, last + 1)}
        n, mean, sigma, largest, where = summary(part)
        line = f"{options.corner} {options.figure} samples {text}: n = {n}"
        if n:
            line += f", mean = {mean:.6g}, largest = {largest:.6g} (sample {where})"
        if sigma is not None:
            line += f", sigma = {sigma:.4g}"
        if options.above is not None:
            above = sorted(number for number, value in part.items() if value is not None and value > options.above)
            line += f", above {options.above:g}: {len(above)} {above}"
        print(line)

    if options.each:
        for number, value in sorted(samples.items()):
            print(f"{options.corner} {options.figure} sample {number}: {'none' if value is None else f'{value:.6g}'}")

    missing = sorted(number for number, value in samples.items() if value is None)
    if missing:
        print(f"{options.corner} {options.figure}: no figure from samples {missing}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
