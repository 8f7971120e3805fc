import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))

import noise_fit  # noqa: E402

CASES = os.path.join(HERE, "cases")
FREQUENCY = np.logspace(-1, 6, 71)  # ten points a decade, as the static deck sweeps


def spectrum(k_w, k_f, frequency=FREQUENCY):
    return k_w**2 + k_f**2 / frequency


def write_spectrum(path, frequency, density):
    with open(path, "w") as handle:
        handle.write("frequency inoise_spectrum\n")
        for f, s in zip(frequency, density):
            handle.write(f"{f:.9e} {math.sqrt(s):.9e}\n")


# KNOWN COEFFICIENTS
def test_white_only():
    k_w, k_f = noise_fit.fit(FREQUENCY, spectrum(30e-9, 0.0), 10, 10e3)
    assert k_w == pytest.approx(30e-9, rel=1e-3)
    assert k_f**2 / 10 < 1e-4 * (30e-9) ** 2


def test_flicker_only():
    k_w, k_f = noise_fit.fit(FREQUENCY, spectrum(0.0, 1.6e-6), 10, 10e3)
    assert k_f == pytest.approx(1.6e-6, rel=1e-3)
    assert k_w**2 < 1e-4 * (1.6e-6) ** 2 / 10e3


def test_both_with_the_corner_inside_the_band():
    # corner k_f^2 / k_w^2 = 2.8 kHz
    k_w, k_f = noise_fit.fit(FREQUENCY, spectrum(30e-9, 1.6e-6), 10, 10e3)
    assert k_w == pytest.approx(30e-9, rel=1e-3)
    assert k_f == pytest.approx(1.6e-6, rel=1e-3)


@pytest.mark.parametrize("k_w, k_f", [(30e-9, 1.6e-6), (200e-9, 0.2e-6)])
def test_both_with_the_corner_outside_the_band(k_w, k_f):
    # corners of 2.8 kHz above and 1 Hz below the band
    low, high = 10, 300
    fitted_w, fitted_f = noise_fit.fit(FREQUENCY, spectrum(k_w, k_f), low, high)
    assert fitted_w == pytest.approx(k_w, rel=1e-3)
    assert fitted_f == pytest.approx(k_f, rel=1e-3)


def test_unequal_terms_keep_their_places():
    k_w, k_f = noise_fit.fit(FREQUENCY, spectrum(1e-6, 40e-9), 0.1, 1e6)
    assert k_w == pytest.approx(1e-6, rel=1e-3)
    assert k_f == pytest.approx(40e-9, rel=1e-3)


def test_points_outside_the_band_are_ignored():
    # a 1/f^2 rise below 1 Hz and a peak above 20 kHz, as the static loop shows
    density = spectrum(30e-9, 1.6e-6) + 5e-14 / FREQUENCY**2 + 1e-14 * (FREQUENCY > 20e3)
    k_w, k_f = noise_fit.fit(FREQUENCY, density, 10, 10e3)
    assert k_w == pytest.approx(30e-9, rel=0.01)
    assert k_f == pytest.approx(1.6e-6, rel=0.01)


def test_fit_error_of_a_spectrum_off_the_form():
    density = spectrum(30e-9, 1.6e-6)
    assert noise_fit.fit_error(FREQUENCY, density, 30e-9, 1.6e-6, 10, 10e3) == pytest.approx(0, abs=1e-9)
    assert noise_fit.fit_error(FREQUENCY, 1.2 * density, 30e-9, 1.6e-6, 10, 10e3) == pytest.approx(1 / 6)


def test_spectrum_from_file(tmp_path):
    path = tmp_path / "static_noise.dat"
    write_spectrum(path, FREQUENCY, spectrum(30e-9, 1.6e-6))
    frequency, density = noise_fit.read_spectrum(str(path))
    k_w, k_f = noise_fit.fit(frequency, density, 10, 10e3)
    assert k_w == pytest.approx(30e-9, rel=1e-3)
    assert k_f == pytest.approx(1.6e-6, rel=1e-3)


# SPECTRA OFF THE FORM
def test_spectrum_rising_with_frequency_fails():
    with pytest.raises(noise_fit.FitError, match="1/f"):
        noise_fit.fit(FREQUENCY, 1e-15 * (1 + FREQUENCY / 1e3), 10, 10e3)


def test_spectrum_falling_as_one_over_f_squared_fails():
    with pytest.raises(noise_fit.FitError, match="white"):
        noise_fit.fit(FREQUENCY, 1e-12 / FREQUENCY**2, 10, 10e3)


def test_band_with_too_few_points_fails():
    with pytest.raises(noise_fit.FitError):
        noise_fit.fit(FREQUENCY, spectrum(30e-9, 1.6e-6), 10, 15)


def test_not_finite_values_fail():
    density = spectrum(30e-9, 1.6e-6)
    density[30] = np.nan
    with pytest.raises(noise_fit.FitError):
        noise_fit.fit(FREQUENCY, density, 10, 10e3)


# GARBLED FILES
def test_missing_file_fails(tmp_path):
    with pytest.raises(noise_fit.FitError):
        noise_fit.read_spectrum(str(tmp_path / "static_noise.dat"))


@pytest.mark.parametrize("case", ["noise_text.dat", "noise_nan.dat", "noise_empty.dat"])
def test_garbled_file_fails(case):
    with pytest.raises(noise_fit.FitError):
        noise_fit.read_spectrum(os.path.join(CASES, case))


# DICKE PREDICTION
@pytest.mark.parametrize("k_w, k_f, tau, t_c, rms", [
    (100e-9, 0.0, 10e-3, 1.0, 1e-6),             # sqrt(1e-14 / 1e-2)
    (0.0, 1e-6, 1.0, math.e**2, 2e-6),           # sqrt(2 * 1e-12 * 2)
    (30e-9, 1.6e-6, 10e-3, 1.0, 4.86503e-6),     # sqrt(9e-14 + 2 * 2.56e-12 * ln 100)
])
def test_prediction_against_hand_values(k_w, k_f, tau, t_c, rms):
    assert noise_fit.predict_rms(k_w, k_f, tau, t_c) == pytest.approx(rms, rel=1e-5)


@pytest.mark.parametrize("k_w, k_f, tau, t_c", [(-1e-9, 1e-6, 10e-3, 1.0), (1e-9, 1e-6, 1.0, 10e-3)])
def test_prediction_refuses_bad_arguments(k_w, k_f, tau, t_c):
    with pytest.raises(noise_fit.FitError):
        noise_fit.predict_rms(k_w, k_f, tau, t_c)
