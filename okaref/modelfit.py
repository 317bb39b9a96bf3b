# ----------------------------------------------------------------------------
# modelfit.py: model parameters, weights and spectrum from bench data
# ----------------------------------------------------------------------------
"""Fits and figures of the model bench.

Every function raises measure.MeasureError when its input cannot give a
figure, so that the bench fails instead of printing a value.
"""

import math

import numpy as np

from okaref.measure import MeasureError

BITS = 10
CODES = 2 ** BITS
GROUPS = 5
NOMINAL_C = 27.0
NOMINAL_VDD = 3.3

# sine test: 101 cycles in 1000 samples at 10 MS/s
SAMPLE_RATE = 10e6
SAMPLES = 1000
CYCLES = 101


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} is empty or not finite")
    return array


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def group_names():
    """Model names of the groups, in code bit order (code0 = i_lo0, code5 = i_hi0)."""
    return [f"lo{k}" for k in range(GROUPS)] + [f"hi{k}" for k in range(GROUPS)]


def bit_codes():
    """The codes with one bit set, LSB first."""
    return [1 << bit for bit in range(BITS)]


def sine_codes(samples=SAMPLES, cycles=CYCLES, bits=BITS):
    """A full-scale sine of cycles periods in samples points, quantised to bits."""
    if samples <= 0 or cycles <= 0 or 2 * cycles >= samples or math.gcd(samples, cycles) != 1:
        raise MeasureError(f"{cycles} cycles in {samples} samples is not a coherent test")
    middle = (2 ** bits - 1) / 2
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.floor(middle + middle * np.sin(phase) + 0.5).astype(int)


# ----------------------------------------------------------------------------
# Block readings
# ----------------------------------------------------------------------------

def off_path():
    """Codes from 1023 to 0 that turn the groups off one at a time, LSB first."""
    codes = [CODES - 1]
    for code in bit_codes():
        codes.append(codes[-1] - code)
    return codes


def path_steps(codes, values):
    """The fall of a reading as each group turns off along off_path(), by bit.

    Returns (value at 1023, value at 0, falls). Codes other than the path
    fail.
    """
    codes = [int(round(code)) for code in _finite(codes, "codes")]
    values = _finite(values, "readings")
    if codes != off_path() or len(values) != len(codes):
        raise MeasureError(f"the readings are not on the path {off_path()}")
    return float(values[0]), float(values[-1]), [float(values[k] - values[k + 1]) for k in range(BITS)]


def weights_lsb(codes, values):
    """Each bit's weight in LSB of the line from code 0 to 1023, from readings along the path."""
    top, zero, falls = path_steps(codes, values)
    lsb = (top - zero) / (CODES - 1)
    if not math.isfinite(lsb) or lsb <= 0:
        raise MeasureError(f"full scale {top} does not lie above zero scale {zero}")
    return [fall / lsb for fall in falls]


def worst_weight_error(model, block):
    """The largest weight difference in LSB, and the bit where it lies."""
    model = _finite(model, "model weights")
    block = _finite(block, "block weights")
    if model.shape != block.shape:
        raise MeasureError("weight lists differ in length")
    errors = np.abs(model - block)
    worst = int(np.argmax(errors))
    return float(errors[worst]), worst


def network(group_currents, outputs):
    """rl and ratio of one network from each group's current and output.

    rl is the output over the current for the lower groups and ratio the
    output over the current over rl for the upper groups, each the mean of
    its five groups.
    """
    currents = _finite(group_currents, "group currents")
    outputs = _finite(outputs, "outputs")
    if currents.shape != (2 * GROUPS,) or outputs.shape != (2 * GROUPS,):
        raise MeasureError(f"expected {2 * GROUPS} groups")
    if np.any(currents <= 0):
        raise MeasureError("a group current is not positive")
    rl = float(np.mean(outputs[:GROUPS] / currents[:GROUPS]))
    ratio = float(np.mean(outputs[GROUPS:] / currents[GROUPS:])) / rl
    return rl, ratio


def output_resistance(currents, volts):
    """Slope of output voltage over test current."""
    currents = _finite(currents, "test currents")
    volts = _finite(volts, "output voltages")
    if currents.shape != volts.shape or np.ptp(currents) == 0:
        raise MeasureError("the test current does not change")
    return float(np.polyfit(currents, volts, 1)[0])


# ----------------------------------------------------------------------------
# Full-scale terms
# ----------------------------------------------------------------------------

def _at(axis, values, point, what):
    found = np.nonzero(np.isclose(axis, point, rtol=0, atol=1e-6))[0]
    if found.size == 0:
        raise MeasureError(f"{what} holds no point at {point}")
    value = values[found[0]]
    if value <= 0:
        raise MeasureError(f"{what} is not positive at {point}")
    return value


def relative_terms(axis, full_scale, nominal, powers, what):
    """Terms c_k of FS(x) = FS(nominal) (1 + sum c_k dx^k) over powers k, by least squares."""
    axis = _finite(axis, f"the {what}'s points")
    full_scale = _finite(full_scale, "full scale")
    if axis.shape != full_scale.shape or np.unique(axis).size <= len(powers):
        raise MeasureError(f"the {what} needs {len(powers) + 1} points or more")
    reference = _at(axis, full_scale, nominal, f"the {what}")
    delta = axis - nominal
    matrix = np.column_stack([delta ** power for power in powers])
    terms, *_ = np.linalg.lstsq(matrix, full_scale / reference - 1, rcond=None)
    return [float(term) for term in terms]


def temperature_terms(temps, full_scale, nominal=NOMINAL_C):
    """a1 and a2 of FS(T) = FS(nominal) (1 + a1 dT + a2 dT^2)."""
    a1, a2 = relative_terms(temps, full_scale, nominal, (1, 2), "temperature sweep")
    return a1, a2


def supply_term(volts, full_scale, nominal=NOMINAL_VDD):
    """s1 of FS(V) = FS(nominal) (1 + s1 dV)."""
    (s1,) = relative_terms(volts, full_scale, nominal, (1,), "supply sweep")
    return s1


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def settled_samples(time, values, count=SAMPLES, period=1 / SAMPLE_RATE, offset=0.9):
    """The output at offset x period into each of count periods."""
    time = _finite(time, "time")
    values = _finite(values, "output")
    if time.shape != values.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform's time does not increase")
    if not 0 < offset < 1:
        raise MeasureError(f"offset {offset} is not inside a period")
    at = (np.arange(count) + offset) * period
    if at[0] < time[0] or at[-1] > time[-1]:
        raise MeasureError(f"the waveform spans {time[0]:g} to {time[-1]:g} s, not {count} periods")
    return np.interp(at, time, values)


def spectrum_dbc(samples, cycles=CYCLES):
    """Level of every bin from 1 to Nyquist in dB against the fundamental at bin cycles."""
    samples = _finite(samples, "samples")
    count = samples.size
    if count < 8 or not 0 < cycles < count // 2:
        raise MeasureError(f"bin {cycles} is not inside the spectrum of {count} samples")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if power[cycles] <= 0:
        raise MeasureError("the fundamental is empty")
    levels = 10 * np.log10(np.maximum(power[1:], 1e-300) / power[cycles])
    return np.arange(1, power.size), levels


def sfdr_dbc(samples, cycles=CYCLES):
    """Fundamental over the largest other bin up to Nyquist, in dB."""
    bins, levels = spectrum_dbc(samples, cycles)
    others = levels[bins != cycles]
    return float(-others.max())
