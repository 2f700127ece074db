import math
import re
import sys

T0_C = 27.0
E_FOLD = math.exp(-1.0)
ORDER = ["t0_c", "v0", "k1", "kc", "tc_c", "g1", "g2", "r_inj", "vdd_nom", "s_vdd",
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


def vref_dc(p, t_c, vdd):
    return (p["v0"] + p["k1"] * (t_c - p["t0_c"]) + p["kc"] * curvature(t_c, p["t0_c"])
            + p["r_inj"] * inl(t_c, p["tc_c"], p["g1"], p["g2"]) + p["s_vdd"] * (vdd - p["vdd_nom"]))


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


def fit_static(temps, vrefs, currents, vdd_low, vdd_high, vref_low, vref_high):
    """VREF(T) at the nominal supply, then the supply slope from the two ends."""
    if len(temps) != len(vrefs):
        raise FitError("sweep columns differ in length")
    p = {"t0_c": T0_C, "vdd_nom": 3.3}
    p.update(fit_inl(temps, currents))
    rows = [[1.0, t - T0_C, curvature(t), inl(t, p["tc_c"], p["g1"], p["g2"])] for t in temps]
    p["v0"], p["k1"], p["kc"], p["r_inj"] = solve(rows, vrefs)
    if vdd_high <= vdd_low:
        raise FitError("supply ends swapped")
    p["s_vdd"] = (vref_high - vref_low) / (vdd_high - vdd_low)
    return p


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
POINT = re.compile(r"^point\s+(\S+)\s+(\S+)\s*$")


def read_model_points(text):
    """Lines 'point T VREF' from the model's Icarus run."""
    points = {}
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            try:
                points[float(match.group(1))] = float(match.group(2))
            except ValueError:
                raise FitError(f"garbled model line {line.strip()!r}")
    return points


def worst_error_mv(model, circuit, temps):
    """Largest |VREF(model) - VREF(circuit)| over the temperatures, and where."""
    worst = None
    for t in temps:
        if t not in model:
            raise FitError(f"the model has no point at {t} C")
        if t not in circuit:
            raise FitError(f"the circuit has no point at {t} C")
        error = abs(model[t] - circuit[t]) * 1000.0
        if worst is None or error > worst[0]:
            worst = (error, t)
    if worst is None:
        raise FitError("no temperatures")
    return worst


if __name__ == "__main__":
    sys.exit("model/fit.py is a module; bench/model.py runs it")
