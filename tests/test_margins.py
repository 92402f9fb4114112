import numpy as np
import pytest

from tac8t.margins import current_at, rbl_margin, sense_trip, worst_write_margin, write_margin
from tac8t.snm import MeasurementError

VDD = 1.2


# WRITE MARGIN

def write_sweep(flip, stored_one=True):
    vbl = np.round(np.arange(VDD, -0.0001, -0.01), 6)
    q = np.where(vbl > flip, 1.18, 0.02)
    if not stored_one:
        q = VDD - q
    return vbl, q, VDD - q


def test_write_margin():
    assert write_margin(*write_sweep(0.305)) == pytest.approx(0.30, abs=1e-9)
    assert write_margin(*write_sweep(0.255, stored_one=False)) == pytest.approx(0.25, abs=1e-9)


def test_worst_write_margin_either_order():
    wbl = write_sweep(0.305)
    wblb = write_sweep(0.245, stored_one=False)
    assert worst_write_margin([wbl, wblb]) == pytest.approx(0.24, abs=1e-9)
    assert worst_write_margin([wblb, wbl]) == pytest.approx(0.24, abs=1e-9)


def test_write_margin_failures():
    vbl, q, qb = write_sweep(-1.0)
    with pytest.raises(MeasurementError, match="never flipped"):
        write_margin(vbl, q, qb)

    vbl, q, qb = write_sweep(0.3)
    with pytest.raises(MeasurementError, match="must fall"):
        write_margin(vbl[::-1], q[::-1], qb[::-1])
    with pytest.raises(MeasurementError, match="unresolved"):
        write_margin(vbl, np.full_like(q, 0.6), np.full_like(q, 0.6))
    with pytest.raises(MeasurementError, match="not finite"):
        write_margin(vbl, q, np.where(vbl > 0.5, qb, np.nan))
    with pytest.raises(MeasurementError, match="no write sweeps"):
        worst_write_margin([])


# SENSE TRIP

def skewed_inverter(vin, trip):
    return VDD / (1 + np.exp(40 * (vin - trip)))


def test_sense_trip():
    vin = np.linspace(0.0, VDD, 121)
    assert sense_trip(vin, skewed_inverter(vin, 0.783), VDD) == pytest.approx(0.783, abs=1e-3)
    assert sense_trip(vin[::-1], skewed_inverter(vin[::-1], 0.783), VDD) == pytest.approx(0.783, abs=1e-3)


def test_sense_trip_on_a_sample():
    vin = np.array([0.7, 0.8, 0.9])
    assert sense_trip(vin, np.array([1.0, 0.6, 0.1]), VDD) == pytest.approx(0.8)


def test_sense_trip_failures():
    vin = np.linspace(0.0, VDD, 121)
    with pytest.raises(MeasurementError, match="never crosses"):
        sense_trip(vin, np.full_like(vin, 0.9), VDD)
    with pytest.raises(MeasurementError, match="2 times"):
        sense_trip(vin, np.where(np.abs(vin - 0.6) < 0.1, 1.1, 0.1), VDD)
    with pytest.raises(MeasurementError, match="monotonically"):
        sense_trip(np.abs(vin - 0.6), skewed_inverter(vin, 0.7), VDD)
    with pytest.raises(MeasurementError, match="positive"):
        sense_trip(vin, skewed_inverter(vin, 0.7), 0.0)


# READ BITLINE MARGIN

TIME = np.round(np.arange(0.0, 10.05e-9, 0.1e-9), 15)


def sense_window(opens=2.0e-9, closes=6.0e-9):
    return np.interp(TIME, [0, opens, opens + 0.1e-9, closes, closes + 0.1e-9, 1],
                     [0, 0, VDD, VDD, 0, 0])


def test_rbl_margin():
    # The window falls through 0.6 V at 6.05 ns, where RBL = 1.2 - 0.05 V/ns * 6.05 ns
    rbl = VDD - 0.05e9 * TIME
    assert rbl_margin(TIME, rbl, sense_window(), 0.78, VDD) == pytest.approx(0.1175, abs=1e-4)


def test_negative_rbl_margin_kept():
    rbl = VDD - 0.05e9 * TIME
    assert rbl_margin(TIME, rbl, sense_window(), 1.0, VDD) == pytest.approx(-0.1025, abs=1e-4)


def test_rbl_window_failures():
    rbl = VDD - 0.05e9 * TIME
    with pytest.raises(MeasurementError, match="never closes"):
        rbl_margin(TIME, rbl, sense_window(closes=20e-9), 0.78, VDD)
    with pytest.raises(MeasurementError, match="never opens"):
        rbl_margin(TIME, rbl, np.zeros_like(TIME), 0.78, VDD)
    with pytest.raises(MeasurementError, match="backwards"):
        rbl_margin(TIME[::-1], rbl, sense_window(), 0.78, VDD)
    with pytest.raises(MeasurementError, match="differ in length"):
        rbl_margin(TIME, rbl[:50], sense_window(), 0.78, VDD)


# CURRENT AT THE TRIP POINT

def test_current_at_interpolates_a_known_line():
    vin = np.linspace(0.0, 1.2, 121)
    current = 2e-6 + 10e-6 * vin
    assert current_at(vin, current, 0.655) == pytest.approx(8.55e-6, rel=1e-9)


def test_current_at_rejects_a_level_outside_the_sweep():
    vin = np.linspace(0.0, 1.0, 11)
    with pytest.raises(MeasurementError):
        current_at(vin, vin, 1.2)


def test_current_at_rejects_a_sweep_that_turns_back():
    vin = np.array([0.0, 0.5, 0.4, 1.0])
    with pytest.raises(MeasurementError):
        current_at(vin, vin, 0.45)
