# ----------------------------------------------------------------------------
# settling.py: post of the settling bench
# ----------------------------------------------------------------------------
"""Worst time from the loading clock edge to within 0.25 mV for good.

A run whose full scale still moved at the end of the start-up is refused,
as in the function post.
"""

from okaref import function, measure, stimulus

TOLERANCE_V = 0.25e-3


def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "outn"])
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    hold = stimulus.SETTLING_HOLD * stimulus.PERIOD_S
    figures = {}
    for index in range(1, len(loads)):
        edge, code = loads[index]
        step = f"{loads[index - 1][1]}_to_{code}"
        for name in ("outp", "outn"):
            end = min(edge + hold * 0.98, time[-1])
            settle = measure.settle_time(time, waves[name], edge, end, TOLERANCE_V)
            figures[f"{name}_{step}_ns"] = settle * 1e9
    figures["settle_ns"] = max(figures.values())
    figures["start_drift_lsb"] = function.start_drift_lsb(time, waves["outn"])
    return figures


def main():
    measure.post("settling", "settling.txt", evaluate, digits=3)


if __name__ == "__main__":
    main()
