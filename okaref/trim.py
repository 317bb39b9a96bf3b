# ----------------------------------------------------------------------------
# trim.py: production trim of full scale and drift
# ----------------------------------------------------------------------------
"""Two-temperature trim of trim_r0 and trim_r12.

At each tester temperature full scale is fitted as

    FS = C + A / R0(i) + B / R1(j)

through three readings: the middle codes, a probe of trim_r0 and a probe of
trim_r12. Full scale is linear in the conductances, not in the codes, and
the constant C takes up the shift of VBE with the branch current. Every
code pair is then predicted at both temperatures, the pairs within
WINDOW_MV of 511.5 mV at 27 C are kept, and the one whose 27 to 85 C slope
lies nearest TARGET_SLOPE_PPM is chosen.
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
R1_BASE = 97.0
R1_STEP = 0.5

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
HOT_PLAUSIBLE = 0.03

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
    return R0_BASE + R0_STEP * np.asarray(code)


def r1_segments(code):
    return R1_BASE + R1_STEP * (R12_CODES - 1 - np.asarray(code))


def readings_needed():
    """The six (temperature, r0 code, r12 code) points that the tester reads."""
    pairs = (MIDDLE, (PROBE_R0, MIDDLE[1]), (MIDDLE[0], PROBE_R12))
    return [(temp, i, j) for temp in (COLD_C, HOT_C) for i, j in pairs]


def _check(readings):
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
    """A, B and C of FS = C + A / R0 + B / R1 at one temperature."""
    middle = table[(temp, *MIDDLE)]
    probe_r0 = table[(temp, PROBE_R0, MIDDLE[1])]
    probe_r12 = table[(temp, MIDDLE[0], PROBE_R12)]

    # both probes lower a resistance, so both must raise full scale
    if probe_r0 <= middle:
        raise TrimError(f"the trim_r0 probe moved full scale the wrong way at {temp} C")
    if probe_r12 <= middle:
        raise TrimError(f"the trim_r12 probe moved full scale the wrong way at {temp} C")

    g0_mid, g0_probe = 1 / r0_segments(MIDDLE[0]), 1 / r0_segments(PROBE_R0)
    g1_mid, g1_probe = 1 / r1_segments(MIDDLE[1]), 1 / r1_segments(PROBE_R12)
    a = (probe_r0 - middle) / (g0_probe - g0_mid)
    b = (probe_r12 - middle) / (g1_probe - g1_mid)
    c = middle - a * g0_mid - b * g1_mid
    return a, b, c


def predict(coefficients, r0_code, r12_code):
    a, b, c = coefficients
    return c + a / r0_segments(r0_code) + b / r1_segments(r12_code)


def solve(readings):
    """Choose trim_r0 and trim_r12 from the six tester readings."""
    table = _check(list(readings))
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
