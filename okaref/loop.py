# ----------------------------------------------------------------------------
# loop.py: post of the loop bench
# ----------------------------------------------------------------------------
"""Phase margin of the Banba loop from the two Middlebrook injections."""

import numpy as np

from okaref import measure


def evaluate(path):
    data = measure.read_columns(path, 8)
    freq = data[:, 0]
    for column in (2, 4, 6):
        if not np.allclose(data[:, column], freq):
            raise measure.MeasureError(f"{path}: columns on different frequency axes")
    tv = data[:, 1] + 1j * data[:, 3]
    ti = data[:, 5] + 1j * data[:, 7]
    gain = measure.middlebrook(tv, ti)
    margin, crossing = measure.phase_margin(freq, gain)
    return {
        "phase_margin_deg": margin,
        "crossover_khz": crossing / 1e3,
        "dc_loop_gain_db": 20 * np.log10(abs(gain[0])),
    }


def main():
    measure.post("loop", "loop.txt", evaluate)


if __name__ == "__main__":
    main()
