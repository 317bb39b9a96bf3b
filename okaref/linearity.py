# ----------------------------------------------------------------------------
# linearity.py: post of the linearity bench
# ----------------------------------------------------------------------------
"""DNL and INL of all 1024 codes from the measured bit weights.

The carries measured directly must agree with the transfer computed from
the weights, which shows that the outputs add up as the weights assume.
"""

import numpy as np

from okaref import measure, stimulus


def evaluate(path):
    data = measure.read_columns(path, 4)
    codes = stimulus.LINEARITY_CODES
    index = data[:, 0]
    first = stimulus.DC_RAMP
    held = np.nonzero((index > first - 0.5) & (np.abs(index - np.round(index)) < 1e-6))[0]
    if held.size != len(codes) or not np.allclose(index[held], first + np.arange(len(codes))):
        raise measure.MeasureError(f"{path}: {held.size} held codes, expected {len(codes)}")
    outp = data[held, 1]
    outn = data[held, 3]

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
    }


def main():
    measure.post("linearity", "linearity.txt", evaluate, digits=5)


if __name__ == "__main__":
    main()
