#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time

CORNERS = ("tt", "slow_cold", "fast_hot")
WAKE_CORNERS = ("tt", "slow_cold")
FIGURES = ("vref_temperature", "wake", "psrr", "loop")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
CONDITIONS = {"tt": "tt, 3.3 V, 27 °C", "slow_cold": "slow_cold, 3.0 V, -40 °C", "fast_hot": "fast_hot, 3.6 V, 125 °C"}
PROCESS = {"tt": "tt", "slow_cold": "slow_cold (ss, wcs)", "fast_hot": "fast_hot (ff, bcs)"}

# run folder of each bench at a corner: the tc rows are run at 3.3 V ('at' rows)
RUNS = {"tc": "{}_vdd_3.3", "tc_nonl": "{}_vdd_3.3", "psrr": "{}", "loop": "{}", "wake": "{}"}

# wake_waveforms has no header: time, then these in wrdata's order
WAKE_COLUMNS = ("time", "VREF", "VBG", "PD", "KICK", "FC", "READY")
SIZE = (7, 4)
DPI = 100


class CurveError(Exception):
    pass


# READING
def find(folders, bench, corner, name):
    """The first of the folders that holds BENCH/RUN/NAME."""
    run = RUNS[bench].format(corner)
    for folder in folders:
        path = os.path.join(folder, bench, run, name)
        if os.path.isfile(path):
            return path
    raise CurveError(f"{bench}/{run}/{name} is in none of: {', '.join(folders)}")


def read_rows(path, width):
    """(header words or None, rows of `width` finite numbers); at least two rows."""
    header, rows = None, []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if number == 1 and not _is_number(words[0]):
                header = words
                if len(header) != width:
                    raise CurveError(f"{path}:1: header has {len(header)} names, expected {width}")
                continue
            if len(words) != width:
                raise CurveError(f"{path}:{number}: expected {width} columns, found {len(words)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise CurveError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise CurveError(f"{path}:{number}: a value is not finite: {line.strip()!r}")
            rows.append(values)
    if len(rows) < 2:
        raise CurveError(f"{path}: fewer than two rows")
    return header, rows


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_named(path, names):
    """Columns by their header names (wr_vecnames), case-insensitive, in the order asked."""
    header, rows = read_rows(path, len(names))
    if header is None:
        raise CurveError(f"{path}: no header line (set wr_vecnames)")
    found = [word.lower() for word in header]
    wanted = [name.lower() for name in names]
    if found != wanted:
        raise CurveError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    columns = [list(column) for column in zip(*rows)]
    scale = columns[0]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: {names[0]} does not rise from row to row")
    return columns


def read_psrr(path):
    """(frequency, rejection in dB) from the gain VDD to VREF, so that rejection is positive."""
    frequency, gain_db = read_named(path, ("frequency", "vdb(vref)"))
    return frequency, [-value for value in gain_db]


def read_wake(path):
    """Columns of wake_waveforms: time in us, the analog and logic traces in V."""
    _, rows = read_rows(path, len(WAKE_COLUMNS))
    columns = [list(column) for column in zip(*rows)]
    if any(later < earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise CurveError(f"{path}: time falls between rows")
    columns[0] = [value * 1e6 for value in columns[0]]
    if max(columns[3]) <= 0.5:
        raise CurveError(f"{path}: PD never rises above 0.5 V, so there is no VDDD level to scale the logic by")
    return dict(zip(WAKE_COLUMNS, columns))


def load(folders, figures, corners):
    """Every curve the figures need, read before anything is drawn."""
    for folder in folders:
        if not os.path.isdir(folder):
            raise CurveError(f"{folder}: no such folder")
    data, sources = {}, {}

    def take(key, bench, corner, name, reader):
        path = find(folders, bench, corner, name)
        data[key] = reader(path)
        sources.setdefault(os.path.dirname(os.path.dirname(os.path.dirname(path))), None)

    for corner in corners:
        if "vref_temperature" in figures:
            take(("tc", corner), "tc", corner, "tc_curve", lambda path: read_named(path, ("temp-sweep", "v(vref)")))
            take(("tc_nonl", corner), "tc_nonl", corner, "tc_nonl_curve",
                 lambda path: read_named(path, ("temp-sweep", "v(vref)")))
        if "psrr" in figures:
            take(("psrr", corner), "psrr", corner, "psrr_curve", read_psrr)
        if "loop" in figures:
            for state in ("high", "low"):
                take((f"loop_fc_{state}", corner), "loop", corner, f"loop_fc_{state}",
                     lambda path: read_named(path, ("frequency", "loop_gain_db", "loop_phase_deg")))
        if "wake" in figures and corner in WAKE_CORNERS:
            take(("wake", corner), "wake", corner, "wake_waveforms", read_wake)
    if "wake" in figures and not any(corner in WAKE_CORNERS for corner in corners):
        raise CurveError(f"the wake figure needs one of {', '.join(WAKE_CORNERS)}")
    return data, list(sources)


# FIGURES
# matplotlib is imported only to draw, so that the readers load in any Python
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def legend_line(**style):
    from matplotlib.lines import Line2D

    return Line2D([], [], **style)


def vref_temperature(data, corners, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        for bench, style in (("tc", "-"), ("tc_nonl", "--")):
            temperature, vref = data[(bench, corner)]
            axes.plot(temperature, vref, style, color=COLOURS[corner], linewidth=1.2)
    handles = [legend_line(color=COLOURS[corner], label=PROCESS[corner]) for corner in corners]
    handles += [legend_line(color="black", linestyle="-", label="with I_NL (tc)"),
                legend_line(color="black", linestyle="--", label="INL_SINK on VSS (tc_nonl)")]
    axes.legend(handles=handles, fontsize=8, loc="best")
    axes.set_xlabel("temperature (°C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.set_title("VREF against temperature at VDD 3.3 V, extracted core (benches tc, tc_nonl)", fontsize=10)
    save(figure, target)


def wake(data, corners, target):
    plt = pyplot()
    shown = [corner for corner in corners if corner in WAKE_CORNERS]
    figure, grid = plt.subplots(2, len(shown), figsize=(SIZE[0], SIZE[1] + 0.5), sharex="col",
                                height_ratios=[3, 2], squeeze=False)
    for column, corner in enumerate(shown):
        traces = data[("wake", corner)]
        analog, logic = grid[0][column], grid[1][column]
        time_us = traces["time"]
        # VBG drawn over VREF: the two are equal once settled
        analog.plot(time_us, traces["VREF"], label="VREF", color="tab:blue", linewidth=1.6)
        analog.plot(time_us, traces["VBG"], label="VBG", color="tab:orange", linewidth=0.8)
        analog.set_ylim(-0.05, 1.35)
        analog.set_title(CONDITIONS[corner], fontsize=9)
        analog.grid(alpha=0.3)
        if column == 0:
            analog.set_ylabel("VREF, VBG (V)")
            analog.legend(loc="lower right", fontsize=8)

        # logic traces scaled by PD's high level, the VDDD rail, so a trace that never rises stays flat
        level = max(traces["PD"])
        for offset, name in enumerate(("PD", "KICK", "FC", "READY")):
            logic.plot(time_us, [offset * 1.5 + value / level for value in traces[name]], color="black", linewidth=0.8)
            logic.text(1.01, (offset * 1.5 + 0.5) / 6, name, fontsize=7, transform=logic.transAxes, va="center")
        logic.set_ylim(-0.25, 5.75)
        logic.set_yticks([])
        logic.set_xlabel("time (us)")
    figure.suptitle(f"Wake-up at {' and '.join(shown)}, extracted core (bench wake)", fontsize=10)
    save(figure, target)


def psrr(data, corners, target):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in corners:
        frequency, rejection_db = data[("psrr", corner)]
        axes.semilogx(frequency, rejection_db, color=COLOURS[corner], label=CONDITIONS[corner])
    axes.axvline(1e4, color="gray", linestyle=":", linewidth=1)
    axes.text(1.1e4, 0.03, "psrr_db at 10 kHz", transform=axes.get_xaxis_transform(), fontsize=7, color="gray")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Supply rejection at VREF, 2 pF load, extracted core (bench psrr)", fontsize=10)
    save(figure, target)


def loop(data, corners, target):
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] + 0.5), sharex=True)
    for corner in corners:
        for state, style in (("low", "-"), ("high", "--")):
            frequency, gain_db, phase_deg = data[(f"loop_fc_{state}", corner)]
            gain.semilogx(frequency, gain_db, style, color=COLOURS[corner], linewidth=1.2)
            phase.semilogx(frequency, phase_deg, style, color=COLOURS[corner], linewidth=1.2)
    gain.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-135, color="gray", linestyle=":", linewidth=1)
    phase.text(0.01, -130, "45° margin", transform=phase.get_yaxis_transform(), fontsize=7, color="gray")
    handles = [legend_line(color=COLOURS[corner], label=CONDITIONS[corner]) for corner in corners]
    handles += [legend_line(color="black", linestyle="-", label="FC low"),
                legend_line(color="black", linestyle="--", label="FC high")]
    gain.legend(handles=handles, fontsize=7, loc="lower left")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (°)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
    figure.suptitle("OTA loop gain at VG by Tian's probe, extracted core (bench loop)", fontsize=10)
    save(figure, target)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot().close(figure)


# MAIN
def main(argv):
    parser = argparse.ArgumentParser(description="Draws the datasheet's PNGs from a sign-off run's bench folders.")
    parser.add_argument("folders", nargs="*", default=["build/signoff/descurve/spec"],
                        help="spec folders holding BENCH/RUN/; with several, the first that has a file gives it")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--figures", nargs="+", choices=FIGURES, default=list(FIGURES))
    options = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner in options.corners]
    start = time.monotonic()
    try:
        data, sources = load(options.folders, options.figures, corners)
        if not os.path.isdir(options.out):
            raise CurveError(f"{options.out}: no such folder")
        drawers = {"vref_temperature": vref_temperature, "wake": wake, "psrr": psrr, "loop": loop}
        for name in FIGURES:
            if name in options.figures:
                target = os.path.join(options.out, f"{name}.png")
                drawers[name](data, corners, target)
                shown = [corner for corner in corners if name != "wake" or corner in WAKE_CORNERS]
                print(f"{target}: {os.path.getsize(target) / 1000:.0f} kB, {', '.join(shown)}")
    except (CurveError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"read from {', '.join(sources)} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
