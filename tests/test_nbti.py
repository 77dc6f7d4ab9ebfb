"""NBTI model tests"""

import inspect
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from futlib import nbti
from futlib.spice import VDD

SEED = 2024
ETA = 10.0
BETA = 2.0
ALPHA = 0.001
DRAWS = 20000


def ks_distance(times, eta, beta):
    ordered = np.sort(times)
    count = len(ordered)
    cdf = 1.0 - np.exp(-((ordered / eta) ** beta))
    rank = np.arange(1, count + 1)
    return max(np.max(rank / count - cdf), np.max(cdf - (rank - 1) / count))


@pytest.fixture(scope="module")
def sampled_tfail():
    generator = nbti.run_generator(SEED, "sky130_fd_sc_hd__clkinv_8")
    p = nbti.draw_p(generator, DRAWS, 1)[:, 0]
    return nbti.tfail(p, ETA, BETA)


# Weibull sampler

def test_sampler_matches_weibull(sampled_tfail):
    bound = math.sqrt(math.log(2 / ALPHA) / (2 * DRAWS))
    distance = ks_distance(sampled_tfail, ETA, BETA)
    print(f"KS distance {distance:.5f} against DKW bound {bound:.5f}")
    assert distance < bound


@pytest.mark.parametrize("wrong_beta", [BETA * 0.9, BETA * 1.1])
def test_sampler_rejects_wrong_shape(sampled_tfail, wrong_beta):
    bound = math.sqrt(math.log(2 / ALPHA) / (2 * DRAWS))
    distance = ks_distance(sampled_tfail, ETA, wrong_beta)
    print(f"beta {wrong_beta:.2f}: KS distance {distance:.5f} against bound {bound:.5f}")
    assert distance > bound


def test_tfail_hand_values():
    assert nbti.tfail(0.5, ETA, BETA) == pytest.approx(10 * math.sqrt(math.log(2)), rel=1e-12)
    assert nbti.tfail(1 - math.exp(-1), 7.0, 3.0) == pytest.approx(7.0, rel=1e-12)
    values = nbti.tfail(np.array([0.01, 0.5, 0.99]), ETA, BETA)
    assert values.shape == (3,)
    assert np.all(np.diff(values) > 0)


# Time exponent and scale

def test_log_log_fit_recovers_n():
    times = np.array([0.5, 1, 2, 4, 8, 16])
    shifts = nbti.shift(times, 10.0, 0.83, 1.0)
    slope = np.polyfit(np.log(times), np.log(shifts), 1)[0]
    print(f"fitted n {slope:.12f}")
    assert abs(slope - 1 / 6) < 1e-9


@pytest.mark.parametrize("p", [0.01, 0.5, 0.99])
def test_shift_at_tfail_is_tenth_of_vtp(p):
    failure = nbti.tfail(p, ETA, BETA)
    value = nbti.shift(failure, failure, 0.83, 1.0, vgs=VDD, vdd=VDD)
    assert abs(value - 0.083) <= 1e-12 * 0.083


def test_shift_stress_voltage_and_area():
    full = nbti.shift(4.0, 10.0, 0.83, 1.0)
    assert nbti.shift(4.0, 10.0, 0.83, 1.0, vgs=VDD - 0.2) == pytest.approx(full * math.exp(-0.15), rel=1e-12)
    assert nbti.shift(4.0, 10.0, 0.83, 4.0) == pytest.approx(full / 2, rel=1e-12)
    assert nbti.shift(0.0, 10.0, 0.83, 1.0) == 0.0


# Hand value of one clkinv_8 PMOS

@pytest.mark.parametrize("p, millivolts", [(0.5, 55), (0.01, 78)])
def test_clkinv_8_hand_value(p, millivolts):
    minimum_area = 0.42e-6 * 0.15e-6
    area = 1.0e-6 * 0.15e-6
    aratio = area / minimum_area
    stress_time = 16 * 0.5
    failure = 10 * (-math.log(1 - p)) ** (1 / 2)
    expected = 0.1 * 0.85 * math.exp(0.75 * (1.8 - 1.8)) * stress_time ** (1 / 6) / (math.sqrt(aratio) * failure ** (1 / 6))

    time = nbti.equivalent_stress_time(16, [(0.5, VDD)])
    value = nbti.shift(time, nbti.tfail(p, 10, 2), 0.85, aratio)
    print(f"p {p}: Aratio {aratio:.3f}, shift {value * 1e3:.2f} mV, hand {expected * 1e3:.2f} mV")

    assert round(aratio, 2) == 2.38
    assert expected > 0
    assert value > 0
    assert abs(value - expected) < 1e-9
    assert round(value * 1000) == millivolts


# Equivalent stress time

def test_stress_time_single_vector():
    assert nbti.equivalent_stress_time(16, [(0.3, VDD)]) == pytest.approx(16 * 0.3, rel=1e-15)
    assert nbti.equivalent_stress_time(16, []) == 0.0
    assert nbti.equivalent_stress_time(0, [(0.5, VDD)]) == 0.0


def test_stress_time_order_does_not_matter():
    forward = nbti.equivalent_stress_time(16, [(0.25, VDD), (0.125, VDD - 0.3)])
    backward = nbti.equivalent_stress_time(16, [(0.125, VDD - 0.3), (0.25, VDD)])
    assert forward == pytest.approx(backward, rel=1e-15)
    assert 16 * 0.25 < forward < 16 * 0.375


def test_stress_time_reduced_voltage_hand_value():
    value = nbti.equivalent_stress_time(16, [(1.0, VDD - 0.1)])
    assert value == pytest.approx(16 * math.exp(0.75 * -0.1 * 6), rel=1e-12)


# Generator and draws

def test_generator_repeats_for_same_cell():
    first = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__a2bb2o_1"), 4, 3)
    second = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__a2bb2o_1"), 4, 3)
    assert np.array_equal(first, second)
    assert first.shape == (4, 3)
    assert np.all((first > 0) & (first < 1))


def test_generator_differs_between_cells_and_seeds():
    base = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__a2bb2o_1"), 4, 3)
    other_cell = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__clkinv_8"), 4, 3)
    other_seed = nbti.draw_p(nbti.run_generator(SEED + 1, "sky130_fd_sc_hd__a2bb2o_1"), 4, 3)
    assert not np.any(base == other_cell)
    assert not np.any(base == other_seed)


def test_draws_take_no_age():
    assert list(inspect.signature(nbti.run_generator).parameters) == ["seed", "cell"]
    assert list(inspect.signature(nbti.draw_p).parameters) == ["generator", "samples", "devices"]


def test_sample_does_not_depend_on_sample_count():
    few = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__fa_1"), 5, 14)
    many = nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__fa_1"), 10, 14)
    assert np.array_equal(few, many[:5])


def test_cell_hash_is_stable_across_interpreters():
    code = "from futlib import nbti; print(repr(nbti.draw_p(nbti.run_generator(7, 'sky130_fd_sc_hd__mux2i_2'), 1, 2).tolist()))"
    outputs = set()
    for hash_seed in ("1", "2"):
        env = dict(os.environ, PYTHONHASHSEED=hash_seed)
        result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, env=env, check=True)
        outputs.add(result.stdout.strip())
    assert len(outputs) == 1


class ScriptedGenerator(np.random.Generator):
    def __init__(self, values):
        super().__init__(np.random.PCG64(0))
        self.values = list(values)

    def random(self, size=None):
        return np.array([self.values.pop(0) for _ in range(size)])


def test_draw_redraws_exact_zero():
    draws = nbti.draw_p(ScriptedGenerator([0.0, 0.3, 0.0, 0.5, 0.7, 0.9]), 2, 2)
    assert draws.tolist() == [[0.5, 0.3], [0.7, 0.9]]


def test_percentile_to_quantile():
    assert nbti.quantile_from_percentile(99) == pytest.approx(0.99, rel=1e-15)
    assert nbti.quantile_from_percentile(1) == pytest.approx(0.01, rel=1e-15)


# Limits of every input

@pytest.mark.parametrize("eta", [0.0, -10.0, float("nan")])
def test_bad_eta(eta):
    with pytest.raises(ValueError, match="eta"):
        nbti.tfail(0.5, eta, BETA)


@pytest.mark.parametrize("beta", [0.0, -2.0])
def test_bad_beta(beta):
    with pytest.raises(ValueError, match="beta"):
        nbti.tfail(0.5, ETA, beta)


def test_smallest_eta_and_beta_pass():
    assert nbti.tfail(0.5, 1e-12, BETA) > 0
    assert nbti.tfail(0.5, ETA, 1e-12) >= 0


@pytest.mark.parametrize("p", [0.0, 1.0, -0.1, 1.1, float("nan"), np.array([0.5, 0.0])])
def test_bad_p(p):
    with pytest.raises(ValueError, match="p "):
        nbti.tfail(p, ETA, BETA)


def test_p_just_inside_passes():
    assert nbti.tfail(1e-12, ETA, BETA) > 0
    assert math.isfinite(nbti.tfail(1 - 1e-12, ETA, BETA))


def test_garbled_p():
    with pytest.raises(ValueError):
        nbti.tfail("half", ETA, BETA)


@pytest.mark.parametrize("percentile", [0, 100, -1, 101, float("nan"), "99"])
def test_bad_percentile(percentile):
    with pytest.raises(ValueError, match="percentile"):
        nbti.quantile_from_percentile(percentile)


def test_percentile_just_inside_passes():
    assert nbti.quantile_from_percentile(0.5) == pytest.approx(0.005)
    assert nbti.quantile_from_percentile(99.5) == pytest.approx(0.995)


def test_negative_time_and_tfail():
    with pytest.raises(ValueError, match="stress time"):
        nbti.shift(-1e-12, 10.0, 0.83, 1.0)
    with pytest.raises(ValueError, match="tfail"):
        nbti.shift(1.0, 0.0, 0.83, 1.0)
    with pytest.raises(ValueError, match="tfail"):
        nbti.shift(1.0, -10.0, 0.83, 1.0)
    assert nbti.shift(0.0, 1e-12, 0.83, 1.0) == 0.0


@pytest.mark.parametrize("vtp_nom", [0.0, -0.85])
def test_bad_vtp_nom(vtp_nom):
    with pytest.raises(ValueError, match="vtp_nom"):
        nbti.shift(1.0, 10.0, vtp_nom, 1.0)


def test_smallest_vtp_nom_and_aratio_pass():
    assert nbti.shift(1.0, 10.0, 1e-12, 1.0) > 0
    assert nbti.shift(1.0, 10.0, 0.83, 1e-12) > 0


@pytest.mark.parametrize("aratio", [0.0, -1.0])
def test_bad_aratio(aratio):
    with pytest.raises(ValueError, match="aratio"):
        nbti.shift(1.0, 10.0, 0.83, aratio)


def test_negative_stress_voltage():
    with pytest.raises(ValueError, match="vgs"):
        nbti.shift(1.0, 10.0, 0.83, 1.0, vgs=-VDD)
    assert nbti.shift(1.0, 10.0, 0.83, 1.0, vgs=0.0) > 0


def test_negative_age():
    with pytest.raises(ValueError, match="age"):
        nbti.equivalent_stress_time(-1e-12, [(0.5, VDD)])


@pytest.mark.parametrize("probability", [-1e-12, 1 + 1e-9])
def test_bad_vector_probability(probability):
    with pytest.raises(ValueError, match="probabilit"):
        nbti.equivalent_stress_time(16, [(probability, VDD)])


def test_vector_probability_limits_pass():
    assert nbti.equivalent_stress_time(16, [(0.0, VDD)]) == 0.0
    assert nbti.equivalent_stress_time(16, [(1.0, VDD)]) == 16.0


def test_summed_probability_above_one():
    with pytest.raises(ValueError, match="sum"):
        nbti.equivalent_stress_time(16, [(0.5, VDD), (0.5 + 1e-9, VDD - 0.2)])
    with pytest.raises(ValueError, match="sum"):
        nbti.equivalent_stress_time(16, [(0.5 + 1e-9, VDD - 0.2), (0.5, VDD)])
    assert nbti.equivalent_stress_time(16, [(0.5, VDD), (0.5, VDD)]) == pytest.approx(16.0)


@pytest.mark.parametrize("vectors", [[(0.5,)], [0.5], [(0.5, VDD, 1)], [("half", VDD)], [(0.5, float("nan"))], [(0.5, -VDD)]])
def test_garbled_vectors(vectors):
    with pytest.raises(ValueError):
        nbti.equivalent_stress_time(16, vectors)


@pytest.mark.parametrize("samples, devices", [(0, 3), (3, 0), (2.0, 3), (True, 3)])
def test_bad_draw_counts(samples, devices):
    with pytest.raises(ValueError):
        nbti.draw_p(nbti.run_generator(SEED, "sky130_fd_sc_hd__clkinv_8"), samples, devices)


@pytest.mark.parametrize("seed, cell", [(-1, "sky130_fd_sc_hd__clkinv_8"), (1.5, "sky130_fd_sc_hd__clkinv_8"), (SEED, ""), (SEED, None)])
def test_bad_generator_inputs(seed, cell):
    with pytest.raises(ValueError):
        nbti.run_generator(seed, cell)
