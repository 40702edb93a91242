# ----------------------------------------------------------------------------
# modelfit.py   Model parameters from block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import least_squares

from measure.waveform import MeasurementError

COMMUTATION_POINTS  = 4096
POLE_FIT_TOLERANCE  = 0.05         # largest relative misfit of |Z| over the band
PRODUCT_SLOPE_SLACK = 0.5          # dB/dB off 3 between two-tone levels
PRODUCT_ALIGNMENT   = 0.5          # least |cos| of a product against 2 phi1 - phi2


def commutation_coefficient(lo_peak, v_switch):
    """Fundamental of tanh(lo_peak sin(x) / v_switch), a number near 4/pi."""
    if not (lo_peak > 0 and v_switch > 0):
        raise MeasurementError(f"LO peak {lo_peak:.6g} V and v_switch {v_switch:.6g} V must be positive")
    angle = 2 * np.pi * np.arange(COMMUTATION_POINTS) / COMMUTATION_POINTS
    return 2 * np.mean(np.tanh(lo_peak * np.sin(angle) / v_switch) * np.sin(angle))


def intermodulation_terms(drive, fundamentals, products):
    """k1 and k3 of y = k1 x + k3 x^3 from two-tone runs at two or more levels.

    drive holds the input amplitude of each tone at each level. fundamentals
    and products hold the output phasors at (f1, f2) and (2 f1 - f2, 2 f2 - f1),
    one pair a level, with phases taken at a common instant. Each product is
    3/4 k3 A^3, and its phase against 2 phi1 - phi2 of the fundamentals gives
    the sign of k3 against k1. Each fundamental is k1 A + 9/4 k3 A^3.
    """
    drive = np.asarray(drive, dtype=float)
    fundamentals = np.asarray(fundamentals, dtype=complex)
    products = np.asarray(products, dtype=complex)
    if drive.ndim != 1 or drive.size < 2 or fundamentals.shape != (drive.size, 2) \
            or products.shape != (drive.size, 2):
        raise MeasurementError("two or more levels, each with two fundamentals and two products, are needed")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(fundamentals))
            and np.all(np.isfinite(products))):
        raise MeasurementError("a drive amplitude or output phasor is not finite")
    if np.any(drive <= 0) or np.any(fundamentals == 0) or np.any(products == 0):
        raise MeasurementError("a drive amplitude or output phasor is zero or negative")
    if np.ptp(drive) <= 0.1 * np.max(drive):
        raise MeasurementError("the levels are too close to check the third-order slope")

    # third-order slope
    magnitude = np.mean(np.abs(products), axis=1)
    slope = np.diff(np.log(magnitude)) / np.diff(np.log(drive))
    if np.any(np.abs(slope - 3) > PRODUCT_SLOPE_SLACK):
        raise MeasurementError(f"products rise {np.min(slope):.3g} to {np.max(slope):.3g} dB/dB "
                               f"between levels, not a third-order term")

    # sign against the fundamentals
    lower = products[:, 0] / (fundamentals[:, 0] ** 2 / fundamentals[:, 1])
    upper = products[:, 1] / (fundamentals[:, 1] ** 2 / fundamentals[:, 0])
    alignment = np.cos(np.angle(np.concatenate([lower, upper])))
    if np.all(alignment > PRODUCT_ALIGNMENT):
        sign = 1.0
    elif np.all(alignment < -PRODUCT_ALIGNMENT):
        sign = -1.0
    else:
        raise MeasurementError("the products are neither in phase nor in antiphase with the tones")

    cubic = sign * np.mean(4 / 3 * magnitude / drive ** 3)
    linear = np.mean(np.mean(np.abs(fundamentals), axis=1) / drive - 9 / 4 * cubic * drive ** 2)
    if linear <= 0:
        raise MeasurementError(f"linear term {linear:.6g} is not positive")
    return linear, cubic


def intercept_amplitude(linear, cubic):
    """Input amplitude of each tone at the third-order intercept of y = k1 x + k3 x^3."""
    if not (math.isfinite(linear) and math.isfinite(cubic)) or linear <= 0:
        raise MeasurementError(f"terms {linear:.6g} and {cubic:.6g} give no intercept")
    if cubic == 0:
        raise MeasurementError("a zero cubic term has no intercept")
    return math.sqrt(4 / 3 * linear / abs(cubic))


def real_poles(frequency, response, low_hz, high_hz, count=3):
    """z0 and count real poles, lowest first, of z0 / prod(1 + jf/f_k) fitted over a band.

    Only the magnitude is fitted. The IF chain has more delay than the poles
    carry, and a fit that also chased the phase would give up magnitude.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    band = (frequency >= low_hz) & (frequency <= high_hz)
    if band.sum() < count + 3:
        raise MeasurementError(f"fewer than {count + 3} points between {low_hz:.6g} and {high_hz:.6g} Hz")
    if not np.all(np.isfinite(response[band])) or np.any(response[band] == 0):
        raise MeasurementError("the response is zero or not finite in the band")
    f, magnitude = frequency[band], np.abs(response[band])

    def misfit(logs):
        model = logs[0] - sum(0.5 * np.log1p((f / pole) ** 2) for pole in np.exp(logs[1:]))
        return model - np.log(magnitude)

    start = np.log([magnitude[0]] + list(np.geomspace(high_hz / 2, high_hz * 2, count)))
    result = least_squares(misfit, start, method="lm", max_nfev=4000)
    worst = np.max(np.abs(np.exp(misfit(result.x)) - 1))
    if worst > POLE_FIT_TOLERANCE:
        raise MeasurementError(f"{count} poles miss the response by {worst:.1%} in the band")
    sign = 1.0 if np.real(response[band][0]) >= 0 else -1.0
    return sign * np.exp(result.x[0]), tuple(sorted(np.exp(result.x[1:])))


def input_admittance(admittance, frequency):
    """Parallel r_in and c_in of a differential input admittance at one frequency."""
    if not (frequency > 0 and np.isfinite(admittance)):
        raise MeasurementError("input admittance or its frequency is not usable")
    if admittance.real <= 0:
        raise MeasurementError(f"input conductance {admittance.real:.6g} S is not positive")
    return 1 / admittance.real, max(admittance.imag, 0.0) / (2 * math.pi * frequency)
