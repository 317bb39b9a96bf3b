# ----------------------------------------------------------------------------
# trimbench.py: trim bench, tester readings, procedure and verification
# ----------------------------------------------------------------------------
"""Trim one part at one corner and sample, then verify it.

The part is the reference and the array in DC at code 1023, with the trim
and code lines driven at the VDD level that the level shifters give. Each
operating point is reached by a DC sweep that ramps VDD from 0, because a
cold Newton start on this circuit fails into slow gmin and source stepping.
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
DRIFT_TEMPS = (-40.0, -10.0, 27.0, 55.0, 85.0)
SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
TESTER_SUPPLY = 3.3
REPEAT_TOLERANCE_MV = 0.01


class BenchError(RuntimeError):
    pass


def trim_params(r0_code, r12_code):
    bits = [f"t0_{k}={(r0_code >> k) & 1}" for k in range(4)]
    bits += [f"t12_{k}={(r12_code >> k) & 1}" for k in range(5)]
    return bits


def deck(header, netlist, control):
    params = " ".join(trim_params(*trim.MIDDLE))
    lines = ([f"BT0{k}   t0_{k}   0  V = v(vdd) * t0_{k}" for k in range(4)]
             + [f"BT12{k}  t12_{k}  0  V = v(vdd) * t12_{k}" for k in range(5)]
             + [f"BLO{k}   lo{k}    0  V = v(vdd)" for k in range(5)]
             + [f"BHI{k}   hi{k}    0  V = v(vdd)" for k in range(5)])
    pins = "\n".join(lines)
    return f"""* trim: reference and array in DC at code 1023
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice
.param vlow={SUPPLY_LOW} vhigh={SUPPLY_HIGH} {params}

XREF   vdd 0 vbp vbc t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XCORE  vdd 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

* supply ramp from 0 to vlow, then on to vhigh, on one swept index
VINDEX index  0  0
BVDD   vdd    0  V = vlow * min(max(v(index), 0), 1) + (vhigh - vlow) * min(max((v(index) - 1) / {SUPPLY_SPAN}, 0), 1)
{pins}

.control
set num_threads=1
save v(outp) v(vdd)
{control}
.endc
.end
"""


def sweep(name, stop, temps, params):
    """Control lines for one set of trim codes: a ramp at each temperature."""
    lines = [f"alterparam {p}" for p in params]
    lines.append("reset")
    low, high = temps[0], temps[-1]
    if len(temps) == 1:
        lines.append(f"set temp = {low}")
        lines.append(f"dc vindex 0 {stop} {RAMP_STEP}")
    else:
        step = (high - low) / (len(temps) - 1)
        lines.append(f"dc vindex 0 {stop} {RAMP_STEP} temp {low} {high} {step}")
    lines.append(f"wrdata {name}.txt v(outp) v(vdd)")
    return lines


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {name}; see {folder / (name + '.log')}")


def read_sweep(path, temps, stop):
    """Full scale in mV and VDD of every point, one row a temperature."""
    data = measure.read_columns(path, 4)
    points = int(round(stop / RAMP_STEP)) + 1
    if data.shape[0] != points * len(temps):
        raise BenchError(f"{path}: {data.shape[0]} points, expected {points * len(temps)}")
    return (data[:, 1].reshape(len(temps), points) * 1e3,
            data[:, 3].reshape(len(temps), points))


def at_supply(full_scale, vdd, supply):
    index = np.nonzero(np.isclose(vdd, supply, atol=1e-9))[0]
    if index.size == 0:
        raise BenchError(f"the sweep holds no point at {supply} V")
    return full_scale[index[0]]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    tester = [trim.COLD_C, trim.HOT_C]

    # tester readings: ramp to 3.0 V, then on to 3.3 V
    stop_tester = 1 + SUPPLY_SPAN * (TESTER_SUPPLY - SUPPLY_LOW) / (SUPPLY_HIGH - SUPPLY_LOW)
    pairs = [trim.MIDDLE, (trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)]
    control = []
    for k, pair in enumerate(pairs):
        control += sweep(f"reading{k}", stop_tester, tester, trim_params(*pair))
    run(folder, "readings", deck(header, netlist, "\n".join(control)))

    readings = []
    for k, pair in enumerate(pairs):
        full_scale, vdd = read_sweep(folder / f"reading{k}.txt", tester, stop_tester)
        for row, temp in enumerate(tester):
            readings.append(trim.Reading(temp, *pair, at_supply(full_scale[row], vdd[row], TESTER_SUPPLY)))
    middle = {r.temp_c: r.full_scale_mv for r in readings if (r.r0_code, r.r12_code) == trim.MIDDLE}

    result = trim.solve(readings)
    chosen = trim_params(result.r0_code, result.r12_code)

    # verification with the chosen codes, same netlist and seed
    control = sweep("repeat", stop_tester, [trim.COLD_C], trim_params(*trim.MIDDLE))
    control += sweep("drift", 1 + SUPPLY_SPAN, list(DRIFT_TEMPS), chosen)
    run(folder, "verify", deck(header, netlist, "\n".join(control)))

    repeat, vdd = read_sweep(folder / "repeat.txt", [trim.COLD_C], stop_tester)
    if abs(at_supply(repeat[0], vdd[0], TESTER_SUPPLY) - middle[trim.COLD_C]) > REPEAT_TOLERANCE_MV:
        raise BenchError("the verification run does not repeat the tester reading, so its mismatch differs")

    drift, vdd = read_sweep(folder / "drift.txt", list(DRIFT_TEMPS), 1 + SUPPLY_SPAN)
    cold = DRIFT_TEMPS.index(trim.COLD_C)
    boxes = []
    for supply in (SUPPLY_LOW, SUPPLY_HIGH):
        values = np.array([at_supply(drift[row], vdd[row], supply) for row in range(len(DRIFT_TEMPS))])
        nominal = values[cold]
        boxes.append((values.max() - values.min()) / nominal / (DRIFT_TEMPS[-1] - DRIFT_TEMPS[0]) * 1e6)
    sweep_27 = drift[cold][vdd[cold] >= SUPPLY_LOW - 1e-9]
    full_scale_27 = at_supply(drift[cold], vdd[cold], corner_vdd)

    untrimmed_slope = (middle[trim.HOT_C] - middle[trim.COLD_C]) / middle[trim.COLD_C] / (
        trim.HOT_C - trim.COLD_C) * 1e6
    figures = {
        "untrimmed_error_mv": middle[trim.COLD_C] - trim.TARGET_MV,
        "untrimmed_slope_ppm_per_c": untrimmed_slope,
        "r0_code": result.r0_code,
        "r12_code": result.r12_code,
        "predicted_full_scale_mv": result.full_scale_mv,
        "full_scale_error_mv": full_scale_27 - trim.TARGET_MV,
        "drift_3v0_ppm_per_c": boxes[0],
        "drift_3v6_ppm_per_c": boxes[1],
        "drift_ppm_per_c": max(boxes),
        "supply_change_mv": float(sweep_27.max() - sweep_27.min()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.TrimError, KeyError) as error:
        sys.exit(f"trim: {error}")
