# ----------------------------------------------------------------------------
# test_modelrecords.py: figures of the model records
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from okaref import modelbench, modelfit, modelrecords, trimbench
from okaref.measure import MeasureError

CASES = Path(__file__).parent / "cases"
LSB = 0.5e-3
IDEAL_WEIGHTS = [2.0 ** bit for bit in range(10)]


def ramp(steps=None):
    """A 1024-code transfer in volts whose step into each given code is widened by the given LSB."""
    widths = np.ones(1023)
    for code, extra in (steps or {}).items():
        widths[code - 1] += extra
    return np.concatenate([[0.0], np.cumsum(widths)]) * LSB


def tone(bin_, level_db=0.0, samples=modelrecords.LONG_SAMPLES, phase=0.3):
    n = np.arange(samples)
    return 10 ** (level_db / 20) * np.sin(2 * np.pi * bin_ * n / samples + phase)


# ----------------------------------------------------------------------------
# Linearity
# ----------------------------------------------------------------------------

def test_ideal_ramp_has_no_dnl_or_inl():
    figures = modelrecords.linearity_figures(ramp(), IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["weights_dnl_difference_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["block_inl_difference_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_uv"] == pytest.approx(500, rel=1e-12)


def test_one_wide_code():
    # the narrow steps after it keep the span, so the LSB stays 0.5 mV
    figures = modelrecords.linearity_figures(ramp({300: 0.4, 700: -0.2, 900: -0.2}), IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["dnl_worst_code"] == 300
    assert figures["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["lsb_uv"] == pytest.approx(500, rel=1e-12)


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_worst_dnl_in_either_order(wide, narrow):
    figures = modelrecords.linearity_figures(ramp({wide: 0.4, narrow: -0.3, 900: -0.1}), IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert figures["dnl_worst_code"] == wide


@pytest.mark.parametrize("wide, narrow", [(300, 700), (700, 300)])
def test_worst_dnl_keeps_a_narrow_code(wide, narrow):
    figures = modelrecords.linearity_figures(ramp({wide: 0.3, narrow: -0.45, 900: 0.15}), IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] == pytest.approx(0.45, abs=1e-9)
    assert figures["dnl_worst_code"] == narrow


def test_inl_follows_the_order_of_the_steps():
    rising = modelrecords.linearity_figures(ramp({300: 0.4, 700: -0.3, 900: -0.1}), IDEAL_WEIGHTS)
    falling = modelrecords.linearity_figures(ramp({700: 0.4, 300: -0.3, 900: -0.1}), IDEAL_WEIGHTS)
    assert rising["inl_lsb"] == pytest.approx(0.4, abs=1e-9)
    assert falling["inl_lsb"] == pytest.approx(0.3, abs=1e-9)


def test_bit_weights_miss_an_error_off_the_bit_codes():
    volts = ramp({5: 0.2, 6: -0.2})
    figures = modelrecords.linearity_figures(volts, IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["weights_dnl_difference_lsb"] == pytest.approx(0.2, abs=1e-9)
    assert figures["weights_inl_difference_lsb"] == pytest.approx(0.2, abs=1e-9)


def test_binary_transfer_agrees_with_its_own_weights():
    weights = np.array(IDEAL_WEIGHTS) * (1 + 0.01 * np.sin(np.arange(10)))
    volts = modelrecords.measure.transfer_from_weights(0.0, weights * LSB)
    figures = modelrecords.linearity_figures(volts, IDEAL_WEIGHTS)
    assert figures["dnl_lsb"] > 0.1
    assert figures["weights_dnl_difference_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["block_dnl_difference_lsb"] == pytest.approx(figures["dnl_lsb"], abs=1e-9)


def test_linearity_refuses_a_short_or_falling_record():
    with pytest.raises(MeasureError):
        modelrecords.linearity_figures(ramp()[:-1], IDEAL_WEIGHTS)
    with pytest.raises(MeasureError):
        modelrecords.linearity_figures(ramp()[::-1], IDEAL_WEIGHTS)
    with pytest.raises(MeasureError):
        modelrecords.linearity_figures(ramp(), IDEAL_WEIGHTS[:-1])


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order, expected", [(2, 1654), (3, 2481), (4, 3308), (5, 4057)])
def test_harmonic_bins_fold_at_nyquist(order, expected):
    assert modelrecords.harmonic_bin(order, 827, 8192) == expected


def test_spectrum_of_a_known_third_harmonic():
    samples = tone(827) + tone(2481, -70) + tone(1654, -80) + tone(4057, -75)
    figures = modelrecords.spectrum_figures(samples)
    assert figures["sfdr_dbc"] == pytest.approx(70, abs=1e-6)
    assert figures["hd3_dbc"] == pytest.approx(-70, abs=1e-6)
    assert figures["hd2_dbc"] == pytest.approx(-80, abs=1e-6)
    assert figures["hd5_dbc"] == pytest.approx(-75, abs=1e-6)
    assert figures["spur_mhz"] == pytest.approx(2481 * 10 / 8192, rel=1e-12)
    assert figures["signal_mhz"] == pytest.approx(1.0095, abs=1e-4)


@pytest.mark.parametrize("second, third", [(-65, -80), (-80, -65)])
def test_largest_spur_in_either_order(second, third):
    figures = modelrecords.spectrum_figures(tone(827) + tone(1654, second) + tone(2481, third))
    assert figures["sfdr_dbc"] == pytest.approx(65, abs=1e-6)
    assert figures["spur_mhz"] == pytest.approx((1654 if second > third else 2481) * 10 / 8192, rel=1e-12)


def test_ideal_long_sine_is_near_ten_bit_limit():
    codes = modelfit.sine_codes(modelrecords.LONG_SAMPLES, modelrecords.LONG_CYCLES)
    assert 75 < modelrecords.spectrum_figures(codes * LSB)["sfdr_dbc"] < 90


def test_spectrum_refuses_a_harmonic_on_dc():
    with pytest.raises(MeasureError):
        modelrecords.spectrum_figures(tone(4, samples=16), cycles=4)


def test_spectrum_file(tmp_path):
    samples = tone(827) + tone(2481, -70)
    modelbench.write_spectrum(tmp_path / "spectrum.txt", samples, modelrecords.LONG_CYCLES)
    data = np.loadtxt(tmp_path / "spectrum.txt")
    assert data.shape == (4096, 2)
    assert data[np.argmax(data[:, 1]), 0] == pytest.approx(827 * 10e6 / 8192, rel=1e-5)
    third = np.argmin(np.abs(data[:, 0] - 2481 * 10e6 / 8192))
    assert data[third, 1] == pytest.approx(-70, abs=1e-3)


# ----------------------------------------------------------------------------
# Record files
# ----------------------------------------------------------------------------

def test_record_is_read_late_in_each_period():
    assert modelbench.read_clocked(CASES / "model_record.txt", 4) == pytest.approx(
        [0.0, 0.5e-3, 1.5e-3, 1.0e-3], abs=1e-9)


def test_record_garbled_missing_or_short():
    with pytest.raises(MeasureError):
        modelbench.read_clocked(CASES / "model_record_garbled.txt", 4)
    with pytest.raises(MeasureError):
        modelbench.read_clocked(CASES / "no_such_file.txt", 4)
    with pytest.raises(MeasureError):
        modelbench.read_clocked(CASES / "model_record.txt", 5)


def test_unknown_record_fails():
    with pytest.raises(trimbench.BenchError):
        modelrecords.main(["modelrecords", "spectra"])


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

def test_default_model_ramp_is_ideal(tmp_path):
    assert modelbench.OSDI.is_file(), "run make model"
    figures = modelrecords.linearity(tmp_path, {"weights": IDEAL_WEIGHTS}, {}, 3.3, 1.2)
    assert figures["dnl_lsb"] < 1e-6 and figures["inl_lsb"] < 1e-6
    assert figures["lsb_uv"] == pytest.approx(500, rel=1e-9)
    codes = np.loadtxt(tmp_path / "codes.txt")
    assert codes[:, 1] / LSB == pytest.approx(np.arange(1024), abs=1e-6)
