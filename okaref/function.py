# ----------------------------------------------------------------------------
# function.py: post of the function bench
# ----------------------------------------------------------------------------
"""Worst settled error of outp and outn from their end-point lines.

Prints error_lsb, the span of each output, the drain excursion of the
one-unit group at the 511 to 512 step, and how far full scale (outn, with
the register in reset) still moved over the last START_WINDOW_S before the
clock starts, which must stay within START_DRIFT_LSB.
"""

import numpy as np

from okaref import measure, stimulus

SETTLE_S = 80e-9
START_WINDOW_S = 1e-6
START_DRIFT_LSB = 0.01


def start_drift_lsb(time, full_scale):
    """Movement of full scale over the last START_WINDOW_S of the start-up, in LSB."""
    end = stimulus.CLOCK_START_S
    if time[0] > end - START_WINDOW_S or time[-1] < end:
        raise measure.MeasureError("the record does not hold the end of the start-up")
    moved = np.interp(end, time, full_scale) - np.interp(end - START_WINDOW_S, time, full_scale)
    drift = abs(moved) / measure.LSB_V
    if drift > START_DRIFT_LSB:
        raise measure.MeasureError(f"full scale still moved by {drift:.4f} LSB at the end of the start-up")
    return float(drift)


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
    figures["start_drift_lsb"] = start_drift_lsb(time, waves["outn"])
    return figures


def main():
    measure.post("function", "function.txt", evaluate)


if __name__ == "__main__":
    main()
