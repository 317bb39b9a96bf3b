# ----------------------------------------------------------------------------
# measure.py: figures of the Okaref benches
# ----------------------------------------------------------------------------
"""Measurements on waveforms and operating points written by the benches.

Every function raises MeasureError when its input cannot give a figure, so
a bench that produced no usable data fails instead of printing a value.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

LSB_V = 0.5e-3
CODES = 1024
FULL_SCALE_V = 511.5e-3
UNTRIMMED_WINDOW = 0.05


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path, columns):
    """Read an ngspice wrdata file as an array of the given column count."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number row") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")
    return data


def read_waves(path, names):
    """Read wrdata output of several vectors on one time axis: time, then one value each."""
    data = read_columns(path, 2 * len(names))
    time = data[:, 0]
    for index in range(1, len(names)):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: vectors on different time axes")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Transfer: end-point error
# ----------------------------------------------------------------------------

def span_excess_lsb(span_v):
    """LSBs by which a span lies outside the untrimmed window around 511.5 mV."""
    if not math.isfinite(span_v):
        raise MeasureError("span is not finite")
    excess = abs(abs(span_v) - FULL_SCALE_V) - UNTRIMMED_WINDOW * FULL_SCALE_V
    return max(0.0, excess) / LSB_V


def endpoint_error_lsb(codes, volts):
    """Worst deviation from the line through codes 0 and 1023, plus the span's excess.

    codes and volts are the settled values of one output. The LSB is the
    measured span over 1023, so outn, which falls with code, is judged alike.
    """
    codes = np.asarray(codes, dtype=int)
    volts = np.asarray(volts, dtype=float)
    if codes.shape != volts.shape or codes.size < 3:
        raise MeasureError("need at least three settled codes")
    if not np.all(np.isfinite(volts)):
        raise MeasureError("a settled value is not finite")
    if np.any((codes < 0) | (codes >= CODES)):
        raise MeasureError("a code is out of range")
    if 0 not in codes or CODES - 1 not in codes:
        raise MeasureError("codes 0 and 1023 are both needed for the end points")
    low = volts[codes == 0].mean()
    high = volts[codes == CODES - 1].mean()
    span = high - low
    if abs(span) < LSB_V:
        return CODES + span_excess_lsb(span)
    lsb = span / (CODES - 1)
    line = low + codes * lsb
    error = np.max(np.abs(volts - line)) / abs(lsb)
    return float(error + span_excess_lsb(span))


def settled_samples(time, volts, edges, settle_s):
    """Value of a waveform just before each next edge, once settle_s has passed."""
    values = []
    for index, edge in enumerate(edges):
        end = edges[index + 1] if index + 1 < len(edges) else time[-1]
        sample = end - 0.02 * (end - edge)
        if sample - edge < settle_s or sample > time[-1] or edge < time[0]:
            raise MeasureError(f"no settled sample after the edge at {edge:g} s")
        values.append(np.interp(sample, time, volts))
    return np.array(values)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, volts, edge, end, tolerance):
    """Time from edge until the waveform stays within tolerance of its value at end."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if not (time[0] <= edge < end <= time[-1]):
        raise MeasureError("the edge and end of the window are not inside the record")
    window = (time >= edge) & (time <= end)
    t = time[window]
    v = volts[window]
    if t.size < 10:
        raise MeasureError("too few points in the settling window")
    final = np.interp(end, time, volts)
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= t.size:
        raise MeasureError("the waveform has not settled by the end of the window")
    # interpolate the crossing back into the band
    t0, t1 = t[last], t[last + 1]
    e0, e1 = abs(v[last] - final) - tolerance, abs(v[last + 1] - final) - tolerance
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - edge)


def glitch(time, volts, edge, period, final_at):
    """Peak error and glitch impulse of one code change against its final value.

    The impulse is the area of the absolute error over one code period from
    the edge, so lobes of opposite sign add. The final value is read at
    final_at, once the output has settled.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    end = edge + period
    if not (time[0] <= edge < end <= final_at <= time[-1]):
        raise MeasureError("the glitch window and final value are not inside the record")
    final = np.interp(final_at, time, volts)
    inner = time[(time > edge) & (time < end)]
    if inner.size < 10:
        raise MeasureError("too few points in the glitch window")
    t = np.concatenate(([edge], inner, [end]))
    error = np.interp(t, time, volts) - final
    left, right, step = error[:-1], error[1:], np.diff(t)
    same = np.sign(left) * np.sign(right) >= 0
    span = np.abs(left) + np.abs(right)
    # a segment that crosses the final value holds two triangles
    crossing = (left ** 2 + right ** 2) / np.where(same, 1.0, span)
    area = np.where(same, (np.abs(left) + np.abs(right)) / 2, crossing / 2) * step
    return float(np.max(np.abs(error))), float(np.sum(area))


# ----------------------------------------------------------------------------
# Linearity from bit weights
# ----------------------------------------------------------------------------

def transfer_from_weights(zero, weights):
    """Output of every code from the output at code 0 and the ten bit weights."""
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (10,) or not np.all(np.isfinite(weights)) or not math.isfinite(zero):
        raise MeasureError("need the zero output and ten finite bit weights")
    codes = np.arange(CODES)
    bits = (codes[:, None] >> np.arange(10)) & 1
    return zero + bits @ weights


def dnl_inl(volts):
    """DNL and end-point INL in LSB of a 1024-code transfer, with the measured LSB."""
    volts = np.asarray(volts, dtype=float)
    if volts.shape != (CODES,) or not np.all(np.isfinite(volts)):
        raise MeasureError("need 1024 finite code values")
    span = volts[-1] - volts[0]
    if span <= 0:
        raise MeasureError("the transfer does not rise from code 0 to 1023")
    lsb = span / (CODES - 1)
    steps = np.diff(volts) / lsb
    dnl = steps - 1.0
    inl = (volts - (volts[0] + np.arange(CODES) * lsb)) / lsb
    return dnl, inl


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(freq, gain):
    """Phase margin in degrees of a loop gain T(f) that is positive at low frequency.

    gain is complex, with T = -(returned / injected), so a stable loop starts
    at 0 degrees and the margin is 180 degrees plus the phase where |T| = 1.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.shape != gain.shape or not np.all(np.isfinite(gain)):
        raise MeasureError("need a finite loop gain at three or more frequencies")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not increase")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if abs(np.angle(gain[0], deg=True)) > 45:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain does not cross one")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180.0 + math.degrees(crossing)), float(
        freq[index - 1] * (freq[index] / freq[index - 1]) ** fraction)


def middlebrook(tv, ti):
    """Loop gain from Middlebrook's voltage and current return ratios."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_time(time, full_scale, ramp_end, tolerance=0.5e-3):
    """Time from the end of the supply ramp until full scale stays within tolerance.

    A final full scale outside the untrimmed window means the reference did
    not start, and the figure is then the whole run length after the ramp.
    """
    time = np.asarray(time, dtype=float)
    full_scale = np.asarray(full_scale, dtype=float)
    if not (time[0] <= ramp_end < time[-1]):
        raise MeasureError("the ramp does not end inside the record")
    final = full_scale[-1]
    if span_excess_lsb(final) > 0:
        return float(time[-1] - ramp_end)
    return settle_time(time, full_scale, ramp_end, time[-1], tolerance)


# ----------------------------------------------------------------------------
# Bench posts
# ----------------------------------------------------------------------------

def post(bench, filename, evaluate, digits=4):
    """Run a bench post in $SIGNOFF_DIR and print its figures as name = value."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = evaluate(folder / filename)
    except MeasureError as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}f}")
