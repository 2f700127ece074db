import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fit  # noqa: E402

# COMPARISON POINTS
# seven temperatures off the fitting sweeps' 5 C grid at 3.3 V; both supply ends at -40 and 125 C
TEMPS = [-37.0, -13.0, 8.0, 33.0, 58.0, 86.0, 118.0]
ENDS = [-40.0, 125.0]
VDD_NOM, VDD_LOW, VDD_HIGH = 3.3, 3.0, 3.6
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


def run_deck(folder, name, deck, static=True):
    """static: an operating point or DC sweep, whose points must not come from the transient fallback."""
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
    if static:
        try:
            fit.check_settled(log, f"{folder}/{name}")
        except fit.FitError as error:
            fail(str(error))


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

    try:
        points = fit.comparison_points(TEMPS, ENDS, VDD_NOM, VDD_LOW, VDD_HIGH)
    except fit.FitError as error:
        fail(str(error))

    # FIT RUNS
    # Rinj's own chain with the kit's rppd at the corner; the core's sweeps with I_NL on and off
    rinj = os.path.join(work, "rinj")
    run_deck(rinj, "model_rinj", compose(os.path.join(root, "bench/model_rinj.spice"), header,
                                         os.path.join(root, "ip/resistor_units.spice"), "", fit.T0_C))
    sweep = os.path.join(work, "sweep")
    run_deck(sweep, "model_sweep", compose(os.path.join(root, "bench/model_sweep.spice"), header,
                                           env["SIGNOFF_NETLIST"], analog, corner_temp))
    nonl = os.path.join(work, "nonl")
    run_deck(nonl, "model_nonl", compose(os.path.join(root, "bench/model_nonl.spice"), header,
                                         env["SIGNOFF_NETLIST"], analog, corner_temp))
    wake = os.path.join(work, "wake")
    run_deck(wake, "model_wake", compose(os.path.join(root, "bench/model_wake.spice"), header,
                                         env["SIGNOFF_NETLIST"], analog, corner_temp,
                                         {"n_kick": counts["N_KICK"], "n_fc": counts["N_FC"]}), static=False)

    # COMPARISON RUNS: the circuit's own operating point at each point
    circuit = {}
    for temp, vdd in points:
        folder = os.path.join(work, f"point_{temp:g}_{vdd:g}")
        run_deck(folder, "model_point", compose(os.path.join(root, "bench/model_point.spice"), header,
                                                env["SIGNOFF_NETLIST"], analog, temp, {"vdd_point": vdd}))
        try:
            circuit[(temp, vdd)] = fit.read_single(os.path.join(folder, "model_point.txt"), "vref")
        except fit.FitError as error:
            fail(str(error))

    # FIT
    try:
        resistor = fit.read_table(os.path.join(rinj, "model_rinj.txt"), ["temp-sweep", "rinj"])
        table = fit.read_table(os.path.join(sweep, "model_sweep.txt"), ["temp-sweep", "v(VREF)", "i(Vinl)"])
        core = fit.read_table(os.path.join(nonl, "model_nonl.txt"), ["temp-sweep", "v(VREF)"])
        if core["temp-sweep"] != table["temp-sweep"]:
            raise fit.FitError("the sweeps with I_NL on and off differ in temperature")
        fit.off_grid(TEMPS, table["temp-sweep"])
        supply = fit.read_table(os.path.join(sweep, "model_supply.txt"), ["vref_low", "vref_high"])
        p = fit.fit_static(table["temp-sweep"], core["v(VREF)"], table["i(Vinl)"],
                           fit.fit_resistor(resistor["temp-sweep"], resistor["rinj"]),
                           VDD_LOW, VDD_HIGH, supply["vref_low"][0], supply["vref_high"][0])
        response = fit.read_table(os.path.join(sweep, "model_filter.txt"), ["frequency", "filter"])
        p["tau_rf"] = fit.tau_filter(response["frequency"], response["filter"])
        waves = fit.read_table(os.path.join(wake, "model_wake.txt"), ["time", "v(VREF)", "v(PD)", "v(KICK)", "v(FC)"])
        vref_final = fit.read_single(os.path.join(wake, "model_wake_op.txt"), "vref_final")
        p.update(fit.fit_wake(waves["time"], waves["v(VREF)"], waves["v(PD)"], waves["v(KICK)"], waves["v(FC)"],
                              vref_final, float(env["SIGNOFF_VDDD"])))
        params = os.path.join(work, "model_params.txt")
        fit.write_params(params, p, corner)
        # in-sample residuals: the core terms on their own sweep, the whole model on the sweep with I_NL
        fit_nonl_mv = max(abs(fit.vref_dc(dict(p, g1=0.0, g2=0.0), t, p["vdd_nom"]) - v)
                          for t, v in zip(core["temp-sweep"], core["v(VREF)"])) * 1000
        fit_mv = max(abs(fit.vref_dc(p, t, p["vdd_nom"]) - v)
                     for t, v in zip(table["temp-sweep"], table["v(VREF)"])) * 1000
        injection_uv = fit.injection_residual(table["temp-sweep"], table["v(VREF)"], core["v(VREF)"],
                                              table["i(Vinl)"], p) * 1e6
    except fit.FitError as error:
        fail(str(error))

    # MODEL IN ICARUS
    requests = os.path.join(work, "model_points_in.txt")
    with open(requests, "w") as handle:
        handle.writelines(f"{temp:.6f} {vdd:.6f}\n" for temp, vdd in points)
    vvp = os.path.join(work, "model_points.vvp")
    sources = ["bench/model_points_tb.sv", "model/descurve_model.sv", "rtl/descurve_seq.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
    if compiled.returncode != 0:
        fail("iverilog: " + compiled.stderr.strip())
    ran = subprocess.run(["vvp", "-n", vvp, f"+descurve_params={params}", f"+descurve_points={requests}"],
                         capture_output=True, text=True, timeout=RUN_LIMIT_S)
    with open(os.path.join(work, "model_points.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr:
        fail("vvp: the model's run failed")

    try:
        model = fit.read_model_points(ran.stdout)
        err_mv, (err_temp, err_vdd) = fit.worst_error_mv(model, circuit, points)
    except fit.FitError as error:
        fail(str(error))

    # FIGURES
    for point in points:
        error = (model[point] - circuit[point]) * 1000
        print(f"model {point[0]:6.1f} C {point[1]:.1f} V: circuit {circuit[point]:.6f} V, model {model[point]:.6f} V, "
              f"{error:+.4f} mV")
    print(f"err_mv = {err_mv:.4f}")
    print(f"err_temp_c = {err_temp:g}")
    print(f"err_vdd_v = {err_vdd:g}")
    print(f"fit_mv = {fit_mv:.4f}")
    print(f"fit_nonl_mv = {fit_nonl_mv:.4f}")
    print(f"r_inj_kohm = {p['r_inj'] / 1000:.4f}")
    print(f"r_inj_tc_ppm = {p['r_inj_tc'] * 1e6:.1f}")
    print(f"injection_uv = {injection_uv:.2f}")
    print(f"tc_c = {p['tc_c']:.2f}")
    print(f"tau_wake_us = {p['tau_wake'] * 1e6:.4f}")
    print(f"e_fc_mv = {p['e_fc'] * 1000:.4f}")
    print(f"tau_rf_us = {p['tau_rf'] * 1e6:.4f}")
    print(f"tau_pd_us = {p['tau_pd'] * 1e6:.4f}")


if __name__ == "__main__":
    main()
