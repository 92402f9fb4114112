import numpy as np
import pytest

from tac8t.snm import MeasurementError, butterfly_lobes, butterfly_snm, flip_point, noise_snm

VDD = 1.2
X = np.linspace(0.0, VDD, 121)


def linear_inverter(x, threshold, gain):
    return np.clip(VDD / 2 - gain * (x - threshold), 0.0, VDD)


def logistic_inverter(x, threshold, gain):
    return VDD / (1 + np.exp(4 * gain * (x - threshold) / VDD))


# LARGEST SQUARE

def test_symmetric_square():
    # Gain 5 puts the knees at 0.6 -+ 0.12 V. The square spans qb 0 to 0.48 and
    # q 0.72 to 1.2, so each lobe holds a 480 mV square.
    curve = linear_inverter(X, 0.6, 5)
    upper, lower = butterfly_lobes(X, curve, curve)
    assert upper == pytest.approx(0.48, abs=2e-3)
    assert lower == pytest.approx(0.48, abs=2e-3)


def test_asymmetric_square_picks_smaller_lobe():
    # Thresholds 0.55 and 0.65 V with gain 5 put the knees of left at 0.43 and
    # 0.67 V. The q-high square runs over qb from 0 to 0.43 V and the qb-high
    # square over qb from 0.67 to 1.2 V.
    left = linear_inverter(X, 0.55, 5)
    right = linear_inverter(X, 0.65, 5)
    assert butterfly_lobes(X, left, right) == pytest.approx((0.43, 0.53), abs=2e-3)
    assert butterfly_lobes(X, right, left) == pytest.approx((0.53, 0.43), abs=2e-3)
    assert butterfly_snm(X, left, right) == pytest.approx(0.43, abs=2e-3)
    assert butterfly_snm(X, right, left) == pytest.approx(0.43, abs=2e-3)


def test_square_converges_at_10mv():
    fine = np.linspace(0.0, VDD, 12001)
    exact = butterfly_snm(fine, logistic_inverter(fine, 0.57, 8), logistic_inverter(fine, 0.63, 8))
    coarse = butterfly_snm(X, logistic_inverter(X, 0.57, 8), logistic_inverter(X, 0.63, 8))
    assert 0.2 < exact < 0.5
    assert coarse == pytest.approx(exact, abs=5e-4)


def test_monostable_cell_fails():
    stuck = 0.2 - 0.1 * X
    with pytest.raises(MeasurementError, match="not bistable"):
        butterfly_snm(X, stuck, linear_inverter(X, 0.6, 5))

    weak = linear_inverter(X, 0.6, 0.8)
    with pytest.raises(MeasurementError, match="not bistable"):
        butterfly_snm(X, weak, weak)


def test_square_input_checks():
    curve = linear_inverter(X, 0.6, 5)
    with pytest.raises(MeasurementError, match="differ in length"):
        butterfly_snm(X, curve[:-1], curve)
    with pytest.raises(MeasurementError, match="x must ascend"):
        butterfly_snm(X[::-1], curve, curve)
    spoiled = curve.copy()
    spoiled[40] = np.nan
    with pytest.raises(MeasurementError, match="right is not finite at point 40"):
        butterfly_snm(X, curve, spoiled)
    with pytest.raises(MeasurementError, match="not an inverter"):
        butterfly_snm(X, X, curve)


# NOISE SOURCE INSERTION

def noise_sweep(flip, stored_one=True):
    vn = np.round(np.arange(0.0, 0.6001, 0.01), 6)
    q = np.where(vn < flip, 1.15, 0.05)
    if not stored_one:
        q = VDD - q
    return vn, q, VDD - q


def test_flip_point():
    assert flip_point(*noise_sweep(0.215)) == pytest.approx(0.21, abs=1e-9)
    assert flip_point(*noise_sweep(0.175, stored_one=False)) == pytest.approx(0.17, abs=1e-9)


def test_noise_snm_takes_worst_in_either_order():
    high = noise_sweep(0.255)
    low = noise_sweep(0.185, stored_one=False)
    assert noise_snm([high, low]) == pytest.approx(0.18, abs=1e-9)
    assert noise_snm([low, high]) == pytest.approx(0.18, abs=1e-9)


def test_noise_undecided_or_bad_sweep():
    vn, q, qb = noise_sweep(0.9)
    with pytest.raises(MeasurementError, match="never flipped"):
        flip_point(vn, q, qb)

    vn, q, qb = noise_sweep(0.2)
    with pytest.raises(MeasurementError, match="unresolved"):
        flip_point(vn, np.full_like(q, 0.6), np.full_like(q, 0.59))
    with pytest.raises(MeasurementError, match="vn must ascend"):
        flip_point(vn[::-1], q, qb)
    with pytest.raises(MeasurementError, match="differ in length"):
        flip_point(vn, q[:10], qb)
    with pytest.raises(MeasurementError, match="no noise sweeps"):
        noise_snm([])
