import math
import re
import sys

T0_C = 27.0
E_FOLD = math.exp(-1.0)
ORDER = ["t0_c", "v0", "k1", "kc", "tc_c", "g1", "g2", "r_inj", "r_inj_tc", "vdd_nom", "s_vdd",
         "tau_wake", "e_fc", "tau_rf", "tau_pd"]


class FitError(Exception):
    pass


# READING
def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    if len(lines) < 2:
        raise FitError(f"{path}: no data")
    header = lines[0]
    columns = {}
    for name in names:
        if name not in header:
            raise FitError(f"{path}: no column {name}")
        columns[name] = header.index(name)
    table = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FitError(f"{path}:{number}: {len(fields)} fields, {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number")
        for value in values:
            if math.isnan(value) or math.isinf(value):
                raise FitError(f"{path}:{number}: not finite")
        for name, column in columns.items():
            table[name].append(values[column])
    return table


def read_single(path, name):
    values = read_table(path, [name])[name]
    if len(values) != 1:
        raise FitError(f"{path}: {len(values)} values of {name}, one expected")
    return values[0]


def check_settled(log, where):
    """An operating point that ngspice reached only by its transient fallback is no measurement:
    the fallback stops at a fixed time, before the output filter (Rf 0.71-1.74 Mohm) has settled."""
    if re.search(r"transient op started", log, re.IGNORECASE):
        raise FitError(f"{where}: the operating point came from ngspice's transient fallback")


# LEAST SQUARES
def solve(rows, targets):
    """Least squares through the normal equations, Gauss-Jordan with pivoting."""
    size = len(rows[0])
    if len(rows) < size:
        raise FitError("fewer points than unknowns")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(matrix[r][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("singular fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for r in range(size):
            if r != column:
                factor = matrix[r][column] / matrix[column][column]
                for c in range(column, size):
                    matrix[r][c] -= factor * matrix[column][c]
                vector[r] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


# STATIC MODEL
def curvature(t_c, t0_c=T0_C):
    """T ln(T/T0) - (T - T0) in kelvin: the VBE's curvature, zero with zero slope at T0."""
    tk = t_c + 273.15
    t0k = t0_c + 273.15
    return tk * math.log(tk / t0k) - (tk - t0k)


def inl(t_c, tc_c, g1, g2):
    u = max(0.0, t_c - tc_c)
    return g1 * u + g2 * u * u


def r_inj_at(p, t_c):
    return p["r_inj"] * (1.0 + p["r_inj_tc"] * (t_c - p["t0_c"]))


def vref_dc(p, t_c, vdd):
    return (p["v0"] + p["k1"] * (t_c - p["t0_c"]) + p["kc"] * curvature(t_c, p["t0_c"])
            + r_inj_at(p, t_c) * inl(t_c, p["tc_c"], p["g1"], p["g2"]) + p["s_vdd"] * (vdd - p["vdd_nom"]))


def fit_inl(temps, currents, step=0.25):
    """I_NL = g1 u + g2 u^2 above Tc: Tc on a grid, g1 and g2 by least squares at each."""
    if len(temps) != len(currents) or len(temps) < 4:
        raise FitError("I_NL sweep too short")
    if max(currents) <= 0.0:
        raise FitError("I_NL never flows")
    best = None
    count = int(round((max(temps) - min(temps)) / step))
    for k in range(count):
        tc = min(temps) + k * step
        above = [t - tc for t in temps if t > tc]
        if len(above) < 3:
            break
        rows = [[max(0.0, t - tc), max(0.0, t - tc) ** 2] for t in temps]
        g1, g2 = solve(rows, currents)
        residual = sum((i - inl(t, tc, g1, g2)) ** 2 for t, i in zip(temps, currents))
        if best is None or residual < best[0]:
            best = (residual, tc, g1, g2)
    if best is None:
        raise FitError("no knee found")
    return {"tc_c": best[1], "g1": best[2], "g2": best[3]}


def fit_resistor(temps, ohms):
    """Rinj's chain as r_inj (1 + r_inj_tc (T - T0)), least squares over its sweep."""
    if len(temps) != len(ohms) or len(temps) < 2:
        raise FitError("Rinj sweep too short")
    if min(ohms) <= 0.0:
        raise FitError("Rinj not positive")
    r0, slope = solve([[1.0, t - T0_C] for t in temps], ohms)
    return {"r_inj": r0, "r_inj_tc": slope / r0}


def fit_core(temps, vrefs):
    """v0 + k1 (T - T0) + kc c(T) from the sweep with the curvature sink on VSS."""
    if len(temps) != len(vrefs):
        raise FitError("sweep columns differ in length")
    rows = [[1.0, t - T0_C, curvature(t)] for t in temps]
    v0, k1, kc = solve(rows, vrefs)
    return {"v0": v0, "k1": k1, "kc": kc}


def fit_static(temps, vrefs_nonl, currents, resistor, vdd_low, vdd_high, vref_low, vref_high):
    """Core terms without I_NL, I_NL's terms from its own current, Rinj as measured, then the supply
    slope from the two ends."""
    if len(temps) != len(vrefs_nonl) or len(temps) != len(currents):
        raise FitError("sweep columns differ in length")
    p = {"t0_c": T0_C, "vdd_nom": 3.3}
    p.update(fit_core(temps, vrefs_nonl))
    p.update(fit_inl(temps, currents))
    for name in ("r_inj", "r_inj_tc"):
        if name not in resistor:
            raise FitError(f"no {name}")
        p[name] = resistor[name]
    if vdd_high <= vdd_low:
        raise FitError("supply ends swapped")
    p["s_vdd"] = (vref_high - vref_low) / (vdd_high - vdd_low)
    return p


def injection_residual(temps, vrefs_on, vrefs_nonl, currents, p):
    """Largest |VREF(I_NL on) - VREF(I_NL off) - R_inj(T) I_NL| over the sweeps: whether the model's
    injection term is what the circuit's I_NL does to VREF."""
    if not (len(temps) == len(vrefs_on) == len(vrefs_nonl) == len(currents)) or not temps:
        raise FitError("sweep columns differ in length")
    return max(abs(on - off - r_inj_at(p, t) * i) for t, on, off, i in zip(temps, vrefs_on, vrefs_nonl, currents))


# TIME CONSTANTS
def tau_filter(freqs, gains):
    """One pole from the -3 dB point of VREF's impedance, against its low-frequency value, in log frequency."""
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise FitError("filter response too short")
    if gains[0] <= 0.0:
        raise FitError("filter response not positive")
    gains = [g / gains[0] for g in gains]
    level = 1.0 / math.sqrt(2.0)
    for k in range(1, len(freqs)):
        if gains[k] < level:
            fa, fb = math.log(freqs[k - 1]), math.log(freqs[k])
            ga, gb = gains[k - 1], gains[k]
            f3 = math.exp(fa + (fb - fa) * (ga - level) / (ga - gb))
            return 1.0 / (2.0 * math.pi * f3)
    raise FitError("filter never falls to -3 dB")


def crossing(times, values, level, start, rising):
    """First time after start where values cross level in the given direction."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        a, b = values[k - 1], values[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return times[k - 1] + (times[k] - times[k - 1]) * (level - a) / (b - a)
    raise FitError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {start:.4g}")


def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise FitError(f"{when:.4g} s outside the run")
    for k in range(1, len(times)):
        if times[k] >= when:
            a, b = times[k - 1], times[k]
            return values[k - 1] + (values[k] - values[k - 1]) * (when - a) / (b - a) if b > a else values[k]
    return values[-1]


def fit_wake(times, vref, pd, kick, fc, vref_final, vddd, release=200e-9):
    """Wake and power-down time constants from one transient with the sequencer's phases as sources."""
    half = vddd / 2.0
    t_pd_fall = crossing(times, pd, half, times[0], rising=False)
    t_kick = crossing(times, kick, half, t_pd_fall, rising=True)
    t_fc_fall = crossing(times, fc, half, t_kick, rising=False)
    t_pd_rise = crossing(times, pd, half, t_fc_fall, rising=True)
    t_rise = crossing(times, vref, (1.0 - E_FOLD) * vref_final, t_kick, rising=True)
    v_off = value_at(times, vref, t_pd_rise)
    t_fall = crossing(times, vref, E_FOLD * v_off, t_pd_rise, rising=False)
    return {
        "tau_wake": t_rise - t_kick,
        "e_fc": value_at(times, vref, t_fc_fall + release) - vref_final,
        "tau_pd": t_fall - t_pd_rise,
    }


# PARAMETER FILE
def write_params(path, p, corner):
    missing = [name for name in ORDER if name not in p]
    if missing:
        raise FitError(f"parameters missing: {' '.join(missing)}")
    with open(path, "w") as handle:
        handle.write(f"# descurve model parameters, corner {corner}\n")
        handle.write("# written by bench/model.py from the circuit's runs, copied here by make model_params\n")
        for name in ORDER:
            handle.write(f"{name} {p[name]:.9e}\n")


def read_params(path):
    p = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 or fields[0] not in ORDER:
                raise FitError(f"{path}: bad line {line.strip()!r}")
            try:
                p[fields[0]] = float(fields[1])
            except ValueError:
                raise FitError(f"{path}: not a number in {line.strip()!r}")
    missing = [name for name in ORDER if name not in p]
    if missing:
        raise FitError(f"{path}: parameters missing: {' '.join(missing)}")
    return p


# COMPARISON
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def comparison_points(temps, ends, vdd_nom, vdd_low, vdd_high):
    """(T, VDD): each temperature at the nominal supply, both supply ends at each end temperature."""
    points = [(t, vdd_nom) for t in temps]
    for t in ends:
        points += [(t, vdd_low), (t, vdd_high)]
    if len(set(points)) != len(points):
        raise FitError("a comparison point twice")
    return points


def off_grid(temps, grid):
    """Refuses a comparison temperature that is a point of the fitting sweeps."""
    for t in temps:
        if any(abs(t - g) < 1e-6 for g in grid):
            raise FitError(f"{t:g} C is a point of the fitting sweep")


def read_model_points(text):
    """Lines 'point T VDD VREF' from the model's Icarus run."""
    points = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            try:
                points[(float(match.group(1)), float(match.group(2)))] = float(match.group(3))
            except ValueError:
                raise FitError(f"garbled model line {line.strip()!r}")
    return points


def worst_error_mv(model, circuit, points):
    """Largest |VREF(model) - VREF(circuit)| over the points, and where."""
    worst = None
    for point in points:
        if point not in model:
            raise FitError(f"the model has no point at {point}")
        if point not in circuit:
            raise FitError(f"the circuit has no point at {point}")
        error = abs(model[point] - circuit[point]) * 1000.0
        if worst is None or error > worst[0]:
            worst = (error, point)
    if worst is None:
        raise FitError("no comparison points")
    return worst


if __name__ == "__main__":
    sys.exit("model/fit.py is a module; bench/model.py runs it")
