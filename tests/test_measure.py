# ----------------------------------------------------------------------------
# test_measure.py: known answers for the bench measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from okaref import measure
from okaref.measure import MeasureError

LSB = 0.5e-3


def ideal(codes):
    return np.asarray(codes) * LSB


# ----------------------------------------------------------------------------
# End-point error
# ----------------------------------------------------------------------------

def test_endpoint_ideal_is_zero():
    codes = np.array([0, 1, 31, 32, 511, 512, 1023])
    assert measure.endpoint_error_lsb(codes, ideal(codes)) == pytest.approx(0, abs=1e-9)


def test_endpoint_known_bump():
    codes = np.array([0, 100, 512, 1023])
    volts = ideal(codes)
    volts[2] += 0.75 * LSB
    assert measure.endpoint_error_lsb(codes, volts) == pytest.approx(0.75, rel=1e-3)


def test_endpoint_bump_of_either_sign():
    codes = np.array([0, 100, 512, 1023])
    up = ideal(codes)
    down = ideal(codes)
    up[1] += 0.4 * LSB
    down[2] -= 0.6 * LSB
    assert measure.endpoint_error_lsb(codes, up) == pytest.approx(0.4, rel=1e-3)
    assert measure.endpoint_error_lsb(codes, down) == pytest.approx(0.6, rel=1e-3)


def test_endpoint_falling_output():
    codes = np.array([0, 31, 32, 1023])
    volts = 511.5e-3 - ideal(codes)
    volts[1] += 0.3 * LSB
    assert measure.endpoint_error_lsb(codes, volts) == pytest.approx(0.3, rel=1e-2)


def test_endpoint_flat_trace_fails():
    codes = np.array([0, 512, 1023])
    assert measure.endpoint_error_lsb(codes, np.full(3, 1e-6)) > 1000


def test_endpoint_half_span_fails():
    codes = np.array([0, 512, 1023])
    figure = measure.endpoint_error_lsb(codes, ideal(codes) / 2)
    assert figure == pytest.approx((511.5e-3 / 2 - 0.05 * 511.5e-3) / LSB, rel=1e-6)
    assert figure > 400


def test_span_within_window_adds_nothing():
    assert measure.span_excess_lsb(511.5e-3 * 1.04) == 0
    assert measure.span_excess_lsb(511.5e-3 * 0.96) == 0
    assert measure.span_excess_lsb(511.5e-3 * 1.06) == pytest.approx(0.01 * 511.5e-3 / LSB)


def test_endpoint_needs_both_ends():
    with pytest.raises(MeasureError):
        measure.endpoint_error_lsb([1, 2, 1023], ideal([1, 2, 1023]))
    with pytest.raises(MeasureError):
        measure.endpoint_error_lsb([0, 2, 1023], [0, float("nan"), 0.5])


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_time_of_exponential():
    time = np.linspace(0, 200e-9, 20001)
    tau = 8e-9
    volts = 0.5115 * (1 - np.exp(-np.clip(time - 10e-9, 0, None) / tau))
    expected = tau * math.log(0.5115 / 0.25e-3)
    assert measure.settle_time(time, volts, 10e-9, 200e-9, 0.25e-3) == pytest.approx(expected, rel=1e-3)


def test_settle_time_falling_and_rising_alike():
    time = np.linspace(0, 200e-9, 20001)
    rise = 0.5 * (1 - np.exp(-time / 5e-9))
    fall = 0.5 * np.exp(-time / 10e-9)
    t_rise = measure.settle_time(time, rise, 0.0, 200e-9, 0.25e-3)
    t_fall = measure.settle_time(time, fall, 0.0, 200e-9, 0.25e-3)
    assert t_fall == pytest.approx(2 * t_rise, rel=1e-3)


def test_settle_time_counts_late_excursion():
    time = np.linspace(0, 200e-9, 20001)
    volts = np.where(time > 5e-9, 0.5, 0.0)
    volts = volts + np.where((time > 60e-9) & (time < 61e-9), 1e-3, 0.0)
    assert measure.settle_time(time, volts, 0.0, 200e-9, 0.25e-3) == pytest.approx(61e-9, abs=0.1e-9)


def test_settle_time_window_outside_record_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 50e-9, 150e-9, 1e-3)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_dnl_of_ideal_weights_is_zero():
    volts = measure.transfer_from_weights(0.0, LSB * 2.0 ** np.arange(10))
    dnl, inl = measure.dnl_inl(volts)
    assert np.max(np.abs(dnl)) == pytest.approx(0, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0, abs=1e-9)


def test_dnl_of_heavy_msb():
    weights = LSB * 2.0 ** np.arange(10)
    weights[9] += 0.8 * LSB
    dnl, _ = measure.dnl_inl(measure.transfer_from_weights(0.0, weights))
    lsb = (weights.sum()) / 1023
    assert dnl[511] == pytest.approx((weights[9] - weights[:9].sum()) / lsb - 1, rel=1e-9)
    assert dnl[511] > 0.7
    weights[9] -= 1.6 * LSB
    dnl, _ = measure.dnl_inl(measure.transfer_from_weights(0.0, weights))
    assert dnl[511] < -0.7


def test_inl_is_end_point():
    weights = LSB * 2.0 ** np.arange(10)
    weights[5] += 0.5 * LSB
    _, inl = measure.dnl_inl(measure.transfer_from_weights(0.0, weights))
    assert inl[0] == pytest.approx(0, abs=1e-12)
    assert inl[-1] == pytest.approx(0, abs=1e-12)
    assert np.max(np.abs(inl)) == pytest.approx(0.5 * (1 - 32 / 1023), rel=0.05)


def test_dnl_needs_rising_transfer():
    with pytest.raises(MeasureError):
        measure.dnl_inl(np.zeros(1024))
    with pytest.raises(MeasureError):
        measure.transfer_from_weights(0.0, np.ones(9))


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole(freq, dc, p1, p2):
    s = 1j * freq
    return dc / ((1 + s / p1) * (1 + s / p2))


def test_phase_margin_two_pole():
    freq = np.logspace(0, 8, 4001)
    gain = two_pole(freq, 1000.0, 1e3, 1e6)
    margin, crossing = measure.phase_margin(freq, gain)
    # |T| = 1 near 786 kHz, where the second pole takes 38 degrees
    expected_f = 786e3
    assert crossing == pytest.approx(expected_f, rel=0.02)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_orders_two_loops():
    freq = np.logspace(0, 8, 4001)
    wide, _ = measure.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 1e7))
    narrow, _ = measure.phase_margin(freq, two_pole(freq, 1000.0, 1e3, 3e5))
    assert wide > 80 > 60 > narrow


def test_phase_margin_refuses_inverted_loop():
    freq = np.logspace(0, 8, 401)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000.0, 1e3, 1e6))


def test_middlebrook_recovers_loop_gain():
    # source and load impedances at the injection point in ratio r
    for loop in (100.0 + 0j, 3.0 - 4.0j):
        for ratio in (0.1, 1.0, 10.0):
            tv = loop * (1 + ratio) + ratio
            ti = loop * (1 + 1 / ratio) + 1 / ratio
            assert measure.middlebrook(tv, ti) == pytest.approx(loop)
            assert abs(tv - loop) > 0.05 * abs(loop)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_startup_time_known():
    time = np.linspace(0, 60e-6, 6001)
    full = 0.5115 * (1 - np.exp(-np.clip(time - 10e-6, 0, None) / 2e-6))
    expected = 2e-6 * math.log(0.5115 / 0.5e-3)
    assert measure.startup_time(time, full, 10e-6) == pytest.approx(expected, rel=1e-2)


def test_startup_dead_reference_fails():
    time = np.linspace(0, 60e-6, 601)
    assert measure.startup_time(time, np.zeros_like(time), 10e-6) == pytest.approx(50e-6)
    assert measure.startup_time(time, np.full_like(time, 0.25), 10e-6) == pytest.approx(50e-6)


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_read_waves(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n2e-9 5 2e-9 6\n")
    time, waves = measure.read_waves(path, ["a", "b"])
    assert list(waves["b"]) == [2, 4, 6]


def test_read_waves_garbled(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(MeasureError):
        measure.read_waves(path, ["a", "b"])
    with pytest.raises(MeasureError):
        measure.read_waves(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0\n")
    with pytest.raises(MeasureError):
        measure.read_waves(path, ["a", "b"])
