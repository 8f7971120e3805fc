import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import noise_fit  # noqa: E402
import run_model  # noqa: E402

FREQUENCY = np.logspace(-1, 6, 141)
PARAMS = {"gain": 100.0, "bandwidth_hz": 20e3, "offset_v": -2e-6, "k_w": 30e-9, "k_f": 1.6e-6}

def band_pass(gain, low, high):
    s = 1j * FREQUENCY
    return np.abs(gain * (s / low) / (1 + s / low) / (1 + s / high))


# PASS BAND OF THE STATIC .AC
@pytest.mark.parametrize("low, high", [(1.5, 22e3), (0.5, 18e3)])
def test_pass_band_of_a_known_band_pass(low, high):
    gain, bandwidth = run_model.pass_band(FREQUENCY, band_pass(100, low, high))
    assert gain == pytest.approx(100, rel=1e-3)
    assert bandwidth == pytest.approx(high, rel=0.01)


def test_pass_band_of_a_gain_that_never_falls_fails():
    with pytest.raises(run_model.StepError):
        run_model.pass_band(FREQUENCY, np.minimum(FREQUENCY, 100.0))


# PARAMETER FILE
def test_parameter_file(tmp_path):
    run_model.write_params(str(tmp_path), "ss_hot", PARAMS)
    lines = (tmp_path / run_model.PARAMS_FILE).read_text().splitlines()
    assert lines[0].startswith("//") and "ss_hot" in lines[0]
    assert lines[1:] == [
        "localparam real MODEL_GAIN = 100;",
        "localparam real MODEL_BANDWIDTH_HZ = 20000;",
        "localparam real MODEL_OFFSET_V = -2e-06;",
        "localparam real MODEL_K_W = 3e-08;",
        "localparam real MODEL_K_F = 1.6e-06;",
    ]


def test_top_level_without_includes():
    text = run_model.top_level()
    assert text.splitlines()[0].startswith(".subckt chopamp ")
    assert text.splitlines()[-1].startswith(".ends")
    assert ".include" not in text


# DECKS FROM THE BENCHES
ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice", "SIGNOFF_CORNER": "ss_hot"}


def test_gain_deck_is_the_gain_bench_with_the_corner_netlist():
    deck = run_model.bench_deck(ENV, "gain")
    assert '.include "/run/header.spice"' in deck and '.include "/run/cells.spice"' in deck
    assert "design/chopamp.spice" not in deck and "$ROOT" not in deck
    assert "Xdut vdda 0 inp inn outp outn phi1 phi2 en rst rrl_en clk2x chopamp" in deck
    assert "Vrrl rrl_en 0 {vdd}" in deck
    assert "wrdata gain.dat vd" in deck and deck.rstrip().endswith(".end")


def test_static_deck_takes_the_noise_circuit_and_its_own_control():
    deck = run_model.bench_deck(ENV, "noise", run_model.STATIC_CONTROL)
    assert "Gdcp vgp 0 outp outn 1p" in deck
    assert "Vrrl rrl_en 0 0" in deck and "ripple_loop" in deck
    assert "wrdata static_ac.dat gain" in deck
    assert "noise_detail.raw" not in deck
    assert deck.count(".control") == 1 and deck.rstrip().endswith(".end")


def test_bench_without_its_includes_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bare.sp").write_text("* bare\nV1 a 0 1\n.end\n")
    monkeypatch.setattr(run_model, "ROOT", str(tmp_path))
    with pytest.raises(run_model.StepError):
        run_model.bench_deck(ENV, "bare")


def test_missing_printed_value_fails():
    with pytest.raises(run_model.StepError):
        run_model.printed("rms_error_pct = 2.0\n", "rms_v", "dicke_tb")


# MODEL IN ICARUS
def test_model_gain_is_a_single_pole(tmp_path):
    run_model.write_params(str(tmp_path), "test", PARAMS)
    run_model.icarus(str(tmp_path), "gain_tb")
    gain, _ = run_model.tone_gain(str(tmp_path / "model_gain.dat"))
    assert 20 * math.log10(gain) == pytest.approx(40 - 10 * math.log10(1 + (1 / 20) ** 2), abs=1e-3)


@pytest.mark.parametrize("k_w, k_f, factor", [(30e-9, 0.0, 1.0), (0.0, 1.6e-6, 1.057)])
def test_dicke_record_of_known_coefficients(tmp_path, k_w, k_f, factor):
    # 30 periods leave about 5 % of statistical error. The record collects 5.7 % more
    # 1/f noise than the ideal band-pass of the prediction.
    run_model.write_params(str(tmp_path), "test", dict(PARAMS, k_w=k_w, k_f=k_f))
    text = run_model.icarus(str(tmp_path), "dicke_tb", PERIODS=30)
    rms = run_model.printed(text, "rms_v", "dicke_tb")
    predicted = noise_fit.predict_rms(k_w, k_f, run_model.TAU, run_model.CALIBRATION_PERIOD)
    assert rms == pytest.approx(factor * predicted, rel=0.2)
