# ----------------------------------------------------------------------------
# trimbench.py: trim bench, tester readings, procedure and verification
# ----------------------------------------------------------------------------
"""Trim one part at one corner and sample, then verify it.

The part is the reference and the array in DC at code 1023, with the trim
and code lines driven at the VDD level that the level shifters give. A cold
operating point of this circuit fails in some mismatch samples, so each
sample first starts up in a transient at the middle codes, 27 C and 3.3 V,
and every DC analysis of the sample takes that state as its node guesses.
The DC runs carry a 1 TOhm shunt on every node, since the kit's OSDI
devices add no gmin across their junctions.

One run takes the six tester readings, one trim setting after another. A
run keeps its mismatch across alterparam and reset, and the reset gives
each setting a fresh start from the guesses. A second run verifies the
chosen codes and then repeats the first reading after a reset, which must
agree with the first run to 0.01 mV.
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
SUPPLY_STEP = 0.15
TESTER_SUPPLY = 3.3
# Drift legs from 27 C, as (end, step). Newton loses the cold leg at some
# codes with 13.4 C steps and falls back on gmin stepping, which costs a
# minute, so the cold leg takes 6.7 C.
DRIFT_LEGS = ((-40.0, 6.7), (85.0, 11.6))
REPEAT_TOLERANCE_MV = 0.01

# Nodes left out of the guesses. The trim lines, their inverses and the tap
# multiplexer follow the code, and a middle-code guess there sends Newton
# into gmin stepping at other codes. Thermal and HBT-internal nodes and the
# inner nodes of resistor chains follow their neighbours, and every guess
# costs a scan of all 11000 equations in each iteration that holds it.
UNGUESSED = re.compile(r"""
    ^t0_\d+$ | ^t12_\d+$ | \.t0_\d+b$ | \.m\d+_\d+$
  | \.dt$ | \.t$ | \.s1$
  | \.r\d+[sbt]\d+(_\d+)?$ | \.[rz]\d+$ | \.str[np]\d+$ | \.rd\d+$
""", re.X)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks and runs
# ----------------------------------------------------------------------------

def dc_netlist(folder, netlist):
    """The blocks without their capacitors, written into folder.

    Every run of the procedure ends in DC, where a capacitor carries nothing.
    The extracted core's 6,749 wiring capacitors made the start-up transient
    six times and the DC runs one and a half times slower, and leave the DC
    readings within 1e-11 V.
    """
    kept = []
    dropped = False
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and dropped:
            continue
        dropped = line[:1] in "Cc"
        if not dropped:
            kept.append(line)
    path = Path(folder) / "cells_dc.spice"
    path.write_text("\n".join(kept) + "\n")
    return str(path)


def trim_parameters(setting):
    """The .param value (0 or 1) of every trim bit at a code pair."""
    values = {}
    for name, width, code in (("r0", 4, setting[0]), ("r12", 5, setting[1])):
        for bit in range(width):
            values[f"trim_{name}_{bit}"] = (code >> bit) & 1
    return values


def deck(header, netlist, setting, control, supply=f"{TESTER_SUPPLY}", guesses=None):
    """The part at one trim setting, its control lines given.

    With guesses (a file of .nodeset lines) the deck is a DC one and has the
    node shunt; without, it is the start-up transient, which the shunt stops
    at Q1 with a time step too small.
    """
    parameters = " ".join(f"{name}={value}" for name, value in trim_parameters(setting).items())
    lines = [f"BTt0_{k}   t0_{k}   0  V = {{trim_r0_{k}}}*v(vdd)" for k in range(4)]
    lines += [f"BTt12_{k}  t12_{k}  0  V = {{trim_r12_{k}}}*v(vdd)" for k in range(5)]
    lines += [f"BLO{k}     lo{k}    0  V = v(vdd)" for k in range(5)]
    lines += [f"BHI{k}     hi{k}    0  V = v(vdd)" for k in range(5)]
    sources = "\n".join(lines)
    return f"""* trim: reference and array in DC at code 1023, from trim codes {setting[0]} and {setting[1]}
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice

XREF   vdd 0 vbp vbc t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
XCORE  vdd 0 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_core

.param {parameters}
VDD     vdd   0  {supply}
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


class Control:
    """The control lines of one DC run, each sweep written to its own file."""

    def __init__(self):
        self.lines = []
        self.count = 0

    def setting(self, setting):
        """Move to other trim codes, from a reset and the guesses."""
        self.lines += [f"alterparam {name} = {value}" for name, value in trim_parameters(setting).items()]
        self.lines.append("reset")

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

    def reading(self):
        """27 C, then 85 C continued from it, at the tester's supply."""
        return self.sweep("temp", trim.COLD_C, trim.HOT_C, trim.HOT_C - trim.COLD_C, supply=TESTER_SUPPLY)


def read_sweep(folder, name):
    """A sweep as rows of (swept value, full scale in mV, supply in V)."""
    data = measure.read_columns(folder / f"{name}.txt", 4)
    return np.column_stack([data[:, 0], data[:, 1] * 1e3, data[:, 3]])


def run(folder, name, header, netlist, setting, control, guesses):
    """Run a DC deck that starts at one setting in its own folder; return that folder."""
    where = folder / name
    where.mkdir(exist_ok=True)
    path = where / "run.sp"
    path.write_text(deck(header, netlist, setting, "\n".join(control.lines), guesses=guesses))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=where, capture_output=True, text=True)
    (where / "run.log").write_text(result.stdout + result.stderr)
    problem = dc_failure(result.returncode, result.stdout + result.stderr)
    if problem:
        raise BenchError(f"{name} {problem}; see {where / 'run.log'}")
    return where


def dc_failure(returncode, log):
    """Why a DC run's results cannot be used, or None.

    Where gmin and source stepping both fail, ngspice takes a transient
    operating point instead, and sweeps continued from it were seen to end
    on a wrong state (the trim_r0 probe of one tt sample read 4.7 mV low at
    85 C), so such a run is refused.
    """
    if returncode != 0 or re.search(r"^Error", log, re.M):
        return "failed in ngspice"
    if re.search(r"^Note: Transient op started", log, re.M):
        return "found no DC operating point and fell back on a transient one"
    return None


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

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
    point, without device-internal nodes and the nodes in UNGUESSED.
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
        guesses.write_text(nodesets(last_voltages(where / "start.raw")))
        return guesses
    raise BenchError(f"ngspice failed on every start-up ({', '.join(failures)}); see {folder}/start_*/run.log")


def nodesets(voltages):
    """.nodeset lines for the node voltages that serve as guesses."""
    return "".join(f".nodeset v({name})={value:.6g}\n"
                   for name, value in voltages.items() if not UNGUESSED.search(name))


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


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def ends(data, supply):
    """Full scale at the first and last point of a temperature sweep at one supply."""
    if not np.allclose(data[:, 2], supply, atol=1e-6):
        raise BenchError(f"a temperature sweep did not hold {supply} V")
    return data[0, 1], data[-1, 1]


def reading_ends(folder, name):
    """Full scale at 27 and 85 C from one reading's sweep."""
    data = read_sweep(folder, name)
    if len(data) != 2 or not (np.isclose(data[0, 0], trim.COLD_C) and np.isclose(data[1, 0], trim.HOT_C)):
        raise BenchError(f"{folder / name}.txt is not a reading at {trim.COLD_C} and {trim.HOT_C} C")
    return ends(data, TESTER_SUPPLY)


def readings(folder, name, header, netlist, settings, guesses):
    """Full scale at 27 and 85 C for each setting, from one run."""
    control = Control()
    names = []
    for number, setting in enumerate(settings):
        if number:
            control.setting(setting)
        names.append(control.reading())
    where = run(folder, name, header, netlist, settings[0], control, guesses)
    return [reading_ends(where, sweep) for sweep in names]


TESTER_SETTINGS = [trim.MIDDLE, (trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)]


def tester_readings(values):
    """The trim procedure's readings from the full scale of TESTER_SETTINGS."""
    table = []
    for setting, pair in zip(TESTER_SETTINGS, values):
        for temp, value in zip((trim.COLD_C, trim.HOT_C), pair):
            table.append(trim.Reading(temp, *setting, value))
    return table


def repeats(first, again, tolerance=REPEAT_TOLERANCE_MV):
    """True when a repeated reading (27 and 85 C) agrees with the first."""
    return len(first) == len(again) == 2 and all(
        np.isfinite(a) and np.isfinite(b) and abs(a - b) <= tolerance for a, b in zip(first, again))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def drift_box(data, volts):
    """Box over -40 to 85 C in ppm/C against full scale at 27 C, from the legs of one supply."""
    ends(data, volts)
    data = data[np.argsort(data[:, 0], kind="stable")]
    low, high = DRIFT_LEGS[0][0], DRIFT_LEGS[1][0]
    if not (np.isclose(data[0, 0], low) and np.isclose(data[-1, 0], high)):
        raise BenchError(f"the drift sweeps at {volts} V did not span {low} to {high} C")
    at_nominal = np.isclose(data[:, 0], trim.COLD_C)
    if not at_nominal.any():
        raise BenchError(f"the drift sweeps at {volts} V hold no point at {trim.COLD_C} C")
    nominal = data[at_nominal, 1][0]
    return (data[:, 1].max() - data[:, 1].min()) / nominal / (high - low) * 1e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    guesses = start(folder, header, netlist)

    # tester readings at 3.3 V, 27 and 85 C: middle codes, trim_r0 probe, trim_r12 probe
    values = readings(folder, "readings", header, netlist, TESTER_SETTINGS, guesses)
    middle = dict(zip((trim.COLD_C, trim.HOT_C), values[0]))
    result = trim.solve(tester_readings(values))

    # verification at the chosen codes; each drift leg leaves 27 C, next to the guesses
    control = Control()
    supply = control.sweep("vdd", SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_STEP, temp=trim.COLD_C)
    drift = {volts: [control.sweep("temp", trim.COLD_C, end, step, supply=volts) for end, step in DRIFT_LEGS]
             for volts in (SUPPLY_LOW, SUPPLY_HIGH)}

    # the first reading again after a reset: the mismatch must repeat
    control.setting(trim.MIDDLE)
    repeat = control.reading()
    verify = run(folder, "verify", header, netlist, (result.r0_code, result.r12_code), control, guesses)
    if not repeats(values[0], reading_ends(verify, repeat)):
        raise BenchError("the verify run does not repeat the first tester reading, so its mismatch differs")

    supply_sweep = read_sweep(verify, supply)
    points = {}
    for volts in (SUPPLY_LOW, TESTER_SUPPLY, SUPPLY_HIGH, corner_vdd):
        found = np.nonzero(np.isclose(supply_sweep[:, 2], volts, atol=1e-6))[0]
        if found.size == 0:
            raise BenchError(f"the supply sweep holds no point at {volts} V")
        points[volts] = supply_sweep[found[0], 1]

    boxes = [drift_box(np.vstack([read_sweep(verify, name) for name in names]), volts)
             for volts, names in drift.items()]

    untrimmed_slope = (middle[trim.HOT_C] - middle[trim.COLD_C]) / middle[trim.COLD_C] / (
        trim.HOT_C - trim.COLD_C) * 1e6
    figures = {
        "untrimmed_error_mv": middle[trim.COLD_C] - trim.TARGET_MV,
        "untrimmed_slope_ppm_per_c": untrimmed_slope,
        "r0_code": result.r0_code,
        "r12_code": result.r12_code,
        "predicted_full_scale_mv": result.full_scale_mv,
        "prediction_error_mv": points[TESTER_SUPPLY] - result.full_scale_mv,
        "full_scale_error_mv": points[corner_vdd] - trim.TARGET_MV,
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
