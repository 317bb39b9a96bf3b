# ----------------------------------------------------------------------------
# function.py: post of the function bench
# ----------------------------------------------------------------------------
"""Worst settled error of outp and outn from their end-point lines.

Prints error_lsb, the span of each output, and the drain excursion of one
unit of the 16 group at the 511 to 512 step.
"""

import numpy as np

from okaref import measure, stimulus

SETTLE_S = 80e-9


def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "outn", "drain"])
    loads = stimulus.schedule(stimulus.FUNCTION_CODES)
    edges = [t for t, _ in loads]
    codes = np.array([code for _, code in loads])

    figures = {}
    errors = []
    for name in ("outp", "outn"):
        settled = measure.settled_samples(time, waves[name], edges, SETTLE_S)
        errors.append(measure.endpoint_error_lsb(codes, settled))
        low = settled[codes == 0].mean()
        high = settled[codes == 1023].mean()
        figures[f"{name}_span_mv"] = (high - low) * 1e3
        figures[f"{name}_error_lsb"] = errors[-1]
    figures["error_lsb"] = max(errors)

    step = next(k for k in range(1, len(codes)) if codes[k - 1] == 511 and codes[k] == 512)
    window = (time >= edges[step]) & (time <= edges[step] + stimulus.PERIOD_S)
    drain = waves["drain"][window]
    final = np.interp(edges[step] + 0.98 * stimulus.PERIOD_S, time, waves["drain"])
    figures["drain_excursion_mv"] = float(np.max(np.abs(drain - final)) * 1e3)
    return figures


def main():
    measure.post("function", "function.txt", evaluate)


if __name__ == "__main__":
    main()
