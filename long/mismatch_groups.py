#!/usr/bin/env python3
# The VREF and TC sigma by device group: long/mismatch_groups.sh copies the sources once for each
# group, `rewrite` gives every kit device of the copied ip/*.spice outside the group mm_ok=0 (the kit's
# switch that turns an instance's mismatch draw off), signoff sim runs tc and mismatch in the copy,
# `zero` checks the copy with every group off, and `reduce` makes one table of all the copies.
#
#   mismatch_groups.py rewrite ROOT GROUP      ROOT/ip/*.spice in place; GROUP of GROUPS, "all" or "none"
#   mismatch_groups.py zero FOLDER SAMPLES     FOLDER: the copy of group "none"; every sample alike
#   mismatch_groups.py reduce FOLDER SAMPLES   FOLDER/<group>/build/sim/spec: the table, also FOLDER/table.md
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from mismatch_stats import summary, values  # noqa: E402

# Each group, in the table's order.
GROUPS = {
    "array": "emitter array: the Q1 and Q2 tiles (descurve_npn_tile)",
    "nl": "nl replica and mirrors: every device of ip/nl.spice",
    "ota": "OTA pair and loads: every device of ip/ota.spice",
    "mp": "MP and its copies: XMP1-4, XMPT, XMSN",
    "resistors": "core resistors (R1-R5, Rinj: ip/resistor_units.spice) and Rf",
    "bias": "bias: every device of ip/bias.spice",
    "rest": "the rest: start-up, ctrl, Cf",
}
# "all" leaves every device as it is, "none" turns every one off (the check of the method).
EVERY = ("all", "none")

# (file under ip/, subckt or "*", instance names or None for all of them, group). Every kit device
# must match exactly one rule, and every rule and every named instance must match a device, so a
# device added to or renamed in ip/ stops the rewrite rather than keeping its mismatch unseen.
RULES = [
    ("kuijk.spice", "descurve_npn_tile", None, "array"),
    ("kuijk.spice", "descurve_kuijk", ("XMP1", "XMP2", "XMP3", "XMP4", "XMPT", "XMSN"), "mp"),
    ("kuijk.spice", "descurve_kuijk", ("XRF",), "resistors"),
    ("kuijk.spice", "descurve_kuijk", ("XCF",), "rest"),
    ("resistor_units.spice", "*", None, "resistors"),
    ("nl.spice", "*", None, "nl"),
    ("ota.spice", "*", None, "ota"),
    ("bias.spice", "*", None, "bias"),
    ("startup.spice", "*", None, "rest"),
    ("ctrl.spice", "*", None, "rest"),
]

# The kit devices whose mismatch models take mm_ok (checked in the kit's *mismatch*.lib and in a
# deck: with mm_ok=0 the draw is the same for every seed). A kit device not listed here stops the
# rewrite until it is checked. The standard cells (sg13g2_*) are the kit's own netlists, which
# signoff copies, so they cannot take mm_ok and keep their mismatch in every group.
KIT_DEVICES = {name.lower() for name in
               ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "rhigh", "rsil", "cap_cmim")}
STD_CELL = re.compile(r"sg13g2_\w+$", re.I)
# element letters that carry no kit mismatch: passives without a model, sources, behavioural,
# XSPICE; a primitive M, Q, D or J line would be a device outside the kit's subcircuits
PLAIN_ELEMENTS = set("CRLVIEFGHBAK")

FIGURES_TC = ("tc_ppm", "vref_hot_v", "vref_cold_v")
LIMIT_PPM = 60
# With every group off, the only draws left are the standard cells' (sg13_lv in ctrl), which move
# VREF by a few nV: the spread allowed for "one value", four orders under any group's sigma.
SAME = {"vref_mv": 1e-3, "tc_ppm": 1e-3, "vref_hot_v": 1e-6, "vref_cold_v": 1e-6}


class RewriteError(Exception):
    pass


def split_comment(code):
    """(code, inline comment with the blank before it); ngspice's inline comments start with $ or ;."""
    match = re.search(r"\s[$;]", code)
    if match:
        return code[:match.start()], code[match.start():]
    return code, ""


def model_of(tokens):
    """The subckt or model of an X line: the last token before the first parameter."""
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[index - 1] if index > 1 else None
    return tokens[-1] if len(tokens) > 1 else None


def devices(text, filename, subckts):
    """Yield (line index, subckt, instance, model) of each kit device line; fail on what is not understood."""
    current = ""
    for index, line in enumerate(text.splitlines()):
        code, _ = split_comment(line)
        stripped = code.strip()
        if not stripped or stripped.startswith("*"):
            continue
        where = f"ip/{filename} line {index + 1}"
        if "mm_ok" in stripped.lower():
            raise RewriteError(f"{where} already carries mm_ok: {line.strip()}")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            parts = stripped.split()
            if len(parts) < 2:
                raise RewriteError(f"{where}: .subckt without a name")
            current = parts[1]
            continue
        if lower.startswith(".ends"):
            current = ""
            continue
        if stripped.startswith("."):
            continue
        if stripped.startswith("+"):
            raise RewriteError(f"{where}: a continuation line, which the rewrite does not handle")
        letter = stripped[0].upper()
        if letter in PLAIN_ELEMENTS:
            continue
        if letter != "X":
            raise RewriteError(f"{where}: element {stripped.split()[0]} is no kit subcircuit: {line.strip()}")
        tokens = stripped.split()
        model = model_of(tokens)
        if model is None:
            raise RewriteError(f"{where}: no subcircuit name in {line.strip()}")
        if model.lower() in KIT_DEVICES:
            yield index, current, tokens[0], model
        elif model.lower() in subckts or STD_CELL.match(model):
            continue
        else:
            raise RewriteError(f"{where}: {model} is neither a checked kit device nor a subcircuit of ip/")


def group_of(filename, subckt, instance):
    found = [rule for rule in RULES
             if rule[0] == filename and rule[1] in ("*", subckt)
             and (rule[2] is None or instance.upper() in rule[2])]
    if len(found) != 1:
        raise RewriteError(f"ip/{filename} {subckt} {instance}: {len(found)} groups match, not one")
    return found[0]


def switch_off(line):
    """The line with mm_ok=0 after its last parameter, before any inline comment; nothing else moves."""
    body = line.rstrip("\r\n")
    ending = line[len(body):]
    code, comment = split_comment(body)
    kept = code.rstrip()
    return kept + " mm_ok=0" + code[len(kept):] + comment + ending


def rewrite_texts(texts, group):
    """texts: {file name: text}. Returns ({file name: new text}, {group: devices}, switched off)."""
    if group not in GROUPS and group not in EVERY:
        raise RewriteError(f"no group {group}: one of {', '.join(list(GROUPS) + list(EVERY))}")
    subckts = set()
    for text in texts.values():
        subckts.update(match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I))
    counts = {name: 0 for name in GROUPS}
    used = {id(rule): set() for rule in RULES}
    off = 0
    result = {}
    for filename, text in texts.items():
        lines = text.splitlines(keepends=True)
        for index, subckt, instance, _ in list(devices(text, filename, subckts)):
            rule = group_of(filename, subckt, instance)
            if instance.upper() in used[id(rule)] and rule[2] is not None:
                raise RewriteError(f"ip/{filename} {subckt} {instance}: a second device of that name")
            used[id(rule)].add(instance.upper())
            counts[rule[3]] += 1
            if group == "none" or (group != "all" and rule[3] != group):
                lines[index] = switch_off(lines[index])
                off += 1
        result[filename] = "".join(lines)
    for rule in RULES:
        if not used[id(rule)]:
            raise RewriteError(f"rule {rule[:3]} matches no device of ip/")
        if rule[2] is not None and set(rule[2]) != used[id(rule)]:
            missing = sorted(set(rule[2]) - used[id(rule)])
            raise RewriteError(f"ip/{rule[0]} {rule[1]}: no device {', '.join(missing)}")
    return result, counts, off


def rewrite(root, group):
    if group not in GROUPS and group not in EVERY:
        raise RewriteError(f"no group {group}: one of {', '.join(list(GROUPS) + list(EVERY))}")
    folder = Path(root) / "ip"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise RewriteError(f"no ip/*.spice under {root}")
    texts = {path.name: path.read_text() for path in files}
    missing = sorted({rule[0] for rule in RULES} - set(texts))
    if missing:
        raise RewriteError(f"no ip/{', ip/'.join(missing)} under {root}")
    new, counts, off = rewrite_texts(texts, group)
    for path in files:
        if new[path.name] != texts[path.name]:
            path.write_text(new[path.name])
    total = sum(counts.values())
    print(f"{group}: {total - off} kit device lines keep their mismatch, {off} get mm_ok=0 "
          f"({', '.join(f'{name} {count}' for name, count in counts.items())})")


# REDUCTION

def spec(folder, group, bench):
    return Path(folder) / group / "build/sim/spec" / bench


def nominal_figures(folder, group, corner):
    """Every 'name = value' line (print and meas) of the nominal tc run (the folder without _sample_) at the corner."""
    tc = spec(folder, group, "tc")
    pattern = re.compile(rf"^{re.escape(corner)}(_[a-z]+_-?[0-9.]+)*$")
    runs = [run for run in tc.iterdir() if pattern.match(run.name) and "_sample_" not in run.name] if tc.is_dir() else []
    if len(runs) != 1:
        raise SystemExit(f"{tc}: {len(runs)} nominal runs at {corner}, not one")
    log = runs[0] / "run.log"
    lines = re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(errors="replace") if log.is_file() else "", re.M)
    if not lines:
        raise SystemExit(f"{log}: no figures")
    return dict(lines)


def group_samples(folder, group, corner, count):
    """{figure: {sample: value or None}} for vref_mv, tc_ppm, vref_hot_v, vref_cold_v and slope_mv."""
    result = {"vref_mv": values(spec(folder, group, "mismatch"), corner, "vref_mv", count)}
    for figure in FIGURES_TC:
        result[figure] = values(spec(folder, group, "tc"), corner, figure, count)
    result["slope_mv"] = {
        number: (1000 * (hot - result["vref_cold_v"][number])
                 if hot is not None and result["vref_cold_v"][number] is not None else None)
        for number, hot in result["vref_hot_v"].items()}
    return result


def fmt(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def reduce(folder, count, corners):
    folder = Path(folder)
    groups = ["all"] + list(GROUPS)
    stats = {}
    missing = []
    for group in groups:
        for corner in corners:
            samples = group_samples(folder, group, corner, count)
            for figure, numbers in samples.items():
                gone = sorted(number for number, value in numbers.items() if value is None)
                if gone and figure != "slope_mv":
                    missing.append(f"{group} {corner} {figure}: no figure from samples {gone}")
            stats[group, corner] = {figure: summary(numbers) for figure, numbers in samples.items()}
            stats[group, corner]["above"] = sum(1 for value in samples["tc_ppm"].values()
                                                if value is not None and value > LIMIT_PPM)

    # the rewrite keeps the nominal operating point: the nominal tc run of every copy prints what "all" prints
    checked = [group for group in groups + ["none"] if (folder / group).is_dir()]
    for corner in corners:
        reference = nominal_figures(folder, "all", corner)
        for group in checked:
            figures = nominal_figures(folder, group, corner)
            if figures != reference:
                differ = sorted(name for name in set(figures) | set(reference)
                                if figures.get(name) != reference.get(name))
                raise SystemExit(f"{group} {corner}: the nominal tc run differs from all's in {', '.join(differ)}")

    out = [f"| group | corner | n | VREF mean (mV) | VREF sigma (mV) | TC mean (ppm/°C) | TC sigma | "
           f"TC max | above {LIMIT_PPM} | sigma of vhot - vcold (mV) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for group in groups:
        for corner in corners:
            row = stats[group, corner]
            n, vmean, vsigma, _, _ = row["vref_mv"]
            tn, tmean, tsigma, tmax, twhere = row["tc_ppm"]
            _, _, ssigma, _, _ = row["slope_mv"]
            largest = "-" if tmax is None else f"{tmax:.1f} ({twhere})"
            out.append(f"| {group} | {corner} | {min(n, tn)} | {fmt(vmean, 1)} | {fmt(vsigma, 2)} | "
                       f"{fmt(tmean, 1)} | {fmt(tsigma, 1)} | {largest} | {row['above']} of {tn} | {fmt(ssigma, 2)} |")
    out += ["", "Variance of each group as a share of the variance with every group on; the last rows "
            "compare the sum of the seven groups with every group on.", "",
            "| group | corner | VREF | TC | vhot - vcold |", "|---|---|---|---|---|"]
    for corner in corners:
        whole = {figure: stats["all", corner][figure][2] for figure in ("vref_mv", "tc_ppm", "slope_mv")}
        sums = {figure: 0.0 for figure in whole}
        for group in GROUPS:
            cells = []
            for figure in whole:
                sigma = stats[group, corner][figure][2]
                if sigma is None or not whole[figure]:
                    cells.append("-")
                    continue
                sums[figure] += sigma ** 2
                cells.append(f"{100 * sigma ** 2 / whole[figure] ** 2:.0f} %")
            out.append(f"| {group} | {corner} | {' | '.join(cells)} |")
        cells = [f"{100 * sums[figure] / whole[figure] ** 2:.0f} %" if whole[figure] else "-" for figure in whole]
        out.append(f"| sum of groups | {corner} | {' | '.join(cells)} |")
        cells = [f"{math.sqrt(sums[figure]):.2f} against {fmt(whole[figure], 2)}" for figure in whole]
        out.append(f"| root of the sum against all (sigma) | {corner} | {' | '.join(cells)} |")
    text = "\n".join(out) + "\n"
    print(text, end="")
    (folder / "table.md").write_text(text)
    if missing:
        print("\n".join(missing))
        return 1
    return 0


def zero(folder, count, corners):
    """Every group off: each figure within SAME in every sample, printed beside the nominal run's."""
    folder = Path(folder)
    failed = False
    for corner in corners:
        samples = group_samples(folder.parent, folder.name, corner, count)
        nominal = nominal_figures(folder.parent, folder.name, corner)
        for figure in ("vref_mv",) + FIGURES_TC:
            found = samples[figure]
            present = [value for value in found.values() if value is not None]
            gone = sorted(number for number, value in found.items() if value is None)
            if gone or not present:
                print(f"none {corner} {figure}: no figure from samples {gone}")
                failed = True
                continue
            spread = max(present) - min(present)
            mean = sum(present) / len(present)
            line = f"none {corner} {figure}: {mean:.10g} in {len(present)} samples, spread {spread:.3g}"
            if figure in nominal:
                reference = float(nominal[figure])
                line += f"; nominal run {reference:.10g}, difference {mean - reference:.4g}"
            if spread > SAME[figure]:
                line += f": more than {SAME[figure]:g}, so not one value"
                failed = True
            print(line)
    return 1 if failed else 0


def main(arguments):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("rewrite")
    one.add_argument("root")
    one.add_argument("group")
    for name in ("zero", "reduce"):
        one = sub.add_parser(name)
        one.add_argument("folder")
        one.add_argument("samples", type=int)
        one.add_argument("--corners", default="tt,slow_cold")
    options = parser.parse_args(arguments)
    if options.command == "rewrite":
        try:
            rewrite(options.root, options.group)
        except RewriteError as error:
            raise SystemExit(f"rewrite: {error}")
        return 0
    corners = options.corners.split(",")
    if options.command == "zero":
        return zero(options.folder, options.samples, corners)
    return reduce(options.folder, options.samples, corners)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
