# ----------------------------------------------------------------------------
# linearity.py: post of the linearity bench
# ----------------------------------------------------------------------------
"""DNL and INL of all 1024 codes from the measured bit weights.

Each code is read at the end of its hold, where it must have settled: it
may move by at most SETTLED_LSB over the last SETTLE_WINDOW_S. The reference
settles in the same transient, so full scale is read at the end of the
start-up and again at the last hold, and the two may differ by at most
WINDOW_DRIFT_LSB. The carries measured directly must agree with the transfer
computed from the weights, which shows that the outputs add up as the
weights assume.
"""

import numpy as np

from okaref import measure, stimulus

READ_BEFORE_S = 1e-9
SETTLE_WINDOW_S = 50e-9
SETTLED_LSB = 0.01
WINDOW_DRIFT_LSB = 0.05


def read_at(time, wave, ends):
    """Values at the given read times, and how far each moved over the settle window before it."""
    if time[0] > ends[0] - SETTLE_WINDOW_S:
        raise measure.MeasureError(f"the record starts at {time[0]:g} s, after the read at {ends[0]:g} s")
    if time[-1] < ends[-1]:
        raise measure.MeasureError(f"the record ends at {time[-1]:g} s, before the read at {ends[-1]:g} s")
    values = np.interp(ends, time, wave)
    drift = np.abs(values - np.interp(ends - SETTLE_WINDOW_S, time, wave))
    return values, drift


def held_values(time, wave, count):
    """The value at the end of each of count code holds, and the largest drift before it."""
    hold = stimulus.LINEARITY_HOLD_S
    ends = stimulus.LINEARITY_START_S + (np.arange(count) + 1) * hold - READ_BEFORE_S
    return read_at(time, wave, ends)


def started_value(time, wave):
    """Full scale at the end of the start-up, just before the first code."""
    values, drift = read_at(time, wave, np.array([stimulus.LINEARITY_START_S - READ_BEFORE_S]))
    return values[0], drift[0]


def evaluate(path):
    codes = stimulus.LINEARITY_CODES
    if codes[-1] != 1023:
        raise measure.MeasureError("the code list must end at 1023 to compare full scale with the start-up")
    time, waves = measure.read_waves(path, ["outp", "outn"])

    held = {}
    drifts = []
    window = 0.0
    for name in ("outp", "outn"):
        values, drift = held_values(time, waves[name], len(codes))
        started, started_drift = started_value(time, waves[name])
        held[name] = values
        drifts += [drift.max(), started_drift]
        window = max(window, abs(values[-1] - started) / measure.LSB_V)
    drift = max(drifts) / measure.LSB_V
    if drift > SETTLED_LSB:
        raise measure.MeasureError(f"{path}: a code moved by {drift:.4f} LSB at the end of its hold")
    if window > WINDOW_DRIFT_LSB:
        raise measure.MeasureError(f"{path}: full scale moved by {window:.4f} LSB over the code window")

    outp = held["outp"]
    measured = dict(zip(codes, outp))
    weights = [measured[2 ** k] - measured[0] for k in range(10)]
    transfer = measure.transfer_from_weights(measured[0], weights)
    dnl, inl = measure.dnl_inl(transfer)
    lsb = (transfer[-1] - transfer[0]) / 1023

    carries = [code for code in codes if code not in (0, 1023) and code & (code - 1)]
    carry_error = max(abs(measured[code] - transfer[code]) / lsb for code in carries + [1023])
    complement = np.ptp(outp + held["outn"]) / lsb
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_511_lsb": float(dnl[511]),
        "lsb_uv": lsb * 1e6,
        "carry_check_lsb": float(carry_error),
        "complement_spread_lsb": float(complement),
        "hold_drift_lsb": float(drift),
        "drift_window_lsb": float(window),
    }


def main():
    measure.post("linearity", "linearity.txt", evaluate, digits=5)


if __name__ == "__main__":
    main()
