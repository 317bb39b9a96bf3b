# ----------------------------------------------------------------------------
# trimbench.py: trim bench, tester readings, procedure and verification
# ----------------------------------------------------------------------------
"""Trim one part at one corner and sample, then verify it.

The part is the reference and the array in DC at code 1023, with the trim
and code lines driven at the VDD level that the level shifters give. A cold
operating point of this circuit fails in some mismatch samples, through
gmin stepping, source stepping and the transient operating point alike, so
each sample first starts up in a transient at the middle codes, 27 C and
3.3 V, as the start-up bench does, and every later DC run of the sample
takes that state as its node guesses. Each trim setting is one ngspice run
of the same netlist and seed, so the same mismatch, with a 1 TOhm shunt on
every node (the kit's OSDI devices add no gmin across their junctions);
temperature and supply then move in steps that Newton follows. The six
tester readings are taken at 3.3 V, 27 and 85 C. The procedure chooses the
codes; a run at the middle codes repeats the first reading, so its mismatch
is the same, and a run at the chosen codes verifies full scale at 27 C and
the corner's supply, the drift over -40 to 85 C at 3.0 and 3.6 V, and the
change of full scale over 3.0 to 3.6 V at 27 C.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from okaref import measure, trim

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_LOW = 3.0
SUPPLY_HIGH = 3.6
SUPPLY_STEP = 0.05
TESTER_SUPPLY = 3.3
TESTER_STEP = 14.5
DRIFT_TEMPS = (-40.0, 85.0)
DRIFT_STEP = 5.0
REPEAT_TOLERANCE_MV = 0.01


class BenchError(RuntimeError):
    pass


def deck(header, netlist, setting, control, supply=f"{TESTER_SUPPLY}", guesses=None):
    """The part at one trim setting, its control lines given.

    With guesses (a file of .nodeset lines) the deck is a DC one and has the
    node shunt; without, it is the start-up transient, which the shunt stops
    at Q1 with a time step too small.
    """
    bits = []
    for name, width, code in (("t0", 4, setting[0]), ("t12", 5, setting[1])):
        for k in range(width):
            level = "v(vdd)" if (code >> k) & 1 else "0"
            bits.append(f"BT{name}_{k}  {name}_{k}  0  V = {level}")
    lines = (bits + [f"BLO{k}    lo{k}   0  V = v(vdd)" for k in range(5)]
             + [f"BHI{k}    hi{k}   0  V = v(vdd)" for k in range(5)])
    sources = "\n".join(lines)
    return f"""* trim: reference and array in DC at code 1023, trim codes {setting[0]} and {setting[1]}
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice

XREF   vdd 0 vbp vbc t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XCORE  vdd 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

VDD    vdd  0  {supply}
{sources}
{dc_lines(guesses)}
.control
set num_threads=1
save v(outp) v(vdd)
{control}
.endc
.end
"""


def dc_lines(guesses):
    if guesses is None:
        return ""
    return f"""
* A 1 TOhm shunt on every node keeps the operating point regular; it moves
* full scale by under 2 uV. The node guesses are the started-up state.
.option rshunt=1e12
.include {guesses}
"""


class Sweeps:
    """The DC sweeps of one run, each written to its own file."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def sweep(self, source, start, stop, step, supply=None, temp=None):
        count = max(1, int(round(abs(stop - start) / step)))
        step = (stop - start) / count
        name = f"sweep{self.count}"
        self.count += 1
        if supply is not None:
            self.lines.append(f"alter vdd dc = {supply}")
        if temp is not None:
            self.lines.append(f"option temp = {temp}")
        self.lines += [f"dc {source} {start} {stop} {step}", f"wrdata {name}.txt v(outp) v(vdd)"]
        return name


def read_sweep(folder, name):
    """A sweep as rows of (swept value, full scale in mV, supply in V)."""
    data = measure.read_columns(folder / f"{name}.txt", 4)
    return np.column_stack([data[:, 0], data[:, 1] * 1e3, data[:, 3]])


def run(folder, name, header, netlist, setting, sweeps, guesses):
    """Run one setting in its own folder; return that folder."""
    where = folder / name
    where.mkdir(exist_ok=True)
    path = where / "run.sp"
    path.write_text(deck(header, netlist, setting, "\n".join(sweeps.lines), guesses=guesses))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=where, capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise BenchError(f"ngspice failed on {name}; see {where / 'run.log'}")
    return where


# Supply ramps tried in turn: Q1 stops some mismatch samples at slow and fast
# with a time step too small early in a 1 us ramp, and none of the samples
# tried with a 10 ns ramp (Design failures, entry 15).
START_RAMPS_US = (0.01, 1, 10)
START_SETTLE_US = 11
START_KEEP_US = 0.4


def start(folder, header, netlist):
    """Start the part up in a transient and write its state as node guesses.

    The run ramps VDD to 3.3 V at the middle codes and 27 C and keeps the last
    0.4 us of 11 us after the ramp; the start-up row allows 50 us, and the
    typical part settles 5.9 us after a 1 us ramp. A ramp that stops is
    followed by the next. The guesses are the node voltages at the last
    point, device-internal nodes left out.
    """
    failures = []
    for number, ramp in enumerate(START_RAMPS_US):
        where = folder / f"start_{number}"
        where.mkdir(exist_ok=True)
        stop = ramp + START_SETTLE_US
        control = "\n".join([
            "set filetype=ascii",
            f"option temp = {trim.COLD_C}",
            "* the start-up bench's settings, which carry Q1 through the knee of the diodes",
            "option reltol=1e-3 gmin=1e-10",
            f"tran 100n {stop:g}u {stop - START_KEEP_US:g}u 200n",
            "write start.raw",
        ])
        text = deck(header, netlist, trim.MIDDLE, control,
                    supply=f"PWL(0 0 {ramp:g}u {TESTER_SUPPLY})").replace("save v(outp) v(vdd)\n", "")
        (where / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
        (where / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
            failures.append(f"{ramp:g} us ramp")
            continue
        guesses = where / "nodeset.inc"
        guesses.write_text("".join(f".nodeset v({name})={value:.6g}\n"
                                   for name, value in last_voltages(where / "start.raw").items()))
        return guesses
    raise BenchError(f"ngspice failed on every start-up ({', '.join(failures)}); see {folder}/start_*/run.log")


def last_voltages(path):
    """Node voltages at the last point of an ascii raw file, internal nodes left out."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        top = lines.index("Variables:")
        table = [lines[top + 1 + k].split() for k in range(count)]
        values = [line.split()[-1] for line in lines[lines.index("Values:") + 1:] if line.strip()]
        last = [float(value) for value in values[-count:]]
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not a raw file that can be read") from None
    if len(last) != count or not np.all(np.isfinite(last)):
        raise BenchError(f"{path} ends in an incomplete or non-finite point")
    voltages = {}
    for (_, name, kind), value in zip(table, last):
        if kind == "voltage" and "#" not in name and name.startswith("v(") and name.endswith(")"):
            voltages[name[2:-1]] = value
    if "outp" not in voltages:
        raise BenchError(f"{path} holds no v(outp)")
    return voltages


def tester_sweep():
    """27 to 85 C at the tester's supply."""
    sweeps = Sweeps()
    name = sweeps.sweep("temp", trim.COLD_C, trim.HOT_C, TESTER_STEP, supply=TESTER_SUPPLY)
    return sweeps, name


def ends(data, supply):
    """Full scale at the first and last point of a temperature sweep at one supply."""
    if not np.allclose(data[:, 2], supply, atol=1e-6):
        raise BenchError(f"a temperature sweep did not hold {supply} V")
    return data[0, 1], data[-1, 1]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    guesses = start(folder, header, netlist)

    # tester readings at 3.3 V, 27 and 85 C: middle codes, trim_r0 probe, trim_r12 probe
    settings = [trim.MIDDLE, (trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)]
    readings = []
    for number, setting in enumerate(settings):
        sweeps, name = tester_sweep()
        where = run(folder, f"reading_{number}", header, netlist, setting, sweeps, guesses)
        data = read_sweep(where, name)
        if not (np.isclose(data[0, 0], trim.COLD_C) and np.isclose(data[-1, 0], trim.HOT_C)):
            raise BenchError(f"{where} did not sweep from {trim.COLD_C} to {trim.HOT_C} C")
        for temp, value in zip((trim.COLD_C, trim.HOT_C), ends(data, TESTER_SUPPLY)):
            readings.append(trim.Reading(temp, *setting, value))
    middle = {r.temp_c: r.full_scale_mv for r in readings if (r.r0_code, r.r12_code) == trim.MIDDLE}
    result = trim.solve(readings)

    # the first reading again from a run of its own: the mismatch must repeat
    sweeps, name = tester_sweep()
    repeat = read_sweep(run(folder, "repeat", header, netlist, trim.MIDDLE, sweeps, guesses), name)
    if abs(repeat[0, 1] - middle[trim.COLD_C]) > REPEAT_TOLERANCE_MV:
        raise BenchError("a second run does not repeat the tester reading, so its mismatch differs")

    # verification at the chosen codes; each drift sweep leaves 27 C, next to the guesses
    sweeps = Sweeps()
    supply = sweeps.sweep("vdd", SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_STEP, temp=trim.COLD_C)
    drift = {}
    for volts in (SUPPLY_LOW, SUPPLY_HIGH):
        drift[volts] = [sweeps.sweep("temp", trim.COLD_C, end, DRIFT_STEP, supply=volts) for end in DRIFT_TEMPS]
    verify = run(folder, "verify", header, netlist, (result.r0_code, result.r12_code), sweeps, guesses)

    supply_sweep = read_sweep(verify, supply)
    at_corner = np.nonzero(np.isclose(supply_sweep[:, 2], corner_vdd, atol=1e-6))[0]
    if at_corner.size == 0:
        raise BenchError(f"the supply sweep holds no point at {corner_vdd} V")
    full_scale_27 = supply_sweep[at_corner[0], 1]
    at_tester = np.nonzero(np.isclose(supply_sweep[:, 2], TESTER_SUPPLY, atol=1e-6))[0]
    if at_tester.size == 0:
        raise BenchError(f"the supply sweep holds no point at {TESTER_SUPPLY} V")
    at_tester = supply_sweep[at_tester[0], 1]

    # box over -40 to 85 C at each supply, against full scale at 27 C
    boxes = []
    for volts, names in drift.items():
        data = np.vstack([read_sweep(verify, name) for name in names])
        ends(data, volts)
        data = data[np.argsort(data[:, 0])]
        if not (np.isclose(data[0, 0], DRIFT_TEMPS[0]) and np.isclose(data[-1, 0], DRIFT_TEMPS[1])):
            raise BenchError(f"the drift sweeps at {volts} V did not span {DRIFT_TEMPS} C")
        nominal = np.interp(trim.COLD_C, data[:, 0], data[:, 1])
        span = DRIFT_TEMPS[1] - DRIFT_TEMPS[0]
        boxes.append((data[:, 1].max() - data[:, 1].min()) / nominal / span * 1e6)

    untrimmed_slope = (middle[trim.HOT_C] - middle[trim.COLD_C]) / middle[trim.COLD_C] / (
        trim.HOT_C - trim.COLD_C) * 1e6
    figures = {
        "untrimmed_error_mv": middle[trim.COLD_C] - trim.TARGET_MV,
        "untrimmed_slope_ppm_per_c": untrimmed_slope,
        "r0_code": result.r0_code,
        "r12_code": result.r12_code,
        "predicted_full_scale_mv": result.full_scale_mv,
        "prediction_error_mv": at_tester - result.full_scale_mv,
        "full_scale_error_mv": full_scale_27 - trim.TARGET_MV,
        "drift_3v0_ppm_per_c": boxes[0],
        "drift_3v6_ppm_per_c": boxes[1],
        "drift_ppm_per_c": max(boxes),
        "supply_change_mv": float(supply_sweep[:, 1].max() - supply_sweep[:, 1].min()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.TrimError, KeyError) as error:
        sys.exit(f"trim: {error}")
