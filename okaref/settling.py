# ----------------------------------------------------------------------------
# settling.py: post of the settling bench
# ----------------------------------------------------------------------------
"""Settling of the full-scale steps and the glitch at the major carry.

settle_ns is the worst time from the loading clock edge to within 0.25 mV
for good, over the 0 to 1023 steps only. Each 511 to 512 change and back
gives each output's peak glitch and its glitch impulse over one code
period. A run whose full scale still moved at the end of the start-up is
refused, as in the function post.
"""

from okaref import function, measure, stimulus

TOLERANCE_V = 0.25e-3


def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "outn"])
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    hold = stimulus.SETTLING_HOLD * stimulus.PERIOD_S
    figures = {}
    settles = []
    glitches = []
    impulses = []
    for index in range(1, len(loads)):
        edge, code = loads[index]
        change = (loads[index - 1][1], code)
        step = f"{change[0]}_to_{code}"
        end = edge + hold * 0.98
        if end > time[-1]:
            raise measure.MeasureError(f"the record ends before the {step} step settles")
        for name in ("outp", "outn"):
            if change in stimulus.SETTLING_STEPS:
                settle = measure.settle_time(time, waves[name], edge, end, TOLERANCE_V) * 1e9
                figures[f"{name}_{step}_ns"] = settle
                settles.append(settle)
            if change in stimulus.GLITCH_STEPS:
                peak, area = measure.glitch(time, waves[name], edge, stimulus.PERIOD_S, end)
                figures[f"{name}_{step}_glitch_mv"] = peak * 1e3
                figures[f"{name}_{step}_glitch_pvs"] = area * 1e12
                glitches.append(peak * 1e3)
                impulses.append(area * 1e12)
    if len(settles) != 2 * len(stimulus.SETTLING_STEPS) or len(impulses) != 2 * len(stimulus.GLITCH_STEPS):
        raise measure.MeasureError("the record does not hold every full-scale step and major carry")
    figures["settle_ns"] = max(settles)
    figures["glitch_peak_mv"] = max(glitches)
    figures["glitch_impulse_pvs"] = max(impulses)
    figures["start_drift_lsb"] = function.start_drift_lsb(time, waves["outn"])
    return figures


def main():
    measure.post("settling", "settling.txt", evaluate, digits=3)


if __name__ == "__main__":
    main()
