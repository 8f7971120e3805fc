import math
import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(HERE, "cases")
PERIOD = measure.CHOPPER_PERIOD


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def triangle(time, amplitude):
    phase = (time / PERIOD) % 1.0
    return amplitude * (4 * np.abs(phase - 0.5) - 1)


# WINDOW AVERAGE AND PEAK-TO-PEAK
def test_average_keeps_sign_and_ignores_whole_periods_of_ripple():
    time = np.linspace(0, 200e-6, 20001)
    value = -5e-4 + triangle(time, 0.1)
    assert measure.window_average(time, value, 100e-6, 140e-6) == pytest.approx(-5e-4, abs=1e-6)
    assert measure.peak_to_peak(time, value, 100e-6, 140e-6) == pytest.approx(0.2, rel=1e-3)


def test_average_outside_the_run_fails():
    time = np.linspace(0, 100e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, np.zeros_like(time), 90e-6, 120e-6)


# TONE
@pytest.mark.parametrize("phase", [0.0, 1.0, math.pi / 2])
def test_tone_amplitude_of_a_known_sine_under_ripple(phase):
    time = np.linspace(0, 1.1e-3, 110001)
    value = 0.2 * np.sin(2 * math.pi * 1e3 * time + phase) + triangle(time, 0.05) + 0.01
    assert measure.tone_amplitude(time, value, 1e3, 100e-6, 1.1e-3) == pytest.approx(0.2, rel=1e-3)


def test_tone_needs_whole_periods():
    time = np.linspace(0, 1.1e-3, 11001)
    with pytest.raises(measure.MeasureError):
        measure.tone_amplitude(time, np.sin(2 * math.pi * 1e3 * time), 1e3, 100e-6, 1.05e-3)


# WAKE-UP
def test_wake_time_of_a_step():
    # a step at 30 us reaches 0.99 of its period average at 49.8 us, which the
    # 0.5 us grid of window ends rounds up to 50 us
    time = np.linspace(0, 200e-6, 40001)
    value = np.where(time < 30e-6, 0.0, 0.2) + triangle(time, 0.02)
    assert measure.wake_time(time, value, 0.0, 0.2, 2e-3, 200e-6) == pytest.approx(50e-6, abs=0.51e-6)


def test_wake_time_counts_from_the_start_given():
    time = np.linspace(0, 200e-6, 40001)
    value = np.where(time < 30e-6, 0.0, 0.2)
    assert measure.wake_time(time, value, 10e-6, 0.2, 2e-3, 200e-6) == pytest.approx(40e-6, abs=0.51e-6)


def test_wake_time_fails_when_never_settled():
    time = np.linspace(0, 200e-6, 40001)
    value = 0.2 * time / time[-1]
    with pytest.raises(measure.MeasureError):
        measure.wake_time(time, value, 0.0, 0.2, 2e-3, 200e-6)


# EDGES AND SETTLING
def test_rising_edge_interpolates():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    value = np.array([0.0, 0.0, 1.8, 1.8])
    assert measure.rising_edge(time, value, 0.9) == pytest.approx(1.5e-6)


def test_last_exit_of_an_exponential():
    tau = 1e-6
    time = np.linspace(0, 30e-6, 30001)
    value = 1 - np.exp(-np.maximum(time - 5e-6, 0) / tau) + 1e-9
    assert measure.last_exit(time, value, 1.0, 0.05) == pytest.approx(5e-6 + tau * math.log(20), abs=2e-9)


def test_last_exit_fails_without_a_start():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.last_exit(time, np.ones_like(time), 1.0, 0.05)


# PHASE MARGIN
def integrator_with_pole(frequency, unity, pole):
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / s) / (1 + s / (2 * math.pi * pole))


def test_phase_margin_of_a_known_loop():
    # with the pole at the unity frequency, |T| = 1 at x = 0.786 and PM = 90 - atan(0.786)
    frequency = np.logspace(1, 8, 141)
    margin = measure.phase_margin(frequency, integrator_with_pole(frequency, 20e3, 20e3))
    assert margin == pytest.approx(90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.5)


def test_phase_margin_fails_without_a_crossing():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(frequency.shape, 10.0 + 0j))


@pytest.mark.parametrize("poles", [(20e3, 200e3), (200e3, 20e3)])
def test_loop_takes_the_worst_phase(tmp_path, poles):
    frequency = np.logspace(1, 8, 141)
    for phase, pole in zip((1, 2), poles):
        for name in ("differential", "cmfb1", "cmfb2"):
            gain = integrator_with_pole(frequency, 20e3, pole if name == "differential" else 1e9)
            write_table(tmp_path / f"loop_{name}_{phase}", {"frequency": frequency, "re": gain.real, "im": gain.imag})
    figures = measure.loop(str(tmp_path))
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.5)
    assert figures["cmfb_pm_deg"] == pytest.approx(90, abs=0.5)


# RIPPLE SETTLING
RELEASE = 12e-6


def phase_edges(stop):
    # the vertices of triangle() sit on the phase edges
    return np.arange(0, stop + 1e-12, PERIOD / 2)


def square_phase(time):
    return np.where((time / PERIOD) % 1.0 < 0.5, 1.8, 0.0)


def offset_table(path, vd, time, loop_on=True):
    reset = np.where(time < RELEASE, 1.8, 0.0)
    write_table(path, {"time": time, "vd": vd, "rst_in": reset,
                       "rrl_in": np.full(time.shape, 1.8 if loop_on else 0.0), "phi1_in": square_phase(time)})


def decaying_triangle(time, tau):
    # 100 mV pp at the release
    envelope = 0.05 * np.exp(-np.maximum(time - RELEASE, 0) / tau)
    return envelope * triangle(time, 1.0)


def edge_glitches(time, height, length):
    after = (time % (PERIOD / 2)) < length
    return np.where(after, -height, 0.0)


def test_ripple_settle_of_a_decaying_triangle():
    # A window starting d after a vertex spans the next two vertices and, for d under 5 us, a start
    # value of A (1 - d / 5 us) on the far side. With A = 50 mV exp(-(t - 12 us) / 10 us) the window
    # pp falls through 5 mV for a start at 33.34 us, so the last failing end on the 0.5 us grid is
    # 53 us and the figure is 53.5 - 12 us.
    time = np.linspace(0, 100e-6, 100001)
    settle = measure.ripple_settle_time(time, decaying_triangle(time, 10e-6), RELEASE, 5e-3, phase_edges(100e-6))
    assert settle == pytest.approx(41.5e-6, abs=0.01e-6)


def test_ripple_settle_of_a_slower_decay():
    # the same with tau = 20 us crosses for a start at 62.23 us
    time = np.linspace(0, 120e-6, 120001)
    settle = measure.ripple_settle_time(time, decaying_triangle(time, 20e-6), RELEASE, 5e-3, phase_edges(120e-6))
    assert settle == pytest.approx(70.5e-6, abs=0.01e-6)


def test_ripple_settle_ignores_a_constant_output():
    time = np.linspace(0, 100e-6, 100001)
    value = 1.0 + decaying_triangle(time, 10e-6)
    settle = measure.ripple_settle_time(time, value, RELEASE, 5e-3, phase_edges(100e-6))
    assert settle == pytest.approx(41.5e-6, abs=0.01e-6)


def test_ripple_settle_leaves_out_the_edge_glitches():
    time = np.linspace(0, 100e-6, 100001)
    value = decaying_triangle(time, 10e-6) + edge_glitches(time, 30e-3, 0.4e-6)
    settle = measure.ripple_settle_time(time, value, RELEASE, 5e-3, phase_edges(100e-6))
    assert settle == pytest.approx(41.5e-6, abs=0.01e-6)


def test_glitch_longer_than_the_blank_never_settles():
    time = np.linspace(0, 100e-6, 100001)
    value = decaying_triangle(time, 10e-6) + edge_glitches(time, 30e-3, 1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.ripple_settle_time(time, value, RELEASE, 5e-3, phase_edges(100e-6))


def test_ripple_that_never_settles_fails():
    time = np.linspace(0, 100e-6, 100001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_settle_time(time, triangle(time, 4e-3), RELEASE, 5e-3, phase_edges(100e-6))


def test_ripple_that_grows_back_fails():
    time = np.linspace(0, 100e-6, 100001)
    value = np.where(time < 60e-6, triangle(time, 1e-3), triangle(time, 10e-3))
    with pytest.raises(measure.MeasureError):
        measure.ripple_settle_time(time, value, RELEASE, 5e-3, phase_edges(100e-6))


def test_ripple_settle_needs_a_whole_period():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_settle_time(time, np.zeros_like(time), 90e-6, 5e-3, phase_edges(100e-6))


def test_ripple_settle_needs_phase_edges():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_settle_time(time, np.zeros_like(time), RELEASE, 5e-3, np.array([]))


def test_crossings_find_both_directions():
    time = np.linspace(0, 35e-6, 35001)
    edges = measure.crossings(time, square_phase(time + 1e-9), 0.9)
    assert edges == pytest.approx([10e-6, 20e-6, 30e-6], abs=2e-9)
    assert measure.crossings(time, square_phase(time + 1e-9), 0.9, 1) == pytest.approx([20e-6], abs=2e-9)
    assert measure.crossings(time, square_phase(time + 1e-9), 0.9, -1) == pytest.approx([10e-6, 30e-6], abs=2e-9)
    assert measure.falling_edge(time, square_phase(time + 1e-9), 0.9) == pytest.approx(10e-6, abs=2e-9)


def test_falling_edge_of_a_rising_ramp_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.falling_edge(time, time * 1e6, 0.5)


# BENCH FILES
def phase_line(time, period, high=1.8, edge=2e-9):
    """phi1 of the fixture: rising 20 ns into each period, 2 ns edges."""
    starts = np.arange(20e-9, time[-1] + period, period)
    corners = np.stack([starts, starts + edge, starts + period / 2 - 2 * edge, starts + period / 2 - edge], 1).ravel()
    levels = np.tile([0.0, high, high, 0.0], starts.size)
    return np.interp(time, corners, levels)


def test_offset_bench_refers_to_the_input(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    offset_table(tmp_path / "offset.dat", -1e-3 + triangle(time, 0.05), time, loop_on=False)
    figures = measure.offset(str(tmp_path))
    assert figures["offset_uv"] == pytest.approx(-10, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(100, rel=1e-2)


def test_offset_window_follows_a_slow_clock(tmp_path):
    # at 40 kHz the ripple peaks 12.5 us apart, so a 20 us window would miss part of the
    # triangle and the window average would keep part of it
    period = 25e-6
    time = np.linspace(0, 100e-6, 20001)
    ripple = 0.05 * (4 * np.abs(((time - 1e-6) / period) % 1.0 - 0.5) - 1)
    write_table(tmp_path / "offset.dat", {"time": time, "vd": 2e-3 + ripple, "rst_in": np.where(time < 12e-6, 1.8, 0.0),
                                          "rrl_in": np.zeros_like(time), "phi1_in": phase_line(time, period)})
    figures = measure.offset(str(tmp_path))
    assert figures["offset_uv"] == pytest.approx(20, abs=0.05)
    assert figures["ripple_mv"] == pytest.approx(100, rel=1e-2)


@pytest.mark.parametrize("period", [20e-6, 25e-6, 1e-6 / 0.06])
def test_clock_period_of_a_phase_line(period):
    time = np.linspace(0, 100e-6, 100001)
    assert measure.clock_period(time, phase_line(time, period)) == pytest.approx(period, rel=1e-4)


def test_clock_period_of_a_stuck_phase_fails():
    time = np.linspace(0, 100e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.clock_period(time, np.full_like(time, 1.8))


def test_offset_without_the_phase_line_fails(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    write_table(tmp_path / "offset.dat", {"time": time, "vd": np.zeros_like(time), "rst_in": np.where(time < 12e-6, 1.8, 0.0),
                                          "rrl_in": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_offset_bench_counts_the_settling_from_the_release(tmp_path):
    time = np.linspace(0, 100e-6, 100001)
    offset_table(tmp_path / "offset.dat", decaying_triangle(time, 10e-6), time)
    assert measure.offset(str(tmp_path))["rrl_settle_us"] == pytest.approx(41.5, abs=0.01)


def test_offset_bench_with_the_loop_held_has_no_settling(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    offset_table(tmp_path / "offset.dat", triangle(time, 0.05), time, loop_on=False)
    figures = measure.offset(str(tmp_path))
    assert "rrl_settle_us" not in figures
    assert figures["ripple_mv"] == pytest.approx(100, rel=1e-2)


def test_offset_bench_with_unsettled_ripple_fails(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    offset_table(tmp_path / "offset.dat", triangle(time, 0.05), time)
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_offset_bench_without_a_release_fails(tmp_path):
    time = np.linspace(0, 100e-6, 10001)
    write_table(tmp_path / "offset.dat", {"time": time, "vd": np.zeros_like(time), "rst_in": np.full(time.shape, 1.8),
                                          "rrl_in": np.full(time.shape, 1.8), "phi1_in": square_phase(time)})
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_offset_bench_garbled_settling_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_ripple.dat"), tmp_path / "offset.dat")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


# PERIOD AVERAGE AFTER AN EVENT
@pytest.mark.parametrize("height", [10e-3, -10e-3])
def test_average_transient_of_a_pulse_under_ripple(height):
    # a 20 us pulse 10 us after the event: the one-period average peaks at its height and has
    # left the 0.2 mV band once the window has slid off all but 2 % of it
    time = np.linspace(0, 300e-6, 30001)
    value = triangle(time, 0.05) + np.where((time >= 110e-6) & (time < 130e-6), height, 0.0)
    move, lasting = measure.average_transient(time, value, 100e-6, 300e-6, 0.2e-3)
    assert move == pytest.approx(10e-3, rel=1e-3)
    assert lasting == pytest.approx(50e-6, abs=0.6e-6)


def test_average_transient_of_a_settled_shift():
    time = np.linspace(0, 300e-6, 30001)
    value = triangle(time, 0.05) + np.where(time >= 105e-6, 1e-3, 0.0)
    move, lasting = measure.average_transient(time, value, 100e-6, 300e-6, 0.2e-3)
    assert move == pytest.approx(1e-3, rel=1e-3)
    assert lasting == pytest.approx(21e-6, abs=0.6e-6)


@pytest.mark.parametrize("heights", [(8e-3, 2e-3), (2e-3, 8e-3)])
def test_average_transient_takes_the_larger_move(heights):
    time = np.linspace(0, 300e-6, 30001)
    first, second = heights
    value = np.where((time >= 110e-6) & (time < 130e-6), first, 0.0) + np.where((time >= 160e-6) & (time < 180e-6), -second, 0.0)
    move, _ = measure.average_transient(time, value, 100e-6, 300e-6, 0.2e-3)
    assert move == pytest.approx(8e-3, rel=1e-3)


def test_average_transient_without_a_period_before_the_event_fails():
    time = np.linspace(0, 300e-6, 3001)
    with pytest.raises(measure.MeasureError):
        measure.average_transient(time, np.zeros_like(time), 10e-6, 300e-6, 0.2e-3)


# EDGE TRANSIENT
def edge_response(time, edges, dips, level=1.0):
    """A level with the ripple's triangle, and after each edge a fast dip of its own height toward zero
    plus a slow 2 mV overshoot with a 2 us decay."""
    value = level + triangle(time, 1e-3)
    toward_zero = -np.sign(level)
    for edge, dip in zip(edges, dips):
        after = np.maximum(time - edge, 0.0)
        shape = toward_zero * dip * np.exp(-after / 100e-9) - toward_zero * 2e-3 * np.exp(-after / 2e-6)
        value = value + np.where(time >= edge, shape, 0.0)
    return value


@pytest.mark.parametrize("dips", [(30e-3, 10e-3), (10e-3, 30e-3)])
def test_edge_transient_of_known_dips(dips):
    time = np.linspace(70e-6, 100e-6, 60001)
    edges = np.array([80e-6, 90e-6])
    jump, tail = measure.edge_transient(time, edge_response(time, edges, dips), edges)
    # the larger dip less the overshoot, and the overshoot left after 1 us
    assert jump == pytest.approx(28e-3, abs=0.3e-3)
    assert tail == pytest.approx(2e-3 * math.exp(-0.5), abs=0.01e-3)


def test_edge_transient_keeps_its_size_at_a_negative_output():
    time = np.linspace(70e-6, 100e-6, 60001)
    edges = np.array([80e-6, 90e-6])
    jump, tail = measure.edge_transient(time, edge_response(time, edges, (30e-3, 30e-3), level=-1.0), edges)
    assert jump == pytest.approx(28e-3, abs=0.3e-3)
    assert tail == pytest.approx(2e-3 * math.exp(-0.5), abs=0.01e-3)


def test_edge_transient_of_ripple_alone_is_small():
    time = np.linspace(70e-6, 100e-6, 60001)
    jump, tail = measure.edge_transient(time, triangle(time, 1e-3), np.array([80e-6, 90e-6]))
    assert jump == pytest.approx(0.18e-3, abs=0.01e-3)
    assert tail == pytest.approx(0.0, abs=1e-6)


def test_edge_transient_needs_two_edges():
    time = np.linspace(70e-6, 100e-6, 3001)
    with pytest.raises(measure.MeasureError):
        measure.edge_transient(time, np.zeros_like(time), np.array([80e-6]))


def test_edge_transient_past_the_run_fails():
    time = np.linspace(70e-6, 90.5e-6, 3001)
    with pytest.raises(measure.MeasureError):
        measure.edge_transient(time, np.zeros_like(time), np.array([80e-6, 90e-6]))


def test_offset_bench_reads_the_edge_transient_of_the_last_period(tmp_path):
    time = np.linspace(0, 100e-6, 200001)
    edges = np.arange(10e-6, 100e-6, 10e-6)
    dips = [50e-3 if edge < 80e-6 else 20e-3 for edge in edges]
    offset_table(tmp_path / "offset.dat", edge_response(time, edges, dips), time, loop_on=False)
    figures = measure.offset(str(tmp_path))
    assert figures["edge_jump_mv"] == pytest.approx(18, abs=0.05)
    assert figures["edge_tail_mv"] == pytest.approx(2 * math.exp(-0.5), abs=0.01)


def test_gain_bench_of_a_known_gain(tmp_path):
    time = np.linspace(0, 1.1e-3, 110001)
    write_table(tmp_path / "gain.dat", {"time": time, "vd": 0.2 * np.sin(2 * math.pi * 1e3 * time)})
    assert measure.gain(str(tmp_path))["gain_db"] == pytest.approx(40, abs=0.01)


def test_psrr_hf_refuses_an_output_that_never_moved(tmp_path):
    time = np.linspace(0, 160e-6, 1601)
    write_table(tmp_path / "psrr_hf.dat", {"time": time, "vd": np.full(time.shape, 1e-3)})
    with pytest.raises(measure.MeasureError):
        measure.psrr_hf(str(tmp_path))


@pytest.mark.parametrize("bench", ["offset", "swing", "thd", "overload"])
def test_missing_file_fails(tmp_path, capsys, bench):
    os.environ["SIGNOFF_DIR"] = str(tmp_path)
    try:
        assert measure.main(["measure.py", bench]) == 1
    finally:
        del os.environ["SIGNOFF_DIR"]
    assert "=" not in capsys.readouterr().out


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_offset.dat"), tmp_path / "offset.dat")
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 140e-6, 141)
    write_table(tmp_path / "offset.dat", {"time": time, "out": time})
    with pytest.raises(measure.MeasureError):
        measure.offset(str(tmp_path))


def test_unknown_bench_is_a_usage_error():
    assert measure.main(["measure.py", "no_such_bench"]) == 2


# DC GAIN AT A COMMON MODE
def test_cmgain_reads_the_step_between_the_two_inputs(tmp_path):
    time = np.linspace(0, 180e-6, 9001)
    vd = np.where(time < 100.05e-6, 0.2, -0.2) + triangle(time, 0.01)
    write_table(tmp_path / "cmgain.dat", {"time": time, "vd": vd})
    assert measure.cmgain(str(tmp_path))["gain_db"] == pytest.approx(40.0, abs=1e-3)


def test_cmgain_halved_step_reads_6_db_less(tmp_path):
    time = np.linspace(0, 180e-6, 9001)
    vd = np.where(time < 100.05e-6, -0.1, 0.1)
    write_table(tmp_path / "cmgain.dat", {"time": time, "vd": vd})
    assert measure.cmgain(str(tmp_path))["gain_db"] == pytest.approx(40.0 - 20 * math.log10(2), abs=1e-3)


def test_cmgain_short_run_fails(tmp_path):
    time = np.linspace(0, 150e-6, 101)
    write_table(tmp_path / "cmgain.dat", {"time": time, "vd": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        measure.cmgain(str(tmp_path))


# OUTPUT SWING
def swing_table(path, levels, modes, ripple=0.0):
    """Differential outputs and common modes held in the three windows of the swing bench."""
    time = np.linspace(0, 260e-6, 26001)
    vd = np.select([time < 100.05e-6, time < 180.05e-6], levels[:2], levels[2]) + triangle(time, ripple)
    cm = np.select([time < 100.05e-6, time < 180.05e-6], modes[:2], modes[2])
    write_table(path, {"time": time, "vd": vd, "vo_cm": cm})


def test_swing_of_known_steps(tmp_path):
    swing_table(tmp_path / "swing.dat", (1.0, 0.003, -0.98), (0.74, 0.73, 0.725), ripple=0.05)
    figures = measure.swing(str(tmp_path))
    assert figures["swing_gain_db"] == pytest.approx(20 * math.log10(1.98 / 0.02), abs=1e-3)
    assert figures["swing_cm_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["out_high_v"] == pytest.approx(1.24, abs=1e-4)
    assert figures["out_low_v"] == pytest.approx(0.235, abs=1e-4)


@pytest.mark.parametrize("modes, shift", [((0.76, 0.73, 0.72), 30.0), ((0.72, 0.73, 0.76), 30.0),
                                          ((0.70, 0.73, 0.72), 30.0), ((0.73, 0.73, 0.71), 20.0)])
def test_swing_takes_the_larger_common_mode_shift(tmp_path, modes, shift):
    swing_table(tmp_path / "swing.dat", (1.0, 0.0, -1.0), modes)
    assert measure.swing(str(tmp_path))["swing_cm_mv"] == pytest.approx(shift, abs=0.01)


def test_swing_with_the_sign_reversed_reads_the_same_gain(tmp_path):
    swing_table(tmp_path / "swing.dat", (-0.5, 0.0, 0.5), (0.7, 0.7, 0.7))
    assert measure.swing(str(tmp_path))["swing_gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-3)


def test_swing_that_never_moved_fails(tmp_path):
    swing_table(tmp_path / "swing.dat", (0.2, 0.2, 0.2), (0.7, 0.7, 0.7))
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_short_run_fails(tmp_path):
    time = np.linspace(0, 200e-6, 201)
    write_table(tmp_path / "swing.dat", {"time": time, "vd": time, "vo_cm": time})
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_without_the_common_mode_fails(tmp_path):
    time = np.linspace(0, 260e-6, 261)
    write_table(tmp_path / "swing.dat", {"time": time, "vd": time})
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


def test_swing_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_swing.dat"), tmp_path / "swing.dat")
    with pytest.raises(measure.MeasureError):
        measure.swing(str(tmp_path))


# DISTORTION
def distorted_tone(time, harmonics, frequency=1e3):
    value = 0.8 * np.sin(2 * math.pi * frequency * time) + 0.01 + triangle(time, 0.08)
    for order, (amplitude, phase) in harmonics.items():
        value += amplitude * np.sin(2 * math.pi * order * frequency * time + phase)
    return value


@pytest.mark.parametrize("harmonics, expected", [
    ({2: (2.4e-3, 0.3), 3: (3.2e-3, 1.1)}, 20 * math.log10(4e-3 / 0.8)),
    ({2: (0.16e-3, 0.0)}, -74.0),
    ({3: (0.08e-3, 2.0), 5: (0.06e-3, -1.0)}, 20 * math.log10(0.1e-3 / 0.8)),
])
def test_distortion_of_known_harmonics_under_ripple(harmonics, expected):
    time = np.linspace(0, 1.2e-3, 240001)
    value = distorted_tone(time, harmonics)
    assert measure.distortion_db(time, value, 1e3, 200e-6, 1.2e-3) == pytest.approx(expected, abs=0.05)


def test_distortion_ignores_the_sixth_harmonic():
    time = np.linspace(0, 1.2e-3, 240001)
    value = distorted_tone(time, {2: (0.16e-3, 0.0), 6: (8e-3, 0.0)})
    assert measure.distortion_db(time, value, 1e3, 200e-6, 1.2e-3) == pytest.approx(-74.0, abs=0.05)


def test_distortion_needs_whole_periods():
    time = np.linspace(0, 1.2e-3, 12001)
    with pytest.raises(measure.MeasureError):
        measure.distortion_db(time, distorted_tone(time, {2: (1e-3, 0.0)}), 1e3, 200e-6, 1.15e-3)


def test_distortion_without_a_tone_fails():
    time = np.linspace(0, 1.2e-3, 12001)
    with pytest.raises(measure.MeasureError):
        measure.distortion_db(time, np.full_like(time, 0.7), 1e3, 200e-6, 1.2e-3)


def test_thd_bench_reads_its_table(tmp_path):
    time = np.linspace(0, 1.2e-3, 120001)
    write_table(tmp_path / "thd.dat", {"time": time, "vd": distorted_tone(time, {3: (0.8e-3, 0.5)})})
    assert measure.thd(str(tmp_path))["thd_db"] == pytest.approx(-60.0, abs=0.05)


def test_thd_short_run_fails(tmp_path):
    time = np.linspace(0, 1.1e-3, 11001)
    write_table(tmp_path / "thd.dat", {"time": time, "vd": distorted_tone(time, {3: (0.8e-3, 0.5)})})
    with pytest.raises(measure.MeasureError):
        measure.thd(str(tmp_path))


def test_thd_garbled_table_fails(tmp_path):
    (tmp_path / "thd.dat").write_text("time vd\n0 0.01\n1e-6 0.02 0.03\n")
    with pytest.raises(measure.MeasureError):
        measure.thd(str(tmp_path))


# STEP OVERSHOOT
def second_order_step(time, start, zeta, omega):
    t = np.clip(time - start, 0, None)
    damped = omega * math.sqrt(1 - zeta**2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta**2)


def test_overshoot_of_a_known_second_order_step():
    time = np.linspace(0, 45e-6, 45001)
    zeta = 0.42
    value = 0.6 + 4e-3 * second_order_step(time, 25e-6, zeta, 2 * math.pi * 1e6)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.step_overshoot(time, value, 25e-6, 45e-6) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_a_falling_step_has_the_same_sign():
    time = np.linspace(0, 45e-6, 45001)
    value = 0.6 - 4e-3 * second_order_step(time, 25e-6, 0.3, 2 * math.pi * 1e6)
    expected = 100 * math.exp(-math.pi * 0.3 / math.sqrt(1 - 0.3**2))
    assert measure.step_overshoot(time, value, 25e-6, 45e-6) == pytest.approx(expected, rel=0.02)


def test_overshoot_of_a_first_order_step_is_zero():
    time = np.linspace(0, 45e-6, 45001)
    value = 0.6 + 4e-3 * (1 - np.exp(-np.clip(time - 25e-6, 0, None) / 1e-6))
    assert measure.step_overshoot(time, value, 25e-6, 45e-6) == pytest.approx(0.0, abs=0.01)


def test_overshoot_without_a_step_fails():
    time = np.linspace(0, 45e-6, 4501)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(time, np.full_like(time, 0.6), 25e-6, 45e-6)


def test_cmstep_garbled_table_fails(tmp_path):
    (tmp_path / "cmstep.dat").write_text("time o1_cm\n0 0.6\n1e-6 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.cmstep(str(tmp_path))


@pytest.mark.parametrize("poles", [(20e3, 1e9), (1e9, 20e3)])
def test_loop_keeps_each_common_mode_loop_apart(tmp_path, poles):
    frequency = np.logspace(1, 8, 141)
    for phase in (1, 2):
        for name, pole in (("differential", 1e9), ("cmfb1", poles[0]), ("cmfb2", poles[1])):
            gain = integrator_with_pole(frequency, 20e3, pole)
            write_table(tmp_path / f"loop_{name}_{phase}", {"frequency": frequency, "re": gain.real, "im": gain.imag})
    figures = measure.loop(str(tmp_path))
    assert figures["cmfb1_pm_deg"] == pytest.approx(51.8 if poles[0] == 20e3 else 90, abs=0.5)
    assert figures["cmfb2_pm_deg"] == pytest.approx(51.8 if poles[1] == 20e3 else 90, abs=0.5)
    assert figures["cmfb_pm_deg"] == pytest.approx(51.8, abs=0.5)


# COUPLING FROM THE EXTRACTED NETLIST
import coupling  # noqa: E402


def test_coupling_of_a_known_netlist():
    figures = coupling.couplings(*coupling.capacitances(os.path.join(CASES, "coupling_core.spice")))
    assert figures["phase_imbalance_af"] == pytest.approx(50.0, rel=1e-6)
    # vgp side: 5.85 fF less half of 11 fF; vgn side: 5.3 fF less half of 11 fF
    assert figures["fp_vg_ff"] == pytest.approx(0.35, rel=1e-6)


def core_with(top_bottom_lines):
    names = " ".join(coupling.PHASE_LINES)
    units = ("X0 vgp ap mim cap_mim_m3_1\nX1 vgp ap cap_mim_m3_1\nX2 vgn an cap_mim_m3_1\nX3 vgn an cap_mim_m3_1\n"
             "X4 vgp fp cap_mim_m3_1\nX5 vgn fn cap_mim_m3_1\n")
    return f".subckt core vgp vgn ap an fp fn {names}\n{units}{top_bottom_lines}.ends\n"


@pytest.mark.parametrize("order", [("vgp", "vgn"), ("vgn", "vgp")])
def test_coupling_imbalance_takes_either_side(tmp_path, order):
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_with(f"C0 c2 {order[0]} 0.3f\nC1 c2 {order[1]} 0.1f\n"
                                 "C2 ap vgp 8f\nC3 an vgn 8f\nC4 fn vgn 4.6f\nC5 fp vgp 4.2f\n"))
    figures = coupling.couplings(*coupling.capacitances(str(netlist)))
    assert figures["phase_imbalance_af"] == pytest.approx(200.0, rel=1e-6)
    assert figures["fp_vg_ff"] == pytest.approx(0.6, rel=1e-6)


def test_coupling_feedback_below_the_unit_counts_as_its_size(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(core_with("C2 ap vgp 8f\nC3 an vgn 8f\nC4 fn vgn 3.3f\nC5 fp vgp 4.0f\n"))
    figures = coupling.couplings(*coupling.capacitances(str(netlist)))
    assert figures["fp_vg_ff"] == pytest.approx(0.7, rel=1e-6)


def test_coupling_without_feedback_units_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    names = " ".join(coupling.PHASE_LINES)
    netlist.write_text(f".subckt core vgp vgn ap an fp fn {names}\nX0 vgp ap cap_mim_m3_1\nC0 fp vgp 1f\n.ends\n")
    with pytest.raises(coupling.CouplingError):
        coupling.couplings(*coupling.capacitances(str(netlist)))


def test_coupling_missing_net_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core vgp vgn fp\nC0 fp vgp 1f\n.ends\n")
    with pytest.raises(coupling.CouplingError):
        coupling.couplings(*coupling.capacitances(str(netlist)))


def test_coupling_garbled_value_fails(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt core vgp vgn\nC0 vgp vgn lots\n.ends\n")
    with pytest.raises(coupling.CouplingError):
        coupling.capacitances(str(netlist))


def test_coupling_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main(["coupling.py", str(tmp_path / "none.spice")]) == 1


# NOISE CONTRIBUTIONS
import noise_table  # noqa: E402


def write_raw(path, vectors, points=3):
    names = list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage-density" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for i, name in enumerate(names):
            prefix = f" {point}" if i == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.12e}")
    path.write_text("\n".join(lines) + "\n")


def known_spectrum():
    # gain 100; the sink gives 30 nV and the pair 40 nV at the input, so 50 nV in all
    return {
        "frequency": [49e3, 50e3, 51e3],
        "inoise_spectrum": [50e-9, 50e-9, 50e-9],
        "onoise.m.xcore.x7.msky130_fd_pr__nfet_01v8": [3e-6, 3e-6, 3e-6],
        "onoise.m.xcore.x7.msky130_fd_pr__nfet_01v8.id": [2.9e-6, 2.9e-6, 2.9e-6],
        "onoise_r.xdet.rp": [4e-6, 4e-6, 4e-6],
        "onoise_r.xdet.rp_thermal": [4e-6, 4e-6, 4e-6],
        "onoise_spectrum": [5e-6, 5e-6, 5e-6],
    }


def test_noise_table_refers_each_device_to_the_input(tmp_path):
    write_raw(tmp_path / "noise.raw", known_spectrum())
    vectors = noise_table.read_raw(str(tmp_path / "noise.raw"))
    devices = {"xcore.x7": "nfet_01v8 sink"}
    frequency, total, rows = noise_table.contributions(vectors, 1, devices)
    assert frequency == 50e3
    assert total == pytest.approx(50e-9)
    assert [group for _, _, group in rows] == ["xdet.rp", "nfet_01v8 sink"]
    assert rows[0][0] == pytest.approx(40e-9) and rows[0][1] == pytest.approx(0.64)
    assert rows[1][0] == pytest.approx(30e-9) and rows[1][1] == pytest.approx(0.36)


def test_noise_table_groups_the_loop_in_quadrature(tmp_path):
    # gain 100; two loop devices give 3 and 4 nV at the input, 5 nV together, a quarter of the 10 nV total
    spectrum = {
        "frequency": [49e3, 50e3, 51e3],
        "inoise_spectrum": [10e-9, 10e-9, 10e-9],
        "onoise.m.xrrl.xmgt1.msky130_fd_pr__nfet_01v8": [0.3e-6, 0.3e-6, 0.3e-6],
        "onoise_r.xrrl.xrg1.rbody": [0.4e-6, 0.4e-6, 0.4e-6],
        "onoise_r.xdet.rp": [0.866e-6, 0.866e-6, 0.866e-6],
        "onoise_spectrum": [1e-6, 1e-6, 1e-6],
    }
    write_raw(tmp_path / "noise.raw", spectrum)
    frequency, total, rows = noise_table.contributions(noise_table.read_raw(str(tmp_path / "noise.raw")), 1, {})
    text = noise_table.group_table(frequency, total, rows, "xrrl.", "Loop")
    assert "Loop at 50.0 kHz: 5.00 nV/rtHz in quadrature, 25.0 % of the 10.00 nV/rtHz" in text
    assert "| xrrl.xrg1.rbody | 4.00 | 64.0 % |" in text
    assert "| xrrl.xmgt1 | 3.00 | 36.0 % |" in text
    assert "xdet.rp" not in text
    shortened = noise_table.group_table(frequency, total, rows, "xrrl.", "Loop", count=1)
    assert "| xrrl.xrg1.rbody | 4.00 | 64.0 % |" in shortened
    assert "| the other 1 | 3.00 | 36.0 % |" in shortened


def test_noise_table_without_loop_devices_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", known_spectrum())
    frequency, total, rows = noise_table.contributions(noise_table.read_raw(str(tmp_path / "noise.raw")), 1, {})
    with pytest.raises(noise_table.TableError):
        noise_table.group_table(frequency, total, rows, "xrrl.", "Loop")


def test_noise_table_names_extracted_devices_by_their_nets(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core vssa fa ibn\nX7 fa ibn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=16\n"
                       "X8 vgp ap sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75\n.ends\n")
    devices = noise_table.extracted_devices(str(netlist), "xcore")
    assert devices == {"xcore.x7": "nfet_01v8 fa/vssa g=ibn"}


def test_noise_table_short_raw_file_fails(tmp_path):
    vectors = known_spectrum()
    write_raw(tmp_path / "noise.raw", vectors)
    text = (tmp_path / "noise.raw").read_text().splitlines()
    (tmp_path / "noise.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise_table.TableError):
        noise_table.read_raw(str(tmp_path / "noise.raw"))


def test_noise_table_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise_table.TableError):
        noise_table.read_raw(str(tmp_path / "none.raw"))


# OVERLOAD AND LOOP TOGGLE
def overload_table(path, time, order=(212e-6, 312e-6, 412e-6)):
    overload_end, loop_off, loop_on = order
    vin = np.where((time > 100e-6) & (time < overload_end), 50e-3, 0.0)
    rrl = np.where((time > loop_off) & (time < loop_on), 0.0, 1.8)
    vd = 0.1 + np.where(time >= loop_off, 1e-3, 0.0) + np.where(time >= loop_on, 2e-3, 0.0)
    vd = vd + np.where((time > 100e-6) & (time < overload_end), 1.2, 0.0)
    # 100 mV pp decaying from the end of the overload and from the loop's return, 200 mV pp while it is off
    vd = vd + np.where(time >= overload_end, 0.05 * np.exp(-np.maximum(time - overload_end, 0) / 10e-6), 0.0) * triangle(time, 1.0)
    vd = vd + np.where((time > loop_off) & (time < loop_on), triangle(time, 0.1), 0.0)
    vd = vd + np.where(time >= loop_on, 0.05 * np.exp(-np.maximum(time - loop_on, 0) / 10e-6), 0.0) * triangle(time, 1.0)
    write_table(path, {"time": time, "vd": vd, "vin": vin, "rrl_in": rrl, "phi1_in": square_phase(time)})


def test_overload_bench_of_known_recoveries(tmp_path):
    # each decay starts 12 us past a phase edge, as in the settling tests, so each reads 41.5 us
    time = np.linspace(0, 520e-6, 520001)
    overload_table(tmp_path / "overload.dat", time)
    figures = measure.overload(str(tmp_path))
    assert figures["overload_recovery_us"] == pytest.approx(41.5, abs=0.01)
    assert figures["loop_on_settle_us"] == pytest.approx(41.5, abs=0.01)
    assert figures["loop_off_ripple_mv"] == pytest.approx(200, rel=1e-3)
    assert figures["loop_off_shift_uv"] == pytest.approx(10, abs=0.05)
    assert figures["loop_on_shift_uv"] == pytest.approx(20, abs=0.05)
    # the 200 mV pp triangle starts and stops at 0.6 of its period, so a partial lobe moves the period
    # average: 20.5 mV plus 13/20 of the 1 mV step 13 us after the loop goes off, which is 211.5 uV at
    # the input and gone once the window holds whole periods; the loop-on figures come from an exact
    # integral of the same table
    assert figures["loop_off_move_uv"] == pytest.approx(211.5, abs=0.1)
    assert figures["loop_off_move_us"] == pytest.approx(20, abs=0.6)
    assert figures["loop_on_move_uv"] == pytest.approx(155.07, abs=0.1)
    assert figures["loop_on_move_us"] == pytest.approx(47.5, abs=0.6)


def test_overload_bench_with_events_out_of_order_fails(tmp_path):
    time = np.linspace(0, 520e-6, 52001)
    overload_table(tmp_path / "overload.dat", time, order=(412e-6, 212e-6, 312e-6))
    with pytest.raises(measure.MeasureError):
        measure.overload(str(tmp_path))


def test_overload_bench_without_its_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.overload(str(tmp_path))


def test_overload_bench_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "garbled_ripple.dat"), tmp_path / "overload.dat")
    with pytest.raises(measure.MeasureError):
        measure.overload(str(tmp_path))
