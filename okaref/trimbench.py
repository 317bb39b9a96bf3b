# ----------------------------------------------------------------------------
# trimbench.py: trim bench, tester readings, procedure and verification
# ----------------------------------------------------------------------------
"""Trim one part at one corner and sample, then verify it.

The part is the reference and the array in DC at code 1023, with the trim
and code lines driven at the VDD level that the level shifters give. A cold
Newton start on this circuit fails into slow gmin and source stepping, so
each run ramps VDD from 0 once and then moves trim codes, supply and
temperature by chained DC sweeps, each starting where the last one ended.
The six tester readings are taken at 3.3 V, 27 and 85 C. The procedure then
chooses the codes, and a second run of the same netlist and seed, so the
same mismatch, verifies full scale at 27 C, the drift over -40 to 85 C at 3.0
and 3.6 V, and the change of full scale over 3.0 to 3.6 V at 27 C.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from okaref import measure, trim

ROOT = Path(__file__).resolve().parent.parent
RAMP_STEP = 0.02
SUPPLY_SPAN = 0.2
DRIFT_STEP = 12.5
SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
TESTER_SUPPLY = 3.3
REPEAT_TOLERANCE_MV = 0.01
DRIFT_TEMPS = (-40.0, 85.0)


class BenchError(RuntimeError):
    pass


def supply_index(volts):
    return 1 + SUPPLY_SPAN * (volts - SUPPLY_LOW) / (SUPPLY_HIGH - SUPPLY_LOW)


def deck(header, netlist, settings, control):
    """The part with its trim bits on a second index through the code settings."""
    bits = []
    for name, width, position in (("t0", 4, 0), ("t12", 5, 1)):
        for k in range(width):
            table = ", ".join(f"{index}, {(codes[position] >> k) & 1}"
                              for index, codes in enumerate(settings))
            bits.append(f"BT{name}_{k}  {name}_{k}  0  V = v(vdd) * pwl(v(trimindex), {table})")
    lines = (bits + [f"BLO{k}    lo{k}   0  V = v(vdd)" for k in range(5)]
             + [f"BHI{k}    hi{k}   0  V = v(vdd)" for k in range(5)])
    sources = "\n".join(lines)
    return f"""* trim: reference and array in DC at code 1023
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice

XREF   vdd 0 vbp vbc t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XCORE  vdd 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

* supply: 0 to {SUPPLY_LOW} V over index 0 to 1, then on to {SUPPLY_HIGH} V by index {1 + SUPPLY_SPAN}
VINDEX index  0  0
BVDD   vdd    0  V = {SUPPLY_LOW} * min(max(v(index), 0), 1) + {SUPPLY_HIGH - SUPPLY_LOW} * min(max((v(index) - 1) / {SUPPLY_SPAN}, 0), 1)

* trim bits at the shifted level, code setting k at trim index k
VTRIM  trimindex  0  0
{sources}

.control
set num_threads=1
save v(outp) v(vdd)
{control}
.endc
.end
"""


class Chain:
    """DC sweeps of one ngspice run, each starting where the one before ended.

    A run starts with a ramp of VDD from 0 at one trim setting. Temperature
    and supply then move by sweeps that begin at the last point of the one
    before, so Newton starts next to the answer. A new trim setting takes a
    new run: a sweep of the trim lines through their intermediate states was
    seen to hold the old R0 tap, and a second ramp from 0 in the same run
    started from the old state and fell into gmin stepping.
    """

    def __init__(self, setting, temp):
        self.lines = [f"set temp = {temp}", f"alter vtrim dc = {setting}"]
        self.count = 0

    def sweep(self, source, start, stop, step):
        count = max(1, int(round(abs(stop - start) / step)))
        step = (stop - start) / count
        name = f"sweep{self.count}"
        self.count += 1
        self.lines += [f"dc {source} {start} {stop} {step}",
                       f"wrdata {name}.txt v(outp) v(vdd)",
                       f"alter {source} dc = {stop}" if source != "temp" else f"set temp = {stop}"]
        return name


def read_end(folder, name):
    """Full scale in mV at the last point of a sweep, and the whole sweep."""
    data = measure.read_columns(folder / f"{name}.txt", 4)
    return data[-1, 1] * 1e3, data


def run(folder, name, header, netlist, settings, chain):
    """Run one chain in its own folder; return that folder."""
    where = folder / name
    where.mkdir(exist_ok=True)
    path = where / "run.sp"
    path.write_text(deck(header, netlist, settings, "\n".join(chain.lines)))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=where, capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {name}; see {where / 'run.log'}")
    return where


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    tester = supply_index(TESTER_SUPPLY)

    # tester readings at 3.3 V: middle codes, trim_r0 probe, trim_r12 probe
    settings = [trim.MIDDLE, (trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)]
    readings = []
    for setting, pair in enumerate(settings):
        chain = Chain(setting, trim.COLD_C)
        cold = chain.sweep("vindex", 0, tester, RAMP_STEP)
        hot = chain.sweep("temp", trim.COLD_C, trim.HOT_C, DRIFT_STEP)
        where = run(folder, f"reading_{setting}", header, netlist, settings, chain)
        for temp, name in ((trim.COLD_C, cold), (trim.HOT_C, hot)):
            value, data = read_end(where, name)
            if not np.isclose(data[-1, 3], TESTER_SUPPLY, atol=1e-6):
                raise BenchError(f"{where} did not end at {TESTER_SUPPLY} V")
            readings.append(trim.Reading(temp, *pair, value))
    middle = {r.temp_c: r.full_scale_mv for r in readings if (r.r0_code, r.r12_code) == trim.MIDDLE}
    result = trim.solve(readings)

    # verification, same netlist and seed, so the same mismatch
    settings = [trim.MIDDLE, (result.r0_code, result.r12_code)]
    chain = Chain(0, trim.COLD_C)
    repeat = chain.sweep("vindex", 0, tester, RAMP_STEP)
    repeat_folder = run(folder, "repeat", header, netlist, settings, chain)

    chain = Chain(1, trim.COLD_C)
    chain.sweep("vindex", 0, supply_index(SUPPLY_HIGH), RAMP_STEP)
    supply = chain.sweep("vindex", supply_index(SUPPLY_HIGH), supply_index(SUPPLY_LOW), RAMP_STEP)
    low_hot = chain.sweep("temp", trim.COLD_C, DRIFT_TEMPS[1], DRIFT_STEP)
    low_cold = chain.sweep("temp", DRIFT_TEMPS[1], DRIFT_TEMPS[0], DRIFT_STEP)
    chain.sweep("vindex", supply_index(SUPPLY_LOW), supply_index(SUPPLY_HIGH), RAMP_STEP)
    high = chain.sweep("temp", DRIFT_TEMPS[0], DRIFT_TEMPS[1], DRIFT_STEP)
    verify = run(folder, "verify", header, netlist, settings, chain)

    value, _ = read_end(repeat_folder, repeat)
    if abs(value - middle[trim.COLD_C]) > REPEAT_TOLERANCE_MV:
        raise BenchError("the verification run does not repeat the tester reading, so its mismatch differs")

    _, sweep = read_end(verify, supply)
    vdd = sweep[:, 3]
    full_scale = sweep[:, 1] * 1e3
    at_corner = np.nonzero(np.isclose(vdd, corner_vdd, atol=1e-6))[0]
    if at_corner.size == 0:
        raise BenchError(f"the supply sweep holds no point at {corner_vdd} V")
    full_scale_27 = full_scale[at_corner[0]]

    # box over -40 to 85 C at each supply, against full scale at 27 C
    _, hot = read_end(verify, low_hot)
    _, cold = read_end(verify, low_cold)
    _, high_sweep = read_end(verify, high)
    low_values = np.concatenate([hot[:, 1], cold[:, 1]]) * 1e3
    high_values = high_sweep[:, 1] * 1e3
    high_temps = high_sweep[:, 0]
    span = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
    low_box = (low_values.max() - low_values.min()) / hot[0, 1] / 1e3 / span * 1e6
    high_nominal = np.interp(trim.COLD_C, high_temps, high_values)
    high_box = (high_values.max() - high_values.min()) / high_nominal / span * 1e6

    untrimmed_slope = (middle[trim.HOT_C] - middle[trim.COLD_C]) / middle[trim.COLD_C] / (
        trim.HOT_C - trim.COLD_C) * 1e6
    figures = {
        "untrimmed_error_mv": middle[trim.COLD_C] - trim.TARGET_MV,
        "untrimmed_slope_ppm_per_c": untrimmed_slope,
        "r0_code": result.r0_code,
        "r12_code": result.r12_code,
        "predicted_full_scale_mv": result.full_scale_mv,
        "full_scale_error_mv": full_scale_27 - trim.TARGET_MV,
        "drift_3v0_ppm_per_c": low_box,
        "drift_3v6_ppm_per_c": high_box,
        "drift_ppm_per_c": max(low_box, high_box),
        "supply_change_mv": float(full_scale.max() - full_scale.min()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.TrimError, KeyError) as error:
        sys.exit(f"trim: {error}")
