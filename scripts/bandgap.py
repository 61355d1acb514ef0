"""Junction-drop fits, curvature weights and the box coefficient.

A junction drop is written as VEB(T) = VG0 - (VG0 - VEB0) x - (eta - m) VT0 x ln x with x = T/T0, for a
current that goes as T^m. The fit solves for VG0 and (eta - m) by linear least squares, and the weights
follow from cancelling the x ln x terms and then the slope of VREF.
"""

import math

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
DENSITY = 8


class FitError(ValueError):
    pass


def _check_series(celsius, values, what):
    if len(celsius) != len(values) or len(celsius) < 4:
        raise FitError(f"{what}: needs four or more temperatures, each with one value")
    numbers = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(numbers)) or not np.all(np.isfinite(np.asarray(celsius, dtype=float))):
        raise FitError(f"{what}: holds a value that is not a finite number")
    if len(set(celsius)) != len(celsius):
        raise FitError(f"{what}: a temperature is given twice")
    return np.asarray(celsius, dtype=float) + KELVIN, numbers


def current_exponent(celsius, amps):
    """m of a current that goes as T^m, from the slope of ln I against ln T."""
    kelvin, current = _check_series(celsius, amps, "current")
    if np.any(current <= 0):
        raise FitError("current: every value must be positive")
    slope, _ = np.polyfit(np.log(kelvin), np.log(current), 1)
    return float(slope)


def junction_fit(celsius, volts, reference=27.0):
    """(VG0, eta - m, VEB at the reference) of one junction's drop over temperature."""
    kelvin, veb = _check_series(celsius, volts, "junction drop")
    t0 = reference + KELVIN
    x = kelvin / t0
    vt0 = BOLTZMANN_OVER_Q * t0
    # VEB = VG0 (1 - x) + VEB0 x - c VT0 x ln x
    design = np.column_stack([1 - x, x, -vt0 * x * np.log(x)])
    (vg0, veb0, excess), *_ = np.linalg.lstsq(design, veb, rcond=None)
    return float(vg0), float(excess), float(veb0)


def weights(eta, m, vg0, veb_out0, veb_core0, veb_third0, reference=27.0):
    """(W = R2/R3, R2/R1) that cancel the x ln x term and then the slope of VREF_core."""
    if abs(1 - m) < 0.5:
        raise FitError(f"m = {m:.3f} is within 0.5 of 1, so the third junction's current is nearly PTAT "
                       "and the curvature weight (eta - 1)/(1 - m) has no useful value")
    curvature = (eta - 1) / (1 - m)
    vt0 = BOLTZMANN_OVER_Q * (reference + KELVIN)
    ptat = (vg0 - veb_out0 - curvature * (veb_core0 - veb_third0)) / (vt0 * math.log(DENSITY))
    if ptat <= 0:
        raise FitError(f"R2/R1 = {ptat:.3f} would have to be negative for zero slope")
    return curvature, ptat


def box_ppm(celsius, volts):
    """Box coefficient: the spread of VREF over the range, per kelvin of the range, in ppm of its mean."""
    kelvin, vref = _check_series(celsius, volts, "VREF")
    span = float(kelvin.max() - kelvin.min())
    mean = float(vref.mean())
    if mean <= 0:
        raise FitError("VREF: its mean must be positive")
    return float(vref.max() - vref.min()) / (mean * span) * 1e6


def bow_mv(celsius, volts):
    """Peak-to-peak residue of VREF after its best straight line over temperature, in mV: what a slope trim leaves."""
    kelvin, vref = _check_series(celsius, volts, "VREF")
    slope, offset = np.polyfit(kelvin, vref, 1)
    residue = vref - (slope * kelvin + offset)
    return float(residue.max() - residue.min()) * 1e3
