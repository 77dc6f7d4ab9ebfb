"""PMOS NBTI threshold shift"""

import hashlib
import math
import numbers

import numpy as np

from futlib.spice import VDD

N = 1.0 / 6.0
GAMMA = 0.75

# Summed vector probabilities may exceed 1 by rounding only
PROBABILITY_SLACK = 1e-12


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _array(name, value):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {value!r}") from error
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return array


def _positive(name, value):
    if np.any(value <= 0):
        raise ValueError(f"{name} must be positive, got {_show(value)}")


def _show(value):
    array = np.asarray(value)
    if array.ndim == 0:
        return f"{float(array):g}"
    return f"values down to {float(array.min()):g} and up to {float(array.max()):g}"


def _result(array):
    return float(array) if array.ndim == 0 else array


def tfail(p, eta, beta):
    """Time to failure in years at probability p of the Weibull CDF."""
    eta = _number("eta", eta)
    beta = _number("beta", beta)
    _positive("eta (years)", eta)
    _positive("beta", beta)
    p = _array("p", p)
    if np.any((p <= 0) | (p >= 1)):
        raise ValueError(f"p must lie in the open interval (0, 1), got {_show(p)}")

    # Use log1p so a p near 0 keeps its digits
    return _result(eta * (-np.log1p(-p)) ** (1.0 / beta))


def shift(t_years, tfail_years, vtp_nom, aratio, vgs=VDD, vdd=VDD, n=N, gamma=GAMMA):
    """Threshold shift magnitude in volts after t_years of stress at |Vgs| = vgs."""
    t_years = _array("stress time", t_years)
    tfail_years = _array("tfail", tfail_years)
    vtp_nom = _number("vtp_nom", vtp_nom)
    aratio = _array("aratio", aratio)
    vgs = _number("vgs", vgs)
    vdd = _number("vdd", vdd)
    n = _number("n", n)
    gamma = _number("gamma", gamma)

    # Check inputs
    if np.any(t_years < 0):
        raise ValueError(f"stress time must not be negative, got {_show(t_years)}")
    _positive("tfail (years)", tfail_years)
    if vtp_nom <= 0:
        raise ValueError(
            f"vtp_nom must be a positive magnitude in volts, got {vtp_nom:g} "
            "(a negative value would lower the gate and speed the cell up)"
        )
    _positive("aratio", aratio)
    if vgs < 0:
        raise ValueError(f"vgs is the stress magnitude |Vgs| and must not be negative, got {vgs:g}")
    _positive("vdd", vdd)
    _positive("n", n)

    # Apply the shift
    voltage = math.exp(gamma * (vgs - vdd))
    growth = (t_years / tfail_years) ** n
    return _result(0.1 * vtp_nom * voltage * growth / np.sqrt(aratio))


def equivalent_stress_time(age_years, vectors, vdd=VDD, n=N, gamma=GAMMA):
    """Stress time at |Vgs| = vdd equal in shift to the given stressed vectors.

    vectors holds (probability, |Vgs|) for every input vector in which the
    device is under stress.
    """
    age_years = _number("age", age_years)
    vdd = _number("vdd", vdd)
    n = _number("n", n)
    gamma = _number("gamma", gamma)
    if age_years < 0:
        raise ValueError(f"age must not be negative, got {age_years:g} years")
    _positive("vdd", vdd)
    _positive("n", n)

    # Check vectors
    total = 0.0
    weighted = 0.0
    for index, vector in enumerate(vectors):
        try:
            probability, magnitude = vector
        except (TypeError, ValueError) as error:
            raise ValueError(f"stress vector {index} is not a (probability, |Vgs|) pair: {vector!r}") from error
        probability = _number(f"probability of stress vector {index}", probability)
        magnitude = _number(f"|Vgs| of stress vector {index}", magnitude)
        if not 0 <= probability <= 1:
            raise ValueError(f"probability of stress vector {index} must lie in [0, 1], got {probability:g}")
        if magnitude < 0:
            raise ValueError(f"stress vector {index} gives |Vgs| = {magnitude:g}, which must not be negative")
        total += probability
        weighted += probability * math.exp(gamma * (magnitude - vdd) / n)
    if total > 1 + PROBABILITY_SLACK:
        raise ValueError(f"stress vector probabilities sum to {total!r}, above 1")

    return age_years * weighted


def run_generator(seed, cell):
    """Random generator of one cell in one run, independent of the other cells."""
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise ValueError(f"seed must be a non-negative integer, got {seed!r}")
    if not isinstance(cell, str) or not cell:
        raise ValueError(f"cell must be a non-empty name, got {cell!r}")
    digest = hashlib.sha256(cell.encode("utf-8")).digest()
    cell_key = int.from_bytes(digest[:8], "little")
    return np.random.Generator(np.random.PCG64(np.random.SeedSequence([int(seed), cell_key])))


def draw_p(generator, samples, devices):
    """Uniform p on (0, 1), one row per sample and one column per device."""
    if not isinstance(generator, np.random.Generator):
        raise ValueError(f"generator must be a numpy Generator, got {type(generator).__name__}")
    for name, count in (("samples", samples), ("devices", devices)):
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise ValueError(f"{name} must be a positive integer, got {count!r}")

    # Redraw an exact zero, which random() can return and tfail can't take.
    # Rows are drawn in order, so sample k does not depend on the sample count.
    draws = np.empty((samples, devices))
    for sample in range(samples):
        row = generator.random(devices)
        while np.any(row == 0.0):
            zeros = row == 0.0
            row[zeros] = generator.random(int(zeros.sum()))
        draws[sample] = row
    return draws


def quantile_from_percentile(percentile):
    percentile = _number("percentile", percentile)
    if not 0 < percentile < 100:
        raise ValueError(f"percentile must lie in the open interval (0, 100), got {percentile:g}")
    return percentile / 100.0
