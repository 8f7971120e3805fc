import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import noise_fit  # noqa: E402

TAU = 10e-3
CALIBRATION_PERIOD = 1.0
FIT_LOW_HZ = 1e3
FIT_HIGH_HZ = 10e3
FIT_TOLERANCE = 0.2
TONE_HZ = 1e3
TONE_PEAK = 2e-3
TONE_WINDOW = (100e-6, 1.1e-3)
PARAMS_FILE = "chopamp_params.svh"


class StepError(Exception):
    pass


# SETTINGS FROM SIGNOFF
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise StepError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def includes(env):
    return "\n".join([
        f'.include "{os.path.abspath(env["SIGNOFF_HEADER"])}"',
        f'.include "{os.path.abspath(env["SIGNOFF_NETLIST"])}"',
        f'.include "{os.path.join(ROOT, "benches", "fixture.spice")}"',
    ])


# DECKS
def bench_deck(env, bench, control=None):
    """A deck of benches/ with the corner's header and netlist in place of its includes, so that
    the model compares with exactly the circuit that the bench runs. control replaces its .control."""
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        lines = handle.read().splitlines()
    body, dropped = [], 0
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            dropped += 1
            continue
        if control is not None and line.lower().startswith(".control"):
            break
        body.append(line)
    if dropped != 2:
        raise StepError(f"benches/{bench}.sp has {dropped} includes, where its top level and fixture were expected")
    if control is not None:
        body += [control.strip(), ".end"]
    return "\n".join([f"* model: {bench} bench at {env['SIGNOFF_CORNER']}", includes(env), top_level(), *body]) + "\n"


# The noise bench's circuit, with the choppers static, gives the pass band and the spectrum.
STATIC_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd = -i(vdd)
if idd < 20u
  echo "bias did not start: supply current" $&idd
  quit 1
end
let out_dc = v(outp) - v(outn)
print out_dc

ac dec 20 0.1 1meg
let gain = abs(v(outp) - v(outn))
wrdata static_ac.dat gain

noise v(outp,outn) Vsig dec 10 0.1 1meg
setplot noise1
wrdata static_noise.dat inoise_spectrum
.endc
"""


def top_level():
    """The chopamp subcircuit of the top level, without its includes of the block schematics."""
    lines, inside = [], False
    with open(os.path.join(ROOT, "design", "chopamp.spice")) as handle:
        for line in handle:
            word = line.split()[0].lower() if line.split() else ""
            inside = inside or (word == ".subckt" and line.split()[1] == "chopamp")
            if inside:
                lines.append(line.rstrip())
            if inside and word.startswith(".ends"):
                return "\n".join(lines)
    raise StepError("design/chopamp.spice holds no subcircuit chopamp")


# RUNS
def run(folder, command, log_name):
    log_path = os.path.join(folder, log_name)
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    if result.returncode != 0:
        raise StepError(f"{command[0]} exited with {result.returncode}, see {log_path}")
    return text


def ngspice(folder, name, deck):
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    text = run(folder, ["ngspice", "-b", f"{name}.sp"], f"{name}.log")
    # ngspice can report an error and still exit with 0
    for line in text.splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE) or "simulation(s) aborted" in line:
            raise StepError(f"ngspice {name}: {line.strip()}")
    return text


def printed(text, name, source):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise StepError(f"{source} printed no {name}")
    return float(match.group(1))


# STATIC BLOCK RUNS
def pass_band(frequency, gain):
    """Peak gain and the frequency above the peak where the gain falls 3 dB below it."""
    peak = int(np.argmax(gain))
    level = gain[peak] / math.sqrt(2)
    below = np.nonzero(gain[peak:] < level)[0]
    if peak == 0 or below.size == 0:
        raise StepError("the static gain has no pass band inside the sweep")
    i = peak + below[0]
    bandwidth = math.exp(np.interp(math.log(level), [math.log(gain[i]), math.log(gain[i - 1])],
                                   [math.log(frequency[i]), math.log(frequency[i - 1])]))
    return float(gain[peak]), bandwidth


def static_runs(folder, env):
    text = ngspice(folder, "static", bench_deck(env, "noise", STATIC_CONTROL))
    out_dc = printed(text, "out_dc", "the static deck")
    ac = measure.read_table(os.path.join(folder, "static_ac.dat"), ["frequency", "gain"])
    gain, bandwidth = pass_band(ac["frequency"], ac["gain"])

    noise_frequency, density = noise_fit.read_spectrum(os.path.join(folder, "static_noise.dat"))
    k_w, k_f = noise_fit.fit(noise_frequency, density, FIT_LOW_HZ, FIT_HIGH_HZ)
    residual = noise_fit.fit_error(noise_frequency, density, k_w, k_f, FIT_LOW_HZ, FIT_HIGH_HZ)
    if residual > FIT_TOLERANCE:
        raise StepError(f"the fit misses the spectrum by {residual:.0%} in its band")
    write_fit_table(folder, noise_frequency, density, k_w, k_f)
    return {
        "gain": gain, "bandwidth_hz": bandwidth, "out_dc": out_dc,
        "k_w": k_w, "k_f": k_f, "fit_residual": residual,
    }


def write_fit_table(folder, frequency, density, k_w, k_f):
    fitted = np.sqrt(k_w**2 + k_f**2 / frequency)
    band = ((frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)).astype(int)
    with open(os.path.join(folder, "noise_fit.dat"), "w") as handle:
        handle.write("frequency inoise_spectrum fit in_band\n")
        for row in zip(frequency, np.sqrt(density), fitted, band):
            handle.write(f"{row[0]:.6e} {row[1]:.6e} {row[2]:.6e} {row[3]}\n")


# CHOPPED TRANSIENT
def tone_gain(path):
    table = measure.read_table(path, ["time", "vd"])
    amplitude = measure.tone_amplitude(table["time"], table["vd"], TONE_HZ, *TONE_WINDOW)
    return amplitude / TONE_PEAK, table


def transient_run(folder, env, gain):
    ngspice(folder, "transient", bench_deck(env, "gain"))
    transistor_gain, table = tone_gain(os.path.join(folder, "gain.dat"))
    mean = measure.window_average(table["time"], table["vd"], *TONE_WINDOW)
    return transistor_gain, mean / gain


# PARAMETER FILE
def write_params(folder, corner, params):
    lines = [
        f"// Generated by model/run_model.py from block runs at {corner}.",
        f"localparam real MODEL_GAIN = {params['gain']:.9g};",
        f"localparam real MODEL_BANDWIDTH_HZ = {params['bandwidth_hz']:.9g};",
        f"localparam real MODEL_OFFSET_V = {params['offset_v']:.9g};",
        f"localparam real MODEL_K_W = {params['k_w']:.9g};",
        f"localparam real MODEL_K_F = {params['k_f']:.9g};",
    ]
    with open(os.path.join(folder, PARAMS_FILE), "w") as handle:
        handle.write("\n".join(lines) + "\n")


# ICARUS BENCHES
def icarus(folder, bench, **parameters):
    source = os.path.join(ROOT, "model", f"{bench}.sv")
    model = os.path.join(ROOT, "model", "chopamp_model.sv")
    overrides = [f"-P{bench}.{name}={value}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-I", folder, *overrides, "-o", f"{bench}.vvp", source, model]
    run(folder, command, f"{bench}_build.log")
    return run(folder, ["vvp", "-n", f"{bench}.vvp"], f"{bench}.log")


# FIGURES
def report(params, figures=None):
    lines = {
        "static_gain_db": 20 * math.log10(params["gain"]),
        "bandwidth_khz": params["bandwidth_hz"] * 1e-3,
        "offset_uv": params["offset_v"] * 1e6,
        "k_w_nv": params["k_w"] * 1e9,
        "k_f_nv": params["k_f"] * 1e9,
        "fit_low_hz": FIT_LOW_HZ,
        "fit_high_hz": FIT_HIGH_HZ,
        "fit_residual_pct": params["fit_residual"] * 100,
    }
    lines.update(figures or {})
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")


# MAIN
def main(argv):
    if argv[1:] not in ([], ["params"]):
        print("usage: run_model.py [params]", file=sys.stderr)
        return 2
    env = environment()
    folder, corner = env["SIGNOFF_DIR"], env["SIGNOFF_CORNER"]
    params = static_runs(folder, env)

    if argv[1:] == ["params"]:
        # The static loop's DC output stands in for the offset, because this mode runs no transient.
        params["offset_v"] = params["out_dc"] / params["gain"]
        write_params(folder, corner, params)
        report(params)
        return 0

    transistor_gain, params["offset_v"] = transient_run(folder, env, params["gain"])
    write_params(folder, corner, params)
    icarus(folder, "gain_tb")
    model_gain, _ = tone_gain(os.path.join(folder, "model_gain.dat"))
    dicke = icarus(folder, "dicke_tb")
    rms = printed(dicke, "rms_v", "dicke_tb")
    predicted = noise_fit.predict_rms(params["k_w"], params["k_f"], TAU, CALIBRATION_PERIOD)
    report(params, {
        "gain_db": 20 * math.log10(transistor_gain),
        "model_gain_db": 20 * math.log10(model_gain),
        "gain_err_db": abs(20 * math.log10(model_gain / transistor_gain)),
        "rms_uv": rms * 1e6,
        "rms_stat_err_pct": printed(dicke, "rms_error_pct", "dicke_tb"),
        "rms_predicted_uv": predicted * 1e6,
        "rms_err_pct": abs(rms - predicted) / predicted * 100,
    })
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (StepError, noise_fit.FitError, measure.MeasureError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)
