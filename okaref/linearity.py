# ----------------------------------------------------------------------------
# linearity.py: post of the linearity bench
# ----------------------------------------------------------------------------
"""DNL and INL of all 1024 codes from the measured bit weights.

Each code is read at the end of its hold, where it must have settled: it
may move by at most SETTLED_LSB over the last SETTLE_WINDOW_S. The carries
measured directly must agree with the transfer computed from the weights,
which shows that the outputs add up as the weights assume.
"""

import numpy as np

from okaref import measure, stimulus

READ_BEFORE_S = 1e-9
SETTLE_WINDOW_S = 50e-9
SETTLED_LSB = 0.01


def held_values(time, wave, count):
    """The value at the end of each of count holds, and the largest drift before it."""
    hold = stimulus.LINEARITY_HOLD_S
    if time[0] > 0 or time[-1] < count * hold - READ_BEFORE_S:
        raise measure.MeasureError(f"the record does not cover {count} holds")
    ends = (np.arange(count) + 1) * hold - READ_BEFORE_S
    values = np.interp(ends, time, wave)
    drift = np.abs(values - np.interp(ends - SETTLE_WINDOW_S, time, wave))
    return values, drift


def evaluate(path):
    codes = stimulus.LINEARITY_CODES
    time, waves = measure.read_waves(path, ["outp", "outn"])
    outp, drift_p = held_values(time, waves["outp"], len(codes))
    outn, drift_n = held_values(time, waves["outn"], len(codes))
    drift = max(drift_p.max(), drift_n.max()) / measure.LSB_V
    if drift > SETTLED_LSB:
        raise measure.MeasureError(f"{path}: a code moved by {drift:.4f} LSB at the end of its hold")

    measured = dict(zip(codes, outp))
    weights = [measured[2 ** k] - measured[0] for k in range(10)]
    transfer = measure.transfer_from_weights(measured[0], weights)
    dnl, inl = measure.dnl_inl(transfer)
    lsb = (transfer[-1] - transfer[0]) / 1023

    carries = [code for code in codes if code not in (0, 1023) and code & (code - 1)]
    carry_error = max(abs(measured[code] - transfer[code]) / lsb for code in carries + [1023])
    complement = np.ptp(outp + outn) / lsb
    return {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_511_lsb": float(dnl[511]),
        "lsb_uv": lsb * 1e6,
        "carry_check_lsb": float(carry_error),
        "complement_spread_lsb": float(complement),
        "hold_drift_lsb": float(drift),
    }


def main():
    measure.post("linearity", "linearity.txt", evaluate, digits=5)


if __name__ == "__main__":
    main()
