# ----------------------------------------------------------------------------
# modelfit.py   Model parameters from block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasurementError

COMMUTATION_POINTS = 4096
POLE_FIT_TOLERANCE = 0.05          # largest relative misfit of |Z| over the band


def commutation_coefficient(lo_peak, v_switch):
    """Fundamental of tanh(lo_peak sin(x) / v_switch), a number near 4/pi."""
    if not (lo_peak > 0 and v_switch > 0):
        raise MeasurementError(f"LO peak {lo_peak:.6g} V and v_switch {v_switch:.6g} V must be positive")
    angle = 2 * np.pi * np.arange(COMMUTATION_POINTS) / COMMUTATION_POINTS
    return 2 * np.mean(np.tanh(lo_peak * np.sin(angle) / v_switch) * np.sin(angle))


def transconductance_terms(rf_amplitudes, if_currents, commutation):
    """gm1 and gm3 of i = gm1 v + gm3 v^3 from the IF current at two or more RF levels.

    The IF current at each level is commutation / 2 times the fundamental of
    the RF current, gm1 A + 3/4 gm3 A^3.
    """
    amplitudes = np.asarray(rf_amplitudes, dtype=float)
    currents = np.asarray(if_currents, dtype=float)
    if amplitudes.shape != currents.shape or amplitudes.size < 2:
        raise MeasurementError("two or more RF levels with one IF current each are needed")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))):
        raise MeasurementError("an RF amplitude or IF current is not finite")
    if np.any(amplitudes <= 0) or np.any(currents <= 0):
        raise MeasurementError("an RF amplitude or IF current is not positive")
    if np.ptp(amplitudes) <= 0.1 * np.max(amplitudes):
        raise MeasurementError("the RF levels are too close to separate gm1 from gm3")

    gain = currents / amplitudes * 2 / commutation
    basis = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (gm1, gm3), *_ = np.linalg.lstsq(basis, gain, rcond=None)
    if gm1 <= 0:
        raise MeasurementError(f"gm1 of {gm1:.6g} S is not positive")
    return gm1, gm3


def two_poles(frequency, response, low_hz, high_hz):
    """z0, f1, f2 (f1 <= f2) of z0 / ((1 + jf/f1)(1 + jf/f2)) fitted over a band.

    Only the magnitude is fitted. The IF chain has more delay than two poles
    carry, and a fit that also chased the phase would give up magnitude.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if band.sum() < 5:
        raise MeasurementError(f"fewer than 5 points between {low_hz:.6g} and {high_hz:.6g} Hz")
    if not np.all(np.isfinite(response[band])) or np.any(response[band] == 0):
        raise MeasurementError("the response is zero or not finite in the band")
    f, magnitude = frequency[band], np.abs(response[band])

    def misfit(logs):
        z0, f1, f2 = np.exp(logs)
        model = np.log(z0) - 0.5 * np.log1p((f / f1) ** 2) - 0.5 * np.log1p((f / f2) ** 2)
        return model - np.log(magnitude)

    start = np.log([magnitude[0], high_hz / 2, high_hz * 2])
    result = least_squares(misfit, start, method="lm", max_nfev=2000)
    z0, f1, f2 = np.exp(result.x)
    f1, f2 = sorted((f1, f2))
    worst = np.max(np.abs(np.exp(misfit(np.log([z0, f1, f2]))) - 1))
    if worst > POLE_FIT_TOLERANCE:
        raise MeasurementError(f"two poles miss the response by {worst:.1%} in the band")
    sign = 1.0 if np.real(response[band][0]) >= 0 else -1.0
    return sign * z0, f1, f2


def input_admittance(admittance, frequency):
    """Parallel r_in and c_in of a differential input admittance at one frequency."""
    if not (frequency > 0 and np.isfinite(admittance)):
        raise MeasurementError("input admittance or its frequency is not usable")
    if admittance.real <= 0:
        raise MeasurementError(f"input conductance {admittance.real:.6g} S is not positive")
    return 1 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * frequency)
