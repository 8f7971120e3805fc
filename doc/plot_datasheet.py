"""Draws the datasheet's plots from a signoff run folder (generates doc/datasheet_*.png)."""
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def table(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {name: data[:, i] for i, name in enumerate(names)}


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
            if match:
                values[match.group(1)] = float(match.group(2))
    return values


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=100)
    plt.close(figure)


# WAKE-UP
def wakeup(run, out):
    data = table(os.path.join(run, "spec/function/tt/function.dat"))
    time = data["time"] * 1e6
    figure, (logic, output) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[1, 2])
    for offset, name in enumerate(["en", "rst", "rdy"]):
        logic.plot(time, data[name] / data[name].max() * 0.8 + 1.2 * (2 - offset), label=name)
        logic.text(-8, 1.2 * (2 - offset) + 0.3, name, ha="right", va="center")
    logic.set_yticks([])
    logic.set_xlim(0, 300)
    for corner in CORNERS:
        path = os.path.join(run, f"spec/function/{corner}/function.dat")
        data = table(path)
        output.plot(data["time"] * 1e6, data["vd"] * 1e3, color=COLOURS[corner], lw=0.6, label=corner)
    output.set_xlabel("time (us)")
    output.set_ylabel("outp - outn (mV)")
    output.set_ylim(-300, 300)
    output.grid(alpha=0.3)
    output.legend(loc="lower left", fontsize=8)
    save(figure, out, "datasheet_wakeup.png")


# OFFSET HISTOGRAM
def offset(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    bins = np.linspace(-30, 30, 31)
    for corner in CORNERS:
        logs = glob.glob(os.path.join(run, f"spec/offset/{corner}_sample_*/post.log"))
        if len(logs) != 30:
            raise SystemExit(f"expected 30 offset samples at {corner}, found {len(logs)}")
        samples = [figures(log)["offset_uv"] for log in logs]
        axes.hist(samples, bins=bins, histtype="step", color=COLOURS[corner], label=corner)
    axes.axvline(-50, color="grey", ls="--")
    axes.axvline(50, color="grey", ls="--")
    axes.set_xlim(-55, 55)
    axes.set_xlabel("input-referred residual offset (uV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    save(figure, out, "datasheet_offset.png")


# GAIN AGAINST FREQUENCY
def gain(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = os.path.join(run, f"spec/model/{corner}")
        data = table(os.path.join(folder, "static_ac.dat"))
        axes.semilogx(data["frequency"], 20 * np.log10(data["gain"]), color=COLOURS[corner], label=corner)
        chopped = figures(os.path.join(folder, "command.log"))["gain_db"]
        axes.plot([1e3], [chopped], "o", color=COLOURS[corner], ms=4)
    # Below a few hertz the static bench's own DC closure rolls the gain off, which the chopped
    # amplifier does not do, so the axis starts at 10 Hz.
    axes.set_xlim(10, 1e6)
    axes.set_ylim(0, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, title="lines: choppers static, .ac\ndots: chopped transient", title_fontsize=7)
    save(figure, out, "datasheet_gain.png")


# NOISE SPECTRUM AND FIT
def noise(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = os.path.join(run, f"spec/model/{corner}")
        data = table(os.path.join(folder, "noise_fit.dat"))
        values = figures(os.path.join(folder, "command.log"))
        axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e9, color=COLOURS[corner], lw=1,
                    label=f"{corner}: k_w {values['k_w_nv']:.1f} nV/rtHz, k_f {values['k_f_nv'] / 1e3:.2f} uV")
        axes.loglog(data["frequency"], data["fit"] * 1e9, color=COLOURS[corner], lw=0.8, ls="--")
        band = data["in_band"] > 0
        low, high = data["frequency"][band].min(), data["frequency"][band].max()
    axes.axvspan(low, high, color="grey", alpha=0.15)
    axes.set_xlim(10, 1e6)
    axes.set_ylim(10, 1e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, title="solid: .noise, choppers static; dashed: fit; shaded: fit band", title_fontsize=7)
    save(figure, out, "datasheet_noise.png")


# RIPPLE WITH THE LOOP HELD AND RUNNING
def ripple(run, held, out, corner="ff_hot"):
    logs = glob.glob(os.path.join(held, f"spec/offset/{corner}_rrl_0.0_vin_0.0_sample_*/post.log"))
    if len(logs) != 30:
        raise SystemExit(f"expected 30 samples with the loop held at {corner}, found {len(logs)}")
    worst = max(logs, key=lambda log: figures(log)["ripple_mv"])
    sample = re.search(r"_sample_(\d+)/", worst).group(1)
    running = os.path.join(run, f"spec/offset/{corner}_sample_{sample}/offset.dat")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for axes, path, label in [(top, os.path.dirname(worst) + "/offset.dat", "rrl_en low"),
                              (bottom, running, "rrl_en high")]:
        data = table(path)
        axes.plot(data["time"] * 1e6, data["vd"] * 1e3, color="black", lw=0.6)
        axes.set_ylabel("outp - outn (mV)")
        axes.set_title(f"{label}, {corner}, sample {sample}", fontsize=8)
        axes.grid(alpha=0.3)
    top.set_ylim(-150, 150)
    bottom.set_ylim(-15, 15)
    bottom.set_xlim(0, 100)
    bottom.set_xlabel("time (us), reset released at 12 us")
    save(figure, out, "datasheet_ripple.png")


# OUTPUT AT THE PHASE EDGES
def edges(before, after, out, corner="ss_cold"):
    runs = [(before, "before, class A", "tab:red"), (after, "after, class AB", "black")]
    levels = [("2m", "0.2 V out"), ("10m", "1 V out")]
    figure, axes = plt.subplots(2, 2, figsize=(7, 4.5), sharex=True)
    for row, (vin, label) in enumerate(levels):
        for folder, name, colour in runs:
            data = table(os.path.join(folder, f"spec/offset/{corner}_vin_{vin}/offset.dat"))
            time, vd, phase = data["time"], data["vd"], data["phi1_in"]
            crossings = measure.crossings(time, phase, phase.max() / 2)
            last = crossings[(crossings > 79e-6) & (crossings < 99e-6)]
            if last.size != 2:
                raise SystemExit(f"expected two phase edges in the last period of {folder}, found {last.size}")
            for column, edge in enumerate(sorted(last)):
                window = (time > edge - 0.5e-6) & (time < edge + 3e-6)
                level = np.interp(edge - measure.EDGE_LEAD, time, vd)
                axes[row, column].plot((time[window] - edge) * 1e6, (vd[window] - level) * 1e3,
                                       color=colour, lw=0.8, label=name)
        for column, edge_name in enumerate(["phi1 rises", "phi1 falls"]):
            axes[row, column].set_title(f"{label}, {edge_name}, {corner}", fontsize=8)
            axes[row, column].grid(alpha=0.3)
        axes[row, 0].set_ylabel("change (mV)")
    for column in range(2):
        axes[1, column].set_xlabel("time from the phase edge (us)")
    axes[0, 0].legend(fontsize=7, loc="lower right")
    save(figure, out, "datasheet_edges.png")


# DICKE RECORD
def dicke(run, out):
    folder = os.path.join(run, "spec/model/tt")
    data = table(os.path.join(folder, "dicke_record.dat"))
    values = figures(os.path.join(folder, "command.log"))
    figure, axes = plt.subplots(figsize=(7, 3))
    axes.plot(data["time"], data["record"] * 1e6, ".", ms=2, color="black", label="model record, tau 10 ms")
    for sign in (1, -1):
        axes.axhline(sign * values["rms_predicted_uv"], color="tab:red", ls="--",
                     label="predicted rms" if sign > 0 else None)
        axes.axhline(sign * values["rms_uv"], color="tab:blue", ls=":",
                     label="model rms, 400 periods" if sign > 0 else None)
    for period in range(1, int(data["time"].max()) + 1):
        axes.axvline(period, color="grey", lw=0.5)
    axes.set_xlabel("time (s), calibration every 1 s")
    axes.set_ylabel("input-referred (uV)")
    axes.legend(fontsize=7, loc="lower left", ncol=3)
    save(figure, out, "datasheet_dicke.png")


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/chopamp"
    out = argv[2] if len(argv) > 2 else "doc"
    held = argv[3] if len(argv) > 3 else "build/ripple_loop_off"
    if len(argv) > 5:
        edges(argv[4], argv[5], out)
    wakeup(run, out)
    gain(run, out)
    noise(run, out)
    offset(run, out)
    dicke(run, out)
    ripple(run, held, out)


if __name__ == "__main__":
    main(sys.argv)
