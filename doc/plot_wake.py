#!/usr/bin/env python3
"""Draws the wake-up waveforms that bench/wake.spice writes with wrdata."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(source, target):
    columns = [[] for _ in range(7)]
    with open(source) as handle:
        for line in handle:
            words = line.split()
            if len(words) != 7:
                raise SystemExit(f"{source}: expected 7 columns, found {len(words)}")
            for column, word in zip(columns, words):
                column.append(float(word))
    time = [value * 1e6 for value in columns[0]]

    figure, (analog, logic) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 2])
    analog.plot(time, columns[2], label="VBG", color="tab:gray", linewidth=1)
    analog.plot(time, columns[1], label="VREF", color="tab:blue")
    analog.set_ylabel("V")
    analog.set_ylim(-0.05, 1.35)
    analog.legend(loc="lower right")
    analog.grid(alpha=0.3)
    for offset, (name, values) in enumerate(zip(("PD", "KICK", "FC", "READY"), columns[3:])):
        top = max(values) or 1
        logic.plot(time, [offset * 1.5 + value / top for value in values], color="black", linewidth=1)
        logic.text(time[-1] * 1.01, offset * 1.5 + 0.3, name, fontsize=8)
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    figure.suptitle("descurve wake-up at tt (extracted core, bench wake)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_wake.py WAVEFORMS PNG")
    main(*sys.argv[1:])
