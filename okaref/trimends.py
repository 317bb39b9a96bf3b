# ----------------------------------------------------------------------------
# trimends.py: trim fit against transistor full scale at the ends of both trims
# ----------------------------------------------------------------------------
"""Check the trim fit where it extrapolates furthest.

The part starts up and the six tester readings are taken as in the trim
bench, and fitted at 27 and 85 C by the trim procedure's circuit model
(C, A and B a temperature, trim.basis). The part is then simulated at
the four end pairs of trim_r0 and trim_r12, and each full scale is compared
with the fit's prediction at both temperatures. The procedure accepts a pair
predicted within 1.2 mV of 511.5 mV, and 0.5 mV goes to the supply, so the
fit must hold to 0.3 mV for an accepted pair to stay within the 2 mV limit.
"""

import os
import sys
from pathlib import Path

import numpy as np

from okaref import measure, trim, trimbench

ENDS = [(0, 0), (0, trim.R12_CODES - 1), (trim.R0_CODES - 1, 0),
        (trim.R0_CODES - 1, trim.R12_CODES - 1)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    guesses = trimbench.start(folder, header, netlist)

    def reading(name, setting):
        sweeps, sweep = trimbench.tester_sweep()
        where = trimbench.run(folder, name, header, netlist, setting, sweeps, guesses)
        return trimbench.ends(trimbench.read_sweep(where, sweep), trimbench.TESTER_SUPPLY)

    settings = [trim.MIDDLE, (trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)]
    readings = []
    for number, setting in enumerate(settings):
        for temp, value in zip((trim.COLD_C, trim.HOT_C), reading(f"reading_{number}", setting)):
            readings.append(trim.Reading(temp, *setting, value))
    table = trim.check(readings)
    fits = {temp: trim.fit(table, temp) for temp in (trim.COLD_C, trim.HOT_C)}

    worst = 0.0
    for r0_code, r12_code in ENDS:
        measured = reading(f"end_{r0_code}_{r12_code}", (r0_code, r12_code))
        for temp, value in zip((trim.COLD_C, trim.HOT_C), measured):
            error = value - trim.predict(fits[temp], r0_code, r12_code)
            label = f"end_{r0_code}_{r12_code}_{int(temp)}c"
            print(f"{label}_full_scale_mv = {value:.4f}")
            print(f"{label}_error_mv = {error:.4f}")
            worst = max(worst, abs(error))
    print(f"worst_error_mv = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (trimbench.BenchError, measure.MeasureError, trim.TrimError, KeyError) as error:
        sys.exit(f"trim_ends: {error}")
