import math
import os
import sys

import numpy as np

CHOPPER_PERIOD = 20e-6
NOMINAL_GAIN = 100.0
RESOLUTION = 10e-9  # output volts; the supply decks set vntol to 1 nV
RIPPLE_SETTLED = 5e-3  # output volts peak to peak over one chopper period
AVERAGE_SETTLED = 0.2e-3  # output volts, 2 uV at the input, for the period average after a mode change
EDGE_LEAD = 0.1e-6  # reference point ahead of a phase edge, before the non-overlap gap opens
EDGE_TAIL = 1e-6  # where the re-settling after a phase edge is read


class MeasureError(Exception):
    pass


# TABLES FROM NGSPICE
def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path} has rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = data[:, header.index(name)]
    return columns


# TIME-DOMAIN MEASURES
def window_average(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def peak_to_peak(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {stop:g} s holds no samples")
    return float(value[inside].max() - value[inside].min())


def crossings(time, value, level, direction=0):
    """Times at which value passes through level: rising for a positive direction, falling for a
    negative one, either for zero."""
    above = value >= level
    if direction > 0:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction < 0:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        found = np.nonzero(above[:-1] != above[1:])[0]
    return time[found] + (level - value[found]) * (time[found + 1] - time[found]) / (value[found + 1] - value[found])


def rising_edge(time, value, level):
    edges = crossings(time, value, level, 1)
    if edges.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    return float(edges[0])


def falling_edge(time, value, level):
    edges = crossings(time, value, level, -1)
    if edges.size == 0:
        raise MeasureError(f"the signal never falls through {level:g}")
    return float(edges[0])


def clock_period(time, phase):
    """Mean spacing of the rising edges of a chopper phase."""
    edges = crossings(time, phase, (phase.max() + phase.min()) / 2, 1)
    if edges.size < 3 or phase.max() - phase.min() < 0.5:
        raise MeasureError("the chopper phase does not toggle")
    spacing = np.diff(edges)
    if spacing.max() - spacing.min() > 0.01 * spacing.mean():
        raise MeasureError("the chopper phase is not periodic")
    return float(spacing.mean())


def wake_time(time, value, start, settled, tolerance, stop, period=CHOPPER_PERIOD, step=0.5e-6):
    """Time from start until the period average stays within tolerance of settled."""
    ends = np.arange(start + period, stop + step / 2, step)
    if ends.size == 0:
        raise MeasureError("no whole period between the start and the end of the window")
    last_out = None
    for end in ends:
        if abs(window_average(time, value, end - period, end) - settled) > tolerance:
            last_out = end
    if last_out is not None and last_out >= ends[-1]:
        raise MeasureError("the period average is still outside the band at the end")
    if last_out is None:
        return float(ends[0] - start)
    return float(last_out + step - start)


def average_transient(time, value, event, stop, band, period=CHOPPER_PERIOD, step=0.5e-6):
    """Largest move of the period average after an event from its level over the period before it,
    and the time from the event until the average stays within band of its level over the period
    before stop."""
    if not (time[0] <= event - period and event + period < stop <= time[-1]):
        raise MeasureError(f"no whole period before {event:g} s and after it up to {stop:g} s")
    before = window_average(time, value, event - period, event)
    settled = window_average(time, value, stop - period, stop)
    ends = np.arange(event + step, stop + step / 2, step)
    ends = ends[ends <= stop]
    averages = np.array([window_average(time, value, end - period, end) for end in ends])
    outside = np.nonzero(np.abs(averages - settled) > band)[0]
    lasting = float(ends[outside[-1]] + step - event) if outside.size else 0.0
    return float(np.abs(averages - before).max()), lasting


def ripple_settle_time(time, value, start, limit, edges, blank=1e-6, period=CHOPPER_PERIOD, step=0.5e-6):
    """Time from start until the peak-to-peak over every later whole period stays within limit.
    Samples up to blank after each phase edge are left out, because the output re-settles there
    from the feedback chopper's charge in proportion to its own level, with or without ripple."""
    if len(edges) == 0:
        raise MeasureError("no phase edge in the run")
    kept = np.ones(time.shape, dtype=bool)
    for edge in edges:
        kept &= ~((time >= edge) & (time < edge + blank))
    ends = np.arange(start + period, time[-1] + step / 2, step)
    ends = ends[ends <= time[-1]]
    if ends.size == 0:
        raise MeasureError("no whole period between the start and the end of the run")
    last_out = None
    for end in ends:
        inside = kept & (time >= end - period) & (time <= end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"the period ending at {end:g} s holds no samples outside the edges")
        if value[inside].max() - value[inside].min() > limit:
            last_out = end
    if last_out is not None and last_out >= ends[-1]:
        raise MeasureError(f"the ripple is still above {limit * 1e3:g} mV pp at the end of the run")
    if last_out is None:
        return float(ends[0] - start)
    return float(last_out + step - start)


def edge_transient(time, value, edges):
    """Largest move of the output from its level EDGE_LEAD ahead of each phase edge up to EDGE_TAIL after it,
    and the move left at EDGE_TAIL. The tail is averaged over the edges because the ripple's slope
    alternates from one edge to the next while the re-settling keeps its sign."""
    if len(edges) < 2:
        raise MeasureError("the edge transient needs two phase edges")
    jumps, tails = [], []
    for edge in edges:
        before = float(np.interp(edge - EDGE_LEAD, time, value))
        inside = (time >= edge - EDGE_LEAD) & (time <= edge + EDGE_TAIL)
        if np.count_nonzero(inside) < 2 or edge - EDGE_LEAD < time[0] or edge + EDGE_TAIL > time[-1]:
            raise MeasureError(f"the run holds no samples around the phase edge at {edge:g} s")
        jumps.append(np.abs(value[inside] - before).max())
        tails.append(float(np.interp(edge + EDGE_TAIL, time, value)) - before)
    return float(max(jumps)), abs(float(np.mean(tails)))


def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one tone over a whole number of its periods."""
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError("the window must hold a whole number of periods")
    phase = 2 * math.pi * frequency * time
    in_phase = window_average(time, value * np.sin(phase), start, stop)
    quadrature = window_average(time, value * np.cos(phase), start, stop)
    return 2 * math.hypot(in_phase, quadrature)


def distortion_db(time, value, frequency, start, stop, highest=5):
    """Harmonics 2 to highest against the fundamental, each found as tone_amplitude finds a tone.

    The window holds whole periods of the tone, so the chopper ripple, at a multiple of the
    tone's frequency, drops out as well."""
    fundamental = tone_amplitude(time, value, frequency, start, stop)
    if fundamental < RESOLUTION:
        raise MeasureError("the output holds no fundamental")
    harmonics = [tone_amplitude(time, value, k * frequency, start, stop) for k in range(2, highest + 1)]
    total = math.sqrt(sum(amplitude**2 for amplitude in harmonics))
    if total < RESOLUTION:
        raise MeasureError("the harmonics are smaller than the deck resolves")
    return 20 * math.log10(total / fundamental)


def last_exit(time, value, final, band):
    """Time at which value last leaves the band of final * (1 +- band)."""
    outside = np.abs(value / final - 1) > band
    if outside[-1]:
        raise MeasureError("the signal is outside the band at the end")
    if not outside.any():
        raise MeasureError("the signal never leaves the band, so the start is missing")
    return float(time[np.nonzero(outside)[0][-1] + 1])


# FREQUENCY-DOMAIN MEASURES
def phase_margin(frequency, loop_gain):
    """180 degrees plus the phase of the loop gain where its magnitude falls through one."""
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through one")
    i = falls[0]
    fraction = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
    crossing_phase = phase[i] + fraction * (phase[i + 1] - phase[i])
    return 180 + crossing_phase


# BENCHES
def function(folder):
    data = read_table(os.path.join(folder, "function.dat"), ["time", "vd", "p", "vg_cm", "en"])
    time, vd = data["time"], data["vd"]
    t_en = rising_edge(time, data["en"], data["en"].max() / 2)
    settled = window_average(time, vd, 180e-6, 200e-6)
    settled_neg = window_average(time, vd, 280e-6, 300e-6)

    # wake-up ends within 2 mV of the settled output, as a period average
    wake = wake_time(time, vd, t_en, settled, 2e-3, 200e-6)
    return {
        "wake_us": wake * 1e6,
        "gain_db": 20 * math.log10(abs(settled - settled_neg) / 4e-3),
        "power_uw": window_average(time, data["p"], 180e-6, 200e-6) * 1e6,
        "ripple_mv": peak_to_peak(time, vd, 180e-6, 200e-6) * 1e3,
        "vg_cm_mv": abs(window_average(time, data["vg_cm"], 180e-6, 200e-6)) * 1e3,
    }


def gain(folder):
    data = read_table(os.path.join(folder, "gain.dat"), ["time", "vd"])
    amplitude = tone_amplitude(data["time"], data["vd"], 1e3, 100e-6, 1.1e-3)
    return {"gain_db": 20 * math.log10(amplitude / 2e-3)}


def cmgain(folder):
    data = read_table(os.path.join(folder, "cmgain.dat"), ["time", "vd"])
    high = window_average(data["time"], data["vd"], 80e-6, 100e-6)
    low = window_average(data["time"], data["vd"], 160e-6, 180e-6)
    return {"gain_db": 20 * math.log10(abs(high - low) / 4e-3)}


def swing(folder):
    data = read_table(os.path.join(folder, "swing.dat"), ["time", "vd", "vo_cm"])
    time = data["time"]
    windows = {"high": (80e-6, 100e-6), "zero": (160e-6, 180e-6), "low": (240e-6, 260e-6)}
    vd = {step: window_average(time, data["vd"], *window) for step, window in windows.items()}
    cm = {step: window_average(time, data["vo_cm"], *window) for step, window in windows.items()}
    if abs(vd["high"] - vd["low"]) < RESOLUTION:
        raise MeasureError("the output did not follow the input steps")
    outputs = [cm[step] + sign * vd[step] / 2 for step in ("high", "low") for sign in (1, -1)]
    return {
        "swing_gain_db": 20 * math.log10(abs(vd["high"] - vd["low"]) / 20e-3),
        "swing_cm_mv": max(abs(cm["high"] - cm["zero"]), abs(cm["low"] - cm["zero"])) * 1e3,
        "out_high_v": max(outputs),
        "out_low_v": min(outputs),
    }


def thd(folder):
    data = read_table(os.path.join(folder, "thd.dat"), ["time", "vd"])
    return {"thd_db": distortion_db(data["time"], data["vd"], 1e3, 200e-6, 1.2e-3)}


def psrr(folder):
    data = read_table(os.path.join(folder, "psrr.dat"), ["time", "vd"])
    amplitude = tone_amplitude(data["time"], data["vd"], 1e3, 100e-6, 1.1e-3)
    if amplitude < RESOLUTION:
        raise MeasureError("the output tone is smaller than the deck resolves")
    return {"psrr_db": 20 * math.log10(20e-3 / (amplitude / NOMINAL_GAIN))}


def psrr_hf(folder):
    data = read_table(os.path.join(folder, "psrr_hf.dat"), ["time", "vd"])
    quiet = window_average(data["time"], data["vd"], 80e-6, 100e-6)
    bounced = window_average(data["time"], data["vd"], 140e-6, 160e-6)
    if abs(bounced - quiet) < RESOLUTION:
        raise MeasureError("the output moved less than the deck resolves")
    return {"psrr_db": 20 * math.log10(20e-3 / (abs(bounced - quiet) / NOMINAL_GAIN))}


def offset(folder):
    data = read_table(os.path.join(folder, "offset.dat"), ["time", "vd", "rst_in", "rrl_in", "phi1_in"])
    time, vd = data["time"], data["vd"]
    logic_high = data["rst_in"].max()
    release = falling_edge(time, data["rst_in"], logic_high / 2)
    edges = crossings(time, data["phi1_in"], logic_high / 2)
    period = clock_period(time, data["phi1_in"])

    # the last chopper period of the run, which ends 88 us after the reset
    stop = 100e-6
    start = stop - period
    last = edges[(edges >= start - 0.05 * period) & (edges <= stop - EDGE_TAIL)]
    jump, tail = edge_transient(time, vd, last)
    figures = {
        "offset_uv": window_average(time, vd, start, stop) / NOMINAL_GAIN * 1e6,
        "ripple_mv": peak_to_peak(time, vd, start, stop) * 1e3,
        "edge_jump_mv": jump * 1e3,
        "edge_tail_mv": tail * 1e3,
    }
    # with the ripple loop held there is nothing to settle, so the figure is left out
    if data["rrl_in"].min() > logic_high / 2:
        figures["rrl_settle_us"] = ripple_settle_time(time, vd, release, RIPPLE_SETTLED, edges, period=period) * 1e6
    return figures


def powerdown(folder):
    data = read_table(os.path.join(folder, "powerdown.dat"), ["time", "idd"])
    return {"idd_na": abs(window_average(data["time"], data["idd"], 20e-6, 60e-6)) * 1e9}


def loop(folder):
    margins = {"differential": [], "cmfb1": [], "cmfb2": []}
    for phase in (1, 2):
        for name in margins:
            path = os.path.join(folder, f"loop_{name}_{phase}")
            data = read_table(path, ["frequency", "re", "im"])
            margins[name].append(phase_margin(data["frequency"], data["re"] + 1j * data["im"]))
    return {
        "pm_deg": min(margins["differential"]),
        "cmfb_pm_deg": min(margins["cmfb1"] + margins["cmfb2"]),
        "cmfb1_pm_deg": min(margins["cmfb1"]),
        "cmfb2_pm_deg": min(margins["cmfb2"]),
    }


def step_overshoot(time, value, step_time, stop):
    """Overshoot in percent of a step that starts at step_time, settled over the last tenth of the run."""
    length = stop - step_time
    if length <= 0 or not (time[0] < step_time - 2e-6 and stop <= time[-1]):
        raise MeasureError("the step window lies outside the run")
    before = window_average(time, value, step_time - 2e-6, step_time)
    final = window_average(time, value, stop - length / 10, stop)
    change = final - before
    if abs(change) < 1e-6:
        raise MeasureError("the step moved the signal by less than 1 uV")
    after = (time >= step_time) & (time <= stop)
    if change > 0:
        peak = value[after].max()
    else:
        peak = value[after].min()
    return max(0.0, 100 * (peak - final) / change)


def cmstep(folder):
    data = read_table(os.path.join(folder, "cmstep.dat"), ["time", "o1_cm"])
    return {"overshoot_pct": step_overshoot(data["time"], data["o1_cm"], 20e-6, 35e-6)}


def startup(folder):
    data = read_table(os.path.join(folder, "startup.dat"), ["time", "iota", "vcm_in", "pd"])
    time = data["time"]
    pd_edge = rising_edge(time, -data["pd"], -data["pd"].max() / 2)
    final_current = window_average(time, data["iota"], time[-1] - 4e-6, time[-1])
    final_vcm = window_average(time, data["vcm_in"], time[-1] - 4e-6, time[-1])
    settled = max(last_exit(time, data["iota"], final_current, 0.05),
                  last_exit(time, data["vcm_in"], final_vcm, 0.05))
    return {"settle_us": (settled - pd_edge) * 1e6}


def overload(folder):
    data = read_table(os.path.join(folder, "overload.dat"), ["time", "vd", "vin", "rrl_in", "phi1_in"])
    time, vd = data["time"], data["vd"]
    logic_high = data["rrl_in"].max()
    edges = crossings(time, data["phi1_in"], logic_high / 2)
    period = clock_period(time, data["phi1_in"])
    overload_end = falling_edge(time, data["vin"], data["vin"].max() / 2)
    loop_off = falling_edge(time, data["rrl_in"], logic_high / 2)
    loop_on = rising_edge(time, data["rrl_in"], logic_high / 2)
    if not overload_end < loop_off < loop_on:
        raise MeasureError("the overload, loop-off and loop-on events are out of order")

    # ripple recovery after the overload, judged up to the loop-off edge
    before_off = time <= loop_off
    recovery = ripple_settle_time(time[before_off], vd[before_off], overload_end, RIPPLE_SETTLED, edges, period=period)
    settled = window_average(time, vd, loop_off - period, loop_off)
    held = window_average(time, vd, loop_on - period, loop_on)
    final = window_average(time, vd, time[-1] - period, time[-1])
    off_move, off_lasting = average_transient(time, vd, loop_off, loop_on, AVERAGE_SETTLED, period=period)
    on_move, on_lasting = average_transient(time, vd, loop_on, time[-1], AVERAGE_SETTLED, period=period)
    return {
        "overload_recovery_us": recovery * 1e6,
        "loop_off_ripple_mv": peak_to_peak(time, vd, loop_on - period, loop_on) * 1e3,
        "loop_on_settle_us": ripple_settle_time(time, vd, loop_on, RIPPLE_SETTLED, edges, period=period) * 1e6,
        "loop_off_shift_uv": abs(held - settled) / NOMINAL_GAIN * 1e6,
        "loop_on_shift_uv": abs(final - held) / NOMINAL_GAIN * 1e6,
        "loop_off_move_uv": off_move / NOMINAL_GAIN * 1e6,
        "loop_off_move_us": off_lasting * 1e6,
        "loop_on_move_uv": on_move / NOMINAL_GAIN * 1e6,
        "loop_on_move_us": on_lasting * 1e6,
    }


BENCHES = {
    "function": function, "gain": gain, "cmgain": cmgain, "swing": swing, "thd": thd, "psrr": psrr,
    "psrr_hf": psrr_hf, "offset": offset, "powerdown": powerdown, "cmstep": cmstep, "loop": loop,
    "startup": startup, "overload": overload,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
