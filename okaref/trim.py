# ----------------------------------------------------------------------------
# trim.py: production trim of full scale and drift
# ----------------------------------------------------------------------------
"""Two-temperature trim of trim_r0 and trim_r12.

The Banba core forces the selected R0 tap to VBE1, so Q2's current flows
through R0(i), the segments below the tap, and on through Ra(i), those
above it, into x, from where R2 returns VBE1 + I2 Ra to ground. With
R1 = R2 = R(j) the branch currents give I1 = k I2, where k = 1 + Ra / R, and
full scale is

    FS = C + A [k ln(N k) / (ln(N) R0) + ln(P / Pm) / (ln(N) R)] + B / R

where P is the first term in the bracket, Pm its value at the middle codes
and N = 8 the emitter ratio of Q2 to Q1. A carries VT ln N and B carries
VBE1 at the middle codes; the logarithm beside B is the shift of VBE1 with
Q1's current, and C takes up the amplifier offset. R(j) counts the on
resistance of each closed bypass switch. Three readings at each tester
temperature (the middle codes, a probe of trim_r0 and a probe of trim_r12)
give A, B and C. Every code pair is then predicted at both temperatures,
the pairs within WINDOW_MV of 511.5 mV at 27 C are kept, and the one whose
27 to 85 C slope lies nearest TARGET_SLOPE_PPM is chosen.
"""

import math
from dataclasses import dataclass

import numpy as np

# ----------------------------------------------------------------------------
# Trim network, in rppd segments
# ----------------------------------------------------------------------------

R0_CODES = 16
R12_CODES = 32
R0_BASE = 13 + 1 / 3
R0_STEP = 1 / 3
R0_ABOVE = 5.0
R1_BASE = 97.0
R1_STEP = 0.5
EMITTER_RATIO = 8
# On resistance of one closed bypass switch (300u/0.45u, gate at 3.3 V, 7 uA)
# in rppd segments, from a tt operating point of one switch and one segment.
SWITCH_SEGMENTS = {27.0: 0.0148, 85.0: 0.0176}

MIDDLE = (8, 16)
PROBE_R0 = 0
PROBE_R12 = 31

COLD_C = 27.0
HOT_C = 85.0
TARGET_MV = 511.5
WINDOW_MV = 1.2
# A probe at the end of both trims raises full scale by up to 25 % on a part
# that is itself 5 % high, so readings are refused only beyond 30 %.
PLAUSIBLE = 0.30
# The trim_r0 probe of a part that needs the top R0 codes carries the most
# PTAT current and moves by about 3.5 % from 27 to 85 C, so a reading that
# moves by more than 5 % is refused.
HOT_PLAUSIBLE = 0.05

# The typical part bows downward by about 0.2 ppm/C^2, so its box over -40 to
# 85 C is smallest when the 27 to 85 C slope is about -13 ppm/C.
TARGET_SLOPE_PPM = -13.0


class TrimError(ValueError):
    pass


@dataclass(frozen=True)
class Reading:
    temp_c: float
    r0_code: int
    r12_code: int
    full_scale_mv: float


@dataclass(frozen=True)
class Result:
    r0_code: int
    r12_code: int
    full_scale_mv: float
    slope_ppm: float


def r0_segments(code):
    """Segments of R0 below the selected tap."""
    return R0_BASE + R0_STEP * np.asarray(code)


def r0_above(code):
    """Segments of the R0 string above the selected tap, up to x."""
    return R0_ABOVE - R0_STEP * np.asarray(code)


def r1_segments(code, temp=COLD_C):
    """Segments of R1 (and R2), the closed bypass switches included."""
    code = np.asarray(code)
    closed = sum((code >> bit) & 1 for bit in range(5))
    return R1_BASE + R1_STEP * (R12_CODES - 1 - code) + SWITCH_SEGMENTS[temp] * closed


def _ptat(temp, r0_code, r12_code):
    r = r1_segments(r12_code, temp)
    k = 1 + r0_above(r0_code) / r
    return k * np.log(EMITTER_RATIO * k) / np.log(EMITTER_RATIO) / r0_segments(r0_code)


def basis(temp, r0_code, r12_code):
    """The terms that multiply C, A and B at a code pair."""
    r = r1_segments(r12_code, temp)
    ptat = _ptat(temp, r0_code, r12_code)
    shift = np.log(ptat / _ptat(temp, *MIDDLE)) / np.log(EMITTER_RATIO) / r
    return np.ones_like(ptat), ptat + shift, 1 / r


def readings_needed():
    """The six (temperature, r0 code, r12 code) points that the tester reads."""
    pairs = (MIDDLE, (PROBE_R0, MIDDLE[1]), (MIDDLE[0], PROBE_R12))
    return [(temp, i, j) for temp in (COLD_C, HOT_C) for i, j in pairs]


def check(readings):
    """The readings as a table by (temperature, r0 code, r12 code), or TrimError."""
    table = {}
    for reading in readings:
        if not isinstance(reading, Reading):
            raise TrimError(f"not a reading: {reading!r}")
        try:
            key = (float(reading.temp_c), int(reading.r0_code), int(reading.r12_code))
            value = float(reading.full_scale_mv)
        except (TypeError, ValueError):
            raise TrimError(f"garbled reading: {reading!r}") from None
        if not math.isfinite(value):
            raise TrimError(f"non-finite reading at {key}")
        if key not in readings_needed():
            raise TrimError(f"unexpected reading at {key}")
        if key in table:
            raise TrimError(f"repeated reading at {key}")
        if abs(value - TARGET_MV) > PLAUSIBLE * TARGET_MV:
            raise TrimError(f"implausible reading {value} mV at {key}")
        table[key] = value
    missing = [key for key in readings_needed() if key not in table]
    if missing:
        raise TrimError(f"missing readings at {missing}")
    for (temp, i, j), value in table.items():
        if temp == HOT_C:
            cold = table[(COLD_C, i, j)]
            if abs(value - cold) > HOT_PLAUSIBLE * cold:
                raise TrimError(f"implausible change from 27 to 85 C at codes {i}, {j}")
    return table


def fit(table, temp):
    """C, A and B of the full-scale model at one temperature."""
    middle = table[(temp, *MIDDLE)]
    probe_r0 = table[(temp, PROBE_R0, MIDDLE[1])]
    probe_r12 = table[(temp, MIDDLE[0], PROBE_R12)]

    # both probes lower a resistance, so both must raise full scale
    if probe_r0 <= middle:
        raise TrimError(f"the trim_r0 probe moved full scale the wrong way at {temp} C")
    if probe_r12 <= middle:
        raise TrimError(f"the trim_r12 probe moved full scale the wrong way at {temp} C")

    codes = (MIDDLE, (PROBE_R0, MIDDLE[1]), (MIDDLE[0], PROBE_R12))
    matrix = np.array([[float(term) for term in basis(temp, *pair)] for pair in codes])
    return temp, tuple(np.linalg.solve(matrix, [middle, probe_r0, probe_r12]))


def predict(coefficients, r0_code, r12_code):
    temp, (c, a, b) = coefficients
    one, ptat, ctat = basis(temp, r0_code, r12_code)
    return c * one + a * ptat + b * ctat


def solve(readings):
    """Choose trim_r0 and trim_r12 from the six tester readings."""
    table = check(list(readings))
    cold = fit(table, COLD_C)
    hot = fit(table, HOT_C)

    i, j = np.meshgrid(np.arange(R0_CODES), np.arange(R12_CODES), indexing="ij")
    fs_cold = predict(cold, i, j)
    fs_hot = predict(hot, i, j)
    slope = (fs_hot - fs_cold) / fs_cold / (HOT_C - COLD_C) * 1e6

    inside = np.abs(fs_cold - TARGET_MV) <= WINDOW_MV
    if not inside.any():
        raise TrimError("no code pair brings full scale within the window")
    distance = np.where(inside, np.abs(slope - TARGET_SLOPE_PPM), np.inf)
    best = np.unravel_index(np.argmin(distance), distance.shape)
    return Result(int(i[best]), int(j[best]), float(fs_cold[best]), float(slope[best]))
