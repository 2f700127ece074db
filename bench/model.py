import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402

TEMPS = [-40.0, -10.0, 15.0, 40.0, 70.0, 100.0, 125.0]
VDD_LOW, VDD_HIGH = 3.0, 3.6
RUN_LIMIT_S = 3600


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def rtl_counts(path):
    text = open(path).read()
    counts = {}
    for name in ("N_KICK", "N_FC"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            fail(f"{path}: no {name}")
        counts[name] = int(match.group(1))
    return counts


# DECKS
def wrapper(path):
    """The analog part's wrapper subcircuits without their includes: the cells come from the sign-off."""
    return "".join(line for line in open(path) if not line.lower().startswith(".include"))


def compose(template, header, cells, analog, temp_c, params=None):
    lines = open(template).read().splitlines(keepends=True)
    includes = [k for k, line in enumerate(lines) if line.lower().startswith(".include")]
    if len(includes) != 1:
        fail(f"{template}: one .include of the analog part expected")
    body = lines[1:includes[0]] + lines[includes[0] + 1:]
    text = [lines[0], f".include {header}\n", f".temp {temp_c}\n", f".include {cells}\n", analog]
    for line in body:
        name = line.split()[1] if line.startswith(".param") and len(line.split()) > 1 else None
        if params and name in params:
            line = f".param {name} = {params[name]}\n"
        text.append(line)
    return "".join(text)


def run_deck(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True,
                                text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        fail(f"{folder}/{name}: ngspice ran past {RUN_LIMIT_S} s")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        fail(f"{folder}/{name}: ngspice failed ({errors[0].strip() if errors else result.returncode})")


def main():
    env = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
                "SIGNOFF_VDDD"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
        env[key] = os.environ[key]
    work = env["SIGNOFF_DIR"]
    corner = env["SIGNOFF_CORNER"]
    root = os.getcwd()

    # header without its temperature: each deck sets its own
    header = os.path.join(work, "model_header.spice")
    with open(env["SIGNOFF_HEADER"]) as source, open(header, "w") as target:
        target.writelines(line for line in source if not line.lower().startswith(".temp"))
    analog = wrapper(os.path.join(root, "ip/analog.spice"))
    counts = rtl_counts(os.path.join(root, "rtl/descurve_seq.sv"))
    corner_temp = float(env["SIGNOFF_TEMP"])

    # FIT RUNS
    sweep = os.path.join(work, "sweep")
    run_deck(sweep, "model_sweep", compose(os.path.join(root, "bench/model_sweep.spice"), header,
                                           env["SIGNOFF_NETLIST"], analog, corner_temp))
    wake = os.path.join(work, "wake")
    run_deck(wake, "model_wake", compose(os.path.join(root, "bench/model_wake.spice"), header,
                                         env["SIGNOFF_NETLIST"], analog, corner_temp,
                                         {"n_kick": counts["N_KICK"], "n_fc": counts["N_FC"]}))

    # COMPARISON RUNS: the circuit's own operating point at each temperature
    circuit = {}
    for temp in TEMPS:
        folder = os.path.join(work, f"point_{temp:g}")
        run_deck(folder, "model_point", compose(os.path.join(root, "bench/model_point.spice"), header,
                                                env["SIGNOFF_NETLIST"], analog, temp))
        try:
            circuit[temp] = fit.read_single(os.path.join(folder, "model_point.txt"), "vref")
        except fit.FitError as error:
            fail(str(error))

    # FIT
    try:
        table = fit.read_table(os.path.join(sweep, "model_sweep.txt"), ["temp-sweep", "v(VREF)", "i(Vinl)"])
        supply = fit.read_table(os.path.join(sweep, "model_supply.txt"), ["vref_low", "vref_high"])
        p = fit.fit_static(table["temp-sweep"], table["v(VREF)"], table["i(Vinl)"], VDD_LOW, VDD_HIGH,
                           supply["vref_low"][0], supply["vref_high"][0])
        response = fit.read_table(os.path.join(sweep, "model_filter.txt"), ["frequency", "filter"])
        p["tau_rf"] = fit.tau_filter(response["frequency"], response["filter"])
        waves = fit.read_table(os.path.join(wake, "model_wake.txt"), ["time", "v(VREF)", "v(PD)", "v(KICK)", "v(FC)"])
        vref_final = fit.read_single(os.path.join(wake, "model_wake_op.txt"), "vref_final")
        p.update(fit.fit_wake(waves["time"], waves["v(VREF)"], waves["v(PD)"], waves["v(KICK)"], waves["v(FC)"],
                              vref_final, float(env["SIGNOFF_VDDD"])))
        params = os.path.join(work, "model_params.txt")
        fit.write_params(params, p, corner)
        fit_mv = max(abs(fit.vref_dc(p, t, p["vdd_nom"]) - v)
                     for t, v in zip(table["temp-sweep"], table["v(VREF)"])) * 1000
    except fit.FitError as error:
        fail(str(error))

    # MODEL IN ICARUS
    vvp = os.path.join(work, "model_points.vvp")
    sources = ["bench/model_points_tb.sv", "model/descurve_model.sv", "rtl/descurve_seq.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        fail("iverilog: " + compiled.stderr.strip())
    ran = subprocess.run(["vvp", "-n", vvp, f"+descurve_params={params}"], capture_output=True, text=True,
                         timeout=RUN_LIMIT_S)
    with open(os.path.join(work, "model_points.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        fail("vvp: the model's run failed")

    try:
        model = fit.read_model_points(ran.stdout)
        err_mv, err_temp = fit.worst_error_mv(model, circuit, TEMPS)
    except fit.FitError as error:
        fail(str(error))

    # FIGURES
    for temp in TEMPS:
        print(f"model {temp:6.1f} C: circuit {circuit[temp]:.6f} V, model {model[temp]:.6f} V")
    print(f"err_mv = {err_mv:.4f}")
    print(f"err_temp_c = {err_temp:g}")
    print(f"fit_mv = {fit_mv:.4f}")
    print(f"tc_c = {p['tc_c']:.2f}")
    print(f"tau_wake_us = {p['tau_wake'] * 1e6:.4f}")
    print(f"e_fc_mv = {p['e_fc'] * 1000:.4f}")
    print(f"tau_rf_us = {p['tau_rf'] * 1e6:.4f}")
    print(f"tau_pd_us = {p['tau_pd'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
