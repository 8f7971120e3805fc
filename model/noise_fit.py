import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import measure  # noqa: E402

# The fit takes the power form S = k_w^2 + k_f^2/f, which the Dicke prediction assumes.
# "System-on-Chip 36.8 GHz Radiometer for Space-Based Observation of Solar Flares: Feasibility
# Study in 0.25 um SiGe BiCMOS Technology", Section 4.1, Eq. 10, adds the two terms as amplitudes
# (k_f/sqrt(f) + k_w), which is a different curve, so its coefficients are not comparable.
NEGATIVE_TOLERANCE = 1e-6  # share of the spectrum below which a negative term is rounding


class FitError(Exception):
    pass


# SPECTRUM FROM NGSPICE
def read_spectrum(path):
    """Frequency and density in V^2/Hz from a wrdata table of inoise_spectrum (V/rtHz)."""
    try:
        table = measure.read_table(path, ["frequency", "inoise_spectrum"])
    except measure.MeasureError as error:
        raise FitError(str(error)) from error
    return table["frequency"], table["inoise_spectrum"] ** 2


# WHITE AND 1/F COEFFICIENTS
def fit(frequency, density, low, high):
    """k_w (V/rtHz) and k_f (V) of S = k_w^2 + k_f^2/f over low..high, each point weighted by 1/S."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise FitError("frequency and density differ in shape")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise FitError("the spectrum holds a value that is not finite")
    if not 0 < low < high:
        raise FitError(f"the band {low:g} to {high:g} Hz is empty")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3:
        raise FitError(f"fewer than three points between {low:g} and {high:g} Hz")
    f, s = frequency[band], density[band]
    if np.any(s <= 0):
        raise FitError("the spectrum is not positive in the band")

    rows = np.column_stack((1 / s, 1 / (f * s)))
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)

    # a negative term means the spectrum does not have this form
    if white < -NEGATIVE_TOLERANCE * s[np.argmax(f)]:
        raise FitError(f"negative white term {white:.3e} V^2/Hz")
    if flicker < -NEGATIVE_TOLERANCE * s[np.argmin(f)] * f.min():
        raise FitError(f"negative 1/f term {flicker:.3e} V^2")
    return math.sqrt(max(white, 0.0)), math.sqrt(max(flicker, 0.0))


def fit_error(frequency, density, k_w, k_f, low, high):
    """Largest relative difference between the fitted form and the spectrum in the band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    band = (frequency >= low) & (frequency <= high)
    model = k_w**2 + k_f**2 / frequency[band]
    return float(np.max(np.abs(model / density[band] - 1)))


# DICKE RECORD
def predict_rms(k_w, k_f, tau, t_c):
    """rms of the calibrated record, sqrt(k_w^2/tau + 2 k_f^2 ln(t_c/tau)), from the band-pass
    |H|^2 = 2 between 1/(2 t_c) and 1/(2 tau) of the same paper, Section 5, Eqs. 16 to 18."""
    if k_w < 0 or k_f < 0:
        raise FitError("noise coefficients must not be negative")
    if not 0 < tau < t_c:
        raise FitError("the integration time must be positive and shorter than the calibration period")
    return math.sqrt(k_w**2 / tau + 2 * k_f**2 * math.log(t_c / tau))
