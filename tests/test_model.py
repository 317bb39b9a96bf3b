# ----------------------------------------------------------------------------
# test_model.py: model fits, spectrum and the compiled model
# ----------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from okaref import modelbench, modelfit, trim
from okaref.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def tone(bin_, level_db=0.0, samples=modelfit.SAMPLES, phase=0.3):
    n = np.arange(samples)
    return 10 ** (level_db / 20) * np.sin(2 * np.pi * bin_ * n / samples + phase)


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_sine_codes_span_and_start():
    codes = modelfit.sine_codes()
    assert codes.size == 1000
    assert codes.min() == 0 and codes.max() == 1023
    # 511.5 rounds up, and a quarter period later the sine is near its top
    assert codes[0] == 512
    assert codes[np.argmax(np.sin(2 * np.pi * 101 * np.arange(1000) / 1000))] == 1023


def test_sine_codes_refuse_an_incoherent_test():
    with pytest.raises(MeasureError):
        modelfit.sine_codes(samples=1000, cycles=100)


def test_ideal_quantised_sine_is_near_ten_bit_limit():
    sfdr = modelfit.sfdr_dbc(modelfit.sine_codes() * 0.5e-3)
    assert 70 < sfdr < 85


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_sfdr_of_one_known_spur():
    samples = tone(101) + tone(303, -70)
    assert modelfit.sfdr_dbc(samples) == pytest.approx(70, abs=1e-6)


def test_sfdr_catches_a_doubled_spur():
    samples = tone(101) + tone(303, -70 + 20 * np.log10(2))
    assert modelfit.sfdr_dbc(samples) == pytest.approx(70 - 6.0206, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-65, -80), (-80, -65)])
def test_sfdr_takes_the_larger_spur_in_either_order(first, second):
    samples = tone(101) + tone(202, first) + tone(303, second)
    assert modelfit.sfdr_dbc(samples) == pytest.approx(65, abs=1e-6)


def test_sfdr_reaches_nyquist():
    samples = tone(101) + 10 ** (-72 / 20) * np.cos(np.pi * np.arange(1000))
    # a tone at Nyquist holds its whole power in one real bin
    assert modelfit.sfdr_dbc(samples) == pytest.approx(72 - 6.0206, abs=1e-3)


def test_spectrum_is_relative_to_the_fundamental():
    bins, levels = modelfit.spectrum_dbc(tone(101, 12) + 5.0)
    assert bins[0] == 1 and bins[-1] == 500
    assert levels[bins == 101][0] == pytest.approx(0, abs=1e-12)
    assert levels.max() == pytest.approx(0, abs=1e-12)


def test_spectrum_refuses_a_bad_input():
    with pytest.raises(MeasureError):
        modelfit.spectrum_dbc(np.zeros(1000))
    with pytest.raises(MeasureError):
        modelfit.spectrum_dbc(np.append(tone(101)[:-1], np.nan))
    with pytest.raises(MeasureError):
        modelfit.spectrum_dbc(tone(101), cycles=600)


# ----------------------------------------------------------------------------
# Settled samples
# ----------------------------------------------------------------------------

def staircase(levels, period=100e-9, edge=0.5e-9, tau=5e-9, points=50):
    """An RC response to a level that steps at each period."""
    time, value = [], []
    previous = 0.0
    for index, level in enumerate(levels):
        local = np.linspace(0, period, points, endpoint=False)
        start = previous
        value += list(level + (start - level) * np.exp(-np.maximum(local - edge, 0) / tau))
        time += list(index * period + local)
        previous = value[-1]
    return np.array(time), np.array(value)


def test_settled_samples_read_late_in_each_period():
    levels = [0.1, 0.4, 0.2, 0.5]
    time, value = staircase(levels)
    samples = modelfit.settled_samples(time, value, count=4)
    assert samples == pytest.approx(levels, abs=1e-6)


def test_settled_samples_early_in_the_period_are_not_settled():
    levels = [0.1, 0.4, 0.2, 0.5]
    time, value = staircase(levels)
    samples = modelfit.settled_samples(time, value, count=4, offset=0.02)
    assert not np.allclose(samples, levels, atol=1e-3)


def test_settled_samples_refuse_a_short_waveform():
    time, value = staircase([0.1, 0.4, 0.2])
    with pytest.raises(MeasureError):
        modelfit.settled_samples(time, value, count=4)


def test_settled_samples_refuse_time_that_does_not_increase():
    time, value = staircase([0.1, 0.4, 0.2, 0.5])
    time[10] = time[9]
    with pytest.raises(MeasureError):
        modelfit.settled_samples(time, value, count=4)


# ----------------------------------------------------------------------------
# Full-scale terms
# ----------------------------------------------------------------------------

TEMPS = np.array([85, 76.07, 67.14, 27, 0, -20, -40.0])


def test_temperature_terms_of_a_known_quadratic():
    a1, a2 = 20e-6, -0.3e-6
    full_scale = 511.5 * (1 + a1 * (TEMPS - 27) + a2 * (TEMPS - 27) ** 2)
    assert modelfit.temperature_terms(TEMPS, full_scale) == pytest.approx((a1, a2), rel=1e-9)


def test_temperature_terms_keep_their_signs():
    full_scale = 511.5 * (1 - 20e-6 * (TEMPS - 27) + 0.3e-6 * (TEMPS - 27) ** 2)
    a1, a2 = modelfit.temperature_terms(TEMPS, full_scale)
    assert a1 == pytest.approx(-20e-6, rel=1e-9) and a2 == pytest.approx(0.3e-6, rel=1e-9)


def test_temperature_terms_need_the_nominal_point():
    with pytest.raises(MeasureError):
        modelfit.temperature_terms(TEMPS[TEMPS != 27], np.full(6, 511.5))
    with pytest.raises(MeasureError):
        modelfit.temperature_terms([27, 85], [511.5, 512.0])


def test_supply_term_of_a_known_line():
    volts = np.array([3.0, 3.15, 3.3, 3.45, 3.6])
    full_scale = 511.5 * (1 + 40e-6 * (volts - 3.3))
    assert modelfit.supply_term(volts, full_scale) == pytest.approx(40e-6, rel=1e-9)
    assert modelfit.supply_term(volts[::-1], full_scale[::-1]) == pytest.approx(40e-6, rel=1e-9)


def test_supply_term_needs_the_nominal_point():
    with pytest.raises(MeasureError):
        modelfit.supply_term([3.0, 3.6], [511.0, 512.0])


# ----------------------------------------------------------------------------
# Block readings
# ----------------------------------------------------------------------------

def path_readings(weights, lsb=0.5e-3, offset=1e-6):
    """Readings along the off path of a converter with the given bit weights."""
    codes = modelfit.off_path()
    values = [offset + lsb * sum(w for bit, w in enumerate(weights) if (code >> bit) & 1) for code in codes]
    return codes, values


def test_off_path_turns_one_group_off_at_a_time():
    codes = modelfit.off_path()
    assert codes[0] == 1023 and codes[-1] == 0
    assert [a - b for a, b in zip(codes, codes[1:])] == modelfit.bit_codes()


def test_weights_of_known_bits():
    weights = [2 ** bit for bit in range(10)]
    weights[3] = 8.25
    weights[9] = 511.5
    codes, values = path_readings(weights)
    found = modelfit.weights_lsb(codes, values)
    lsb = sum(weights) / 1023
    assert found == pytest.approx([w / lsb for w in weights], rel=1e-9)


def test_path_steps_of_known_bits():
    codes, values = path_readings([2 ** bit for bit in range(10)], lsb=1.0, offset=0.0)
    top, zero, falls = modelfit.path_steps(codes, values)
    assert (top, zero) == (1023, 0)
    assert falls == modelfit.bit_codes()


def test_path_steps_refuse_a_missing_or_reordered_code():
    codes, values = path_readings([2 ** bit for bit in range(10)])
    with pytest.raises(MeasureError):
        modelfit.path_steps(codes[:-1], values[:-1])
    with pytest.raises(MeasureError):
        modelfit.path_steps(codes[::-1], values[::-1])
    with pytest.raises(MeasureError):
        modelfit.path_steps(codes, values[:-1])


def test_weights_refuse_an_inverted_span():
    codes, values = path_readings([2 ** bit for bit in range(10)])
    with pytest.raises(MeasureError):
        modelfit.weights_lsb(codes, values[::-1])


@pytest.mark.parametrize("swap", [False, True])
def test_worst_weight_error_in_either_order(swap):
    model = np.array([1.0, 2.0, 4.0, 8.0])
    block = np.array([1.01, 2.0, 4.05, 8.0])
    if swap:
        model, block = model[::-1], block[::-1]
    worst, bit = modelfit.worst_weight_error(model, block)
    assert worst == pytest.approx(0.05, abs=1e-12)
    assert bit == (1 if swap else 2)


def test_network_of_a_known_ladder():
    rl, ratio = 78.0, 31.9
    currents = np.array([6.4e-6 * 2 ** k for k in range(5)] * 2) * (1 + 0.01 * np.arange(10))
    outputs = np.concatenate([rl * currents[:5], rl * ratio * currents[5:]])
    assert modelfit.network(currents, outputs) == pytest.approx((rl, ratio), rel=1e-12)


def test_network_refuses_a_dead_group():
    currents = np.full(10, 6.4e-6)
    currents[7] = 0
    with pytest.raises(MeasureError):
        modelfit.network(currents, np.full(10, 0.5e-3))


def test_output_resistance_of_a_known_slope():
    assert modelfit.output_resistance([0, 10e-6], [0.5, 0.525]) == pytest.approx(2500)
    with pytest.raises(MeasureError):
        modelfit.output_resistance([10e-6, 10e-6], [0.5, 0.525])


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def test_model_codes_file():
    sweep = modelbench.read_model_codes(CASES / "model_codes.txt")
    top, zero, _ = modelfit.path_steps(sweep["codes"], sweep["outp"])
    assert top - zero == pytest.approx(0.5115)
    assert modelfit.weights_lsb(sweep["codes"], sweep["outp"]) == pytest.approx(modelfit.bit_codes())
    assert modelfit.weights_lsb(sweep["codes"], -sweep["outn"]) == pytest.approx(modelfit.bit_codes())


def test_model_codes_file_garbled_or_missing():
    with pytest.raises(MeasureError):
        modelbench.read_model_codes(CASES / "model_codes_garbled.txt")
    with pytest.raises(MeasureError):
        modelbench.read_model_codes(CASES / "no_such_file.txt")


def test_macro_file_that_ends_early(tmp_path):
    path = tmp_path / "macro.txt"
    time = np.linspace(0, 1e-6, 101)
    path.write_text("".join(f"{t:.6e} 0.5 {t:.6e} 0.0\n" for t in time))
    assert modelbench.read_macro(path, 0.5e-6, 1e-6) == pytest.approx((0.5, 0.0, 0.0))
    with pytest.raises(MeasureError):
        modelbench.read_macro(path, 0.5e-6, 2e-6)


# ----------------------------------------------------------------------------
# Compiled model
# ----------------------------------------------------------------------------

def run_model(folder, code, trims=trim.MIDDLE, card="", temp=27, vdd=3.3, vddd=1.2, test_ua=0):
    """The compiled model's outputs at one code, in volts."""
    osdi = folder / "okaref.osdi"
    if not osdi.exists():
        subprocess.run(["openvaf", str(ROOT / "model" / "okaref.va"), "-o", str(osdi)],
                       check=True, capture_output=True)
    lines = [f"VC{bit} code{bit} 0 {vddd * ((code >> bit) & 1)}" for bit in range(10)]
    lines += [f"VR0{bit} tr0_{bit} 0 {vddd * ((trims[0] >> bit) & 1)}" for bit in range(4)]
    lines += [f"VR12{bit} tr12_{bit} 0 {vddd * ((trims[1] >> bit) & 1)}" for bit in range(5)]
    deck = f"""* model test
{modelbench.INSTANCE}
.model okaref_model okaref_model {card}
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
ITP 0 outp {test_ua}u
ITN 0 outn {test_ua}u
{chr(10).join(lines)}
.temp {temp}
.control
set numdgt=12
pre_osdi {osdi}
op
print v(outp) v(outn)
.endc
.end
"""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("v(outp)", "v(outn)") and words[1] == "=":
            values[words[0]] = float(words[2])
    assert set(values) == {"v(outp)", "v(outn)"}, result.stdout
    return values["v(outp)"], values["v(outn)"]


@pytest.fixture(scope="module")
def model_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("model")


@pytest.mark.parametrize("code", [0, 1, 31, 32, 511, 512, 1000, 1023])
def test_default_model_is_the_ideal_part(model_folder, code):
    outp, outn = run_model(model_folder, code)
    assert outp == pytest.approx(code * 0.5e-3, abs=1e-9)
    assert outn == pytest.approx((1023 - code) * 0.5e-3, abs=1e-9)


def test_default_model_output_resistance(model_folder):
    outp, outn = run_model(model_folder, 100, test_ua=10)
    assert outp - 100 * 0.5e-3 == pytest.approx(25e-3, rel=1e-6)
    assert outn - 923 * 0.5e-3 == pytest.approx(25e-3, rel=1e-6)


@pytest.mark.parametrize("vddd", [1.08, 1.32])
def test_model_reads_logic_against_half_vddd(model_folder, vddd):
    outp, _ = run_model(model_folder, 1023, vddd=vddd)
    assert outp == pytest.approx(0.5115, abs=1e-9)


@pytest.mark.parametrize("trims", [(0, 16), (8, 31), (0, 0), (15, 31), (3, 27)])
def test_model_trim_follows_the_trim_procedure(model_folder, trims):
    """The model's trim factor against trim.predict with the model's own default C, A and B."""
    text = (ROOT / "model" / "okaref.va").read_text()
    terms = [float(text.split(f"parameter real trim_{name} =")[1].split(";")[0]) for name in "cab"]
    fit = (trim.COLD_C, tuple(terms))
    expected = 0.5115 * trim.predict(fit, *trims) / trim.predict(fit, *trim.MIDDLE)
    outp, _ = run_model(model_folder, 1023, trims=trims)
    assert outp == pytest.approx(expected, rel=1e-6)
    assert abs(outp - 0.5115) > 1e-3


def test_model_temperature_and_supply_terms(model_folder):
    card = "a1=20e-6 a2=-0.3e-6 s1=50e-6"
    outp, _ = run_model(model_folder, 1023, card=card, temp=85, vdd=3.6)
    expected = 0.5115 * (1 + 20e-6 * 58 - 0.3e-6 * 58 ** 2) * (1 + 50e-6 * 0.3)
    assert outp == pytest.approx(expected, rel=1e-9)
    cold, _ = run_model(model_folder, 1023, card=card, temp=-40, vdd=3.0)
    assert cold == pytest.approx(0.5115 * (1 - 20e-6 * 67 - 0.3e-6 * 67 ** 2) * (1 - 50e-6 * 0.3), rel=1e-9)


def test_default_model_sine_holds_the_quantised_codes(tmp_path):
    samples = modelbench.model_sine(tmp_path, {}, 3.3, 1.2)
    assert samples / 0.5e-3 == pytest.approx(modelfit.sine_codes(), abs=1e-6)
    assert modelfit.sfdr_dbc(samples) == pytest.approx(modelfit.sfdr_dbc(modelfit.sine_codes()), abs=1e-6)
