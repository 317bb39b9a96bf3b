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
All settings are one ngspice process, which ends with the first reading
again.
"""

import os
import sys
from pathlib import Path

from okaref import measure, trim, trimbench

ENDS = [(0, 0), (0, trim.R12_CODES - 1), (trim.R0_CODES - 1, 0),
        (trim.R0_CODES - 1, trim.R12_CODES - 1)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = trimbench.dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])

    guesses = trimbench.start(folder, header, netlist)

    with trimbench.Simulator(folder / "dc", header, netlist, guesses) as sim:
        taken = trimbench.tester_readings_of(sim)
        values = [taken[setting] for setting in trimbench.TESTER_SETTINGS]
        measured = [trimbench.reading(sim, pair) for pair in ENDS]
        again = trimbench.reading(sim, trim.MIDDLE)
    if not trimbench.repeats(values[0], again):
        raise trimbench.BenchError(f"the middle codes read {again} at the end against {values[0]} at first")

    table = trim.check(trimbench.tester_readings(values))
    fits = {temp: trim.fit(table, temp) for temp in (trim.COLD_C, trim.HOT_C)}

    worst = 0.0
    for (r0_code, r12_code), pair in zip(ENDS, measured):
        for temp, value in zip((trim.COLD_C, trim.HOT_C), pair):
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
