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

The readings and the verification run in one ngspice process, which the
bench drives through its pipes, so the circuit is read once and never
reset. Select sources, which alter sets, give the trim bits, and every new
trim setting starts from its own operating point on the guesses. The
verification ends by repeating the first reading, which must agree with it
to 0.01 mV.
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
# One drift sweep for each supply, from 85 C down to -40 C. Newton followed
# steps of 8.9 C through the cold in all 30 samples, while steps of 10.4 C
# lost it in 4 of them and 12.5 C below -15 C, after which ngspice fell back
# on gmin stepping for 13 to 19 s.
DRIFT_HOT = trim.HOT_C
DRIFT_COLD = -40.0
DRIFT_STEPS = 14
REPEAT_TOLERANCE_MV = 0.01
CODE_VECTORS = "v(outp) v(vdd) v(code_r0) v(code_r12)"
DRIFT_FILE = "drift.txt"

# Nodes left out of the guesses. The bench's own sources fix the trim lines
# and the nodes that select them. The trim lines' inverses and the tap
# multiplexer follow the code, and a middle-code guess there sends Newton
# into gmin stepping at other codes. Thermal and HBT-internal nodes and the
# inner nodes of resistor chains follow their neighbours, and every guess
# costs a scan of all 12,500 equations in each iteration that holds it.
UNGUESSED = re.compile(r"""
    ^step$ | ^sel_ | ^bit_ | ^code_r0$ | ^code_r12$
  | ^t0_\d+$ | ^t12_\d+$ | \.t0_\d+b$ | \.m\d+_\d+$
  | \.dt$ | \.t$ | \.s1$
  | \.r\d+[sbt]\d+(_\d+)?$ | \.[rz]\d+$ | \.str[np]\d+$ | \.rd\d+$
""", re.X)

TRANSISTOR = re.compile(r"mos|npn|pnp", re.I)
FAILURE = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command", re.I | re.M)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Decks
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


def passive_nets(netlist, cell="okaref_core"):
    """Inner nets of one subcircuit that no transistor terminal touches.

    In the extracted core these are the nets between resistor segments and
    the nets that only wiring capacitors held, which the extracted netlist
    ties to ground through 1e15 Ohm. Both follow their neighbours in every
    Newton iteration, so a guess there costs time and adds nothing.
    """
    cards = []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside = False
    ports = set()
    touched = {}
    for card in cards:
        words = card.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == cell
            ports = set(words[2:])
            continue
        if words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0][0] not in "xrc":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] == "x":
            model, nodes = nodes[-1], nodes[:-1]
        else:
            model, nodes = words[0][0], nodes[:2]
        for node in nodes:
            touched[node] = touched.get(node, False) or bool(TRANSISTOR.search(model))
    if not touched:
        raise BenchError(f"{netlist} holds no subcircuit {cell}")
    return {node for node, active in touched.items() if not active and node not in ports and node != "0"}


# The tester readings step the codes from the trim_r0 probe through the
# middle codes to the trim_r12 probe, so that each step changes one code only.
PROBE_SEQUENCE = [(trim.PROBE_R0, trim.MIDDLE[1]), trim.MIDDLE, (trim.MIDDLE[0], trim.PROBE_R12)]
PROBE_MIDDLE = PROBE_SEQUENCE.index(trim.MIDDLE)
TRIM_BITS = (("r0", "t0", 4), ("r12", "t12", 5))


def trim_bits(setting):
    """The bit values (0 or 1) of every trim line at a code pair, by line name."""
    values = {}
    for (_, node, width), code in zip(TRIM_BITS, setting):
        for bit in range(width):
            values[f"{node}_{bit}"] = (code >> bit) & 1
    return values


def code_sources(setting):
    """Select sources for the trim bits, the probe step, and the trim lines at the VDD level.

    Each line is v(vdd) times its bit, and the bit is a select source plus a
    piecewise-linear step term, so Newton sees the exact change of every
    line when alter or a sweep moves the codes. A floor() decoder, with no
    derivative, cost six more iterations in each operating point.
    """
    lines = [f"VSTEP     step        0  DC {PROBE_MIDDLE}"]
    middle = trim_bits(trim.MIDDLE)
    probes = [trim_bits(pair) for pair in PROBE_SEQUENCE]
    for line, value in trim_bits(setting).items():
        table = ", ".join(f"{k}, {probe[line] - middle[line]}" for k, probe in enumerate(probes))
        lines += [f"VS{line:<7} sel_{line:<6} 0  DC {value}",
                  f"BB{line:<7} bit_{line:<6} 0  V = v(sel_{line})+pwl(v(step), {table})",
                  f"BT{line:<7} {line:<10} 0  V = v(vdd)*v(bit_{line})"]
    for name, node, width in TRIM_BITS:
        weights = " + ".join(f"{2 ** bit}*v(bit_{node}_{bit})" for bit in range(width))
        lines.append(f"BM{name:<7} code_{name:<5} 0  V = {weights}")
    return lines


def deck(header, netlist, control="", setting=trim.MIDDLE, supply=f"{TESTER_SUPPLY}", guesses=None):
    """The part at one trim setting, with optional control lines.

    With guesses (a file of .nodeset lines) the deck is a DC one and has the
    node shunt; without, it is the start-up transient, which the shunt stops
    at Q1 with a time step too small.
    """
    sources = "\n".join(code_sources(setting)
                        + [f"BLO{k}     lo{k}    0  V = v(vdd)" for k in range(5)]
                        + [f"BHI{k}     hi{k}    0  V = v(vdd)" for k in range(5)])
    block = f".control\n{control}\n.endc\n" if control else ""
    return f"""* trim: reference and array in DC at code 1023
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice
.include {ROOT}/cells/okaref_array.spice

* ----------------------------------------------------------------------------
* Part
* ----------------------------------------------------------------------------
XREF   vdd vddd 0 vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
VDDD   vddd 0 {{vddd}}
XARRAY vdd 0 0 0 vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_array

* ----------------------------------------------------------------------------
* Supply, trim codes and code lines
* ----------------------------------------------------------------------------
VDD      vdd       0  {supply}
{sources}
{dc_lines(guesses)}
{block}.end
"""


def dc_lines(guesses):
    if guesses is None:
        return ""
    return f"""
* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* A 1 TOhm shunt on every node keeps the operating point regular; it moves
* full scale by under 2 uV. KLU takes half the time of the Sparse solver
* over the node guesses. At reltol = 1e-4 an operating point at 85 C ended
* 7 uV from the value that a sweep from 27 C reached, so the DC runs take
* 1e-6. The node guesses are the started-up state.
.option rshunt=1e12 klu reltol=1e-6
.include {guesses}
"""


def dc_failure(returncode, log):
    """Why a DC run's results cannot be used, or None.

    Where gmin and source stepping both fail, ngspice takes a transient
    operating point instead, and sweeps continued from it were seen to end
    on a wrong state (the trim_r0 probe of one tt sample read 4.7 mV low at
    85 C), so such a run is refused.
    """
    if returncode != 0 or FAILURE.search(log):
        return "failed in ngspice"
    if re.search(r"^Note: Transient op started", log, re.M):
        return "found no DC operating point and fell back on a transient one"
    return None


# ----------------------------------------------------------------------------
# DC process
# ----------------------------------------------------------------------------

class Simulator:
    """One ngspice process on the DC deck, given its commands through a pipe.

    The bench reads each batch of results before it sends the next, so the
    trim procedure runs between the readings and the verification without a
    second process reading the circuit again.
    """

    MARK = "okaref-trim-batch-done"
    VECTORS = CODE_VECTORS

    def __init__(self, where, header, netlist, guesses):
        self.where = Path(where)
        self.where.mkdir(exist_ok=True)
        (self.where / "run.sp").write_text(self.deck(header, netlist, guesses))
        self.log = self.where / "run.log"
        self.log.write_text("")
        self.process = subprocess.Popen(
            ["ngspice", "-p", "run.sp"], cwd=self.where, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.run(["set num_threads=1", "set noaskquit", f"save {self.VECTORS}"])

    def deck(self, header, netlist, guesses):
        return deck(header, netlist, guesses=guesses)

    def run(self, lines):
        """Send control lines, wait until ngspice has done them, and check its output."""
        self.process.stdin.write("\n".join(lines + [f"echo {self.MARK}"]) + "\n")
        self.process.stdin.flush()
        output = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            output.append(line)
        else:
            self.close()
            raise BenchError(f"ngspice stopped before the end of a batch; see {self.log}")
        text = "".join(output)
        with self.log.open("a") as log:
            log.write(text)
        problem = dc_failure(0, text)
        if problem:
            self.close()
            raise BenchError(f"the DC run {problem}; see {self.log}")

    def sweep(self, analysis, vectors="v(outp) v(vdd)", temp=None, supply=None, setting=None):
        """Run one DC analysis and write the given vectors to a file of its own; return its path."""
        name = f"sweep{self.count}.txt"
        self.count += 1
        lines = []
        if setting is not None:
            lines += [f"alter vs{line} dc = {value}" for line, value in trim_bits(setting).items()]
        if supply is not None:
            lines.append(f"alter vdd dc = {supply}")
        if temp is not None:
            lines.append(f"option temp = {temp}")
        self.run(lines + [f"dc {analysis}", f"wrdata {name} {vectors}"])
        return self.where / name

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        rest = self.process.stdout.read()
        with self.log.open("a") as log:
            log.write(rest)
        return self.process.wait()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        returncode = self.close()
        if exception[0] is None and returncode != 0:
            raise BenchError(f"ngspice ended with status {returncode}; see {self.log}")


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
    point, without device-internal nodes, the nodes in UNGUESSED and the
    passive nets of the core.
    """
    passive = {f"xarray.xcore.{net}" for net in passive_nets(netlist)}
    failures = []
    for number, ramp in enumerate(START_RAMPS_US):
        where = folder / f"start_{number}"
        where.mkdir(exist_ok=True)
        stop = ramp + START_SETTLE_US
        control = "\n".join([
            "set num_threads=1",
            "set filetype=ascii",
            f"option temp = {trim.COLD_C}",
            "* the start-up bench's settings, which carry Q1 through the knee of the diodes",
            "option reltol=1e-3 gmin=1e-10",
            f"tran 100n {stop:g}u {stop - START_KEEP_US:g}u 200n",
            "write start.raw",
        ])
        text = deck(header, netlist, control, supply=f"PWL(0 0 {ramp:g}u {TESTER_SUPPLY})")
        (where / "run.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
        (where / "run.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
            failures.append(f"{ramp:g} us ramp")
            continue
        guesses = where / "nodeset.inc"
        guesses.write_text(nodesets(last_voltages(where / "start.raw"), passive))
        return guesses
    raise BenchError(f"ngspice failed on every start-up ({', '.join(failures)}); see {folder}/start_*/run.log")


def nodesets(voltages, passive=()):
    """.nodeset lines for the node voltages that serve as guesses."""
    return "".join(f".nodeset v({name})={value:.6g}\n" for name, value in voltages.items()
                   if not UNGUESSED.search(name) and name not in passive)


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

def read_sweep(path):
    """A sweep as rows of (swept value, full scale in mV, supply in V)."""
    data = measure.read_columns(path, 4)
    return np.column_stack([data[:, 0], data[:, 1] * 1e3, data[:, 3]])


def code_rows(path, expected):
    """Full scale in mV by code pair from a sweep over trim codes at the tester's supply."""
    data = measure.read_columns(path, 8)
    found = [(int(round(row[5])), int(round(row[7]))) for row in data]
    if found != list(expected) or not np.allclose(data[:, 3], TESTER_SUPPLY, atol=1e-6):
        raise BenchError(f"{path} does not hold the codes {list(expected)} at {TESTER_SUPPLY} V")
    return {pair: row[1] * 1e3 for pair, row in zip(found, data)}


def reading(sim, setting):
    """Full scale at 27 and 85 C at one trim setting and 3.3 V, each from its own operating point."""
    values = []
    for temp in (trim.COLD_C, trim.HOT_C):
        path = sim.sweep(f"vdd {TESTER_SUPPLY} {TESTER_SUPPLY} 1", CODE_VECTORS,
                         temp=temp, supply=TESTER_SUPPLY, setting=setting)
        values.append(code_rows(path, [setting])[setting])
    return tuple(values)


def tester_readings_of(sim):
    """The six tester readings, by code pair: one operating point at each temperature.

    The first step of each sweep is an operating point at the trim_r0 probe,
    and the middle codes and the trim_r12 probe follow by continuation.
    """
    values = {}
    for temp in (trim.COLD_C, trim.HOT_C):
        path = sim.sweep(f"vstep 0 {len(PROBE_SEQUENCE) - 1} 1", CODE_VECTORS,
                         temp=temp, supply=TESTER_SUPPLY, setting=trim.MIDDLE)
        for pair, value in code_rows(path, PROBE_SEQUENCE).items():
            values.setdefault(pair, []).append(value)
    return {pair: tuple(pair_values) for pair, pair_values in values.items()}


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
    """Box over -40 to 85 C in ppm/C against full scale at 27 C, from rows of one supply."""
    if not np.allclose(data[:, 2], volts, atol=1e-6):
        raise BenchError(f"a temperature sweep did not hold {volts} V")
    data = data[np.argsort(data[:, 0], kind="stable")]
    if not (np.isclose(data[0, 0], DRIFT_COLD) and np.isclose(data[-1, 0], DRIFT_HOT)):
        raise BenchError(f"the drift points at {volts} V do not span {DRIFT_COLD} to {DRIFT_HOT} C")
    at_nominal = np.isclose(data[:, 0], trim.COLD_C)
    if not at_nominal.any():
        raise BenchError(f"the drift points at {volts} V hold no point at {trim.COLD_C} C")
    nominal = data[at_nominal, 1][0]
    return (data[:, 1].max() - data[:, 1].min()) / nominal / (DRIFT_HOT - DRIFT_COLD) * 1e6


def drift_rows(path, supplies, steps=DRIFT_STEPS):
    """Rows of the nested drift sweep, one array a supply."""
    data = read_sweep(path)
    if len(data) != len(supplies) * (steps + 1):
        raise BenchError(f"{path} holds {len(data)} points, expected {len(supplies) * (steps + 1)}")
    blocks = np.split(data, len(supplies))
    for block, volts in zip(blocks, supplies):
        if not np.allclose(block[:, 0], np.linspace(DRIFT_HOT, DRIFT_COLD, steps + 1), atol=1e-6):
            raise BenchError(f"{path} does not sweep {DRIFT_HOT} to {DRIFT_COLD} C at {volts} V")
    return blocks


def write_drift(path, curves):
    """Full scale in mV against temperature at 3.0 and 3.6 V, for the datasheet's plot."""
    rows = [curve[np.argsort(curve[:, 0], kind="stable")] for curve in curves]
    if not np.allclose(rows[0][:, 0], rows[1][:, 0]):
        raise BenchError("the drift sweeps at 3.0 and 3.6 V hold different temperatures")
    names = ["temp_c"] + [f"fs_{row[0, 2]:.1f}".replace(".", "v") + "_mv" for row in rows]
    np.savetxt(path, np.column_stack([rows[0][:, 0], rows[0][:, 1], rows[1][:, 1]]),
               fmt="%10.5f", header="  ".join(names))


def verify(sim, result, first, corner_vdd):
    """Figures of the chosen codes, and the repeat of the first reading."""
    chosen = (result.r0_code, result.r12_code)

    # supply sweep at 27 C
    supply_path = sim.sweep(f"vdd {SUPPLY_LOW} {SUPPLY_HIGH} {SUPPLY_STEP}", temp=trim.COLD_C, setting=chosen)
    supply_sweep = read_sweep(supply_path)
    points = {}
    for volts in (SUPPLY_LOW, TESTER_SUPPLY, SUPPLY_HIGH, corner_vdd):
        found = np.nonzero(np.isclose(supply_sweep[:, 2], volts, atol=1e-6))[0]
        if found.size == 0:
            raise BenchError(f"the supply sweep holds no point at {volts} V")
        points[volts] = supply_sweep[found[0], 1]

    # drift at both supply ends, each from its own operating point at 85 C
    # The 27 C point of each supply comes from the supply sweep. The sweeps
    # stop half a step beyond their last point, since ngspice drops a last
    # point that the sum of inexact steps carries past the stop value.
    step = (DRIFT_COLD - DRIFT_HOT) / DRIFT_STEPS
    supplies = (SUPPLY_LOW, SUPPLY_HIGH)
    span = SUPPLY_HIGH - SUPPLY_LOW
    drift_path = sim.sweep(f"temp {DRIFT_HOT} {DRIFT_COLD + step / 2!r} {step!r} "
                           f"vdd {SUPPLY_LOW} {SUPPLY_HIGH + span / 2!r} {span!r}", temp=DRIFT_HOT)
    curves = [np.vstack([block, [[trim.COLD_C, points[volts], volts]]])
              for block, volts in zip(drift_rows(drift_path, supplies), supplies)]
    boxes = [drift_box(curve, volts) for curve, volts in zip(curves, supplies)]
    write_drift(sim.where.parent / DRIFT_FILE, curves)

    # the first reading again, after every other setting: nothing may have stayed behind
    again = reading(sim, trim.MIDDLE)
    if not repeats(first, again):
        raise BenchError(f"the middle codes read {again} at the end against {first} at first")

    return {
        "prediction_error_mv": points[TESTER_SUPPLY] - result.full_scale_mv,
        "full_scale_error_mv": points[corner_vdd] - trim.TARGET_MV,
        "drift_3v0_ppm_per_c": boxes[0],
        "drift_3v6_ppm_per_c": boxes[1],
        "drift_ppm_per_c": max(boxes),
        "supply_change_mv": float(supply_sweep[:, 1].max() - supply_sweep[:, 1].min()),
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])
    corner_vdd = float(os.environ["SIGNOFF_VDD"])

    guesses = start(folder, header, netlist)

    with Simulator(folder / "dc", header, netlist, guesses) as sim:
        # tester readings at 3.3 V, 27 and 85 C: middle codes, trim_r0 probe, trim_r12 probe
        taken = tester_readings_of(sim)
        values = [taken[setting] for setting in TESTER_SETTINGS]
        middle = dict(zip((trim.COLD_C, trim.HOT_C), values[0]))
        result = trim.solve(tester_readings(values))
        checked = verify(sim, result, values[0], corner_vdd)

    untrimmed_slope = (middle[trim.HOT_C] - middle[trim.COLD_C]) / middle[trim.COLD_C] / (
        trim.HOT_C - trim.COLD_C) * 1e6
    figures = {
        "untrimmed_error_mv": middle[trim.COLD_C] - trim.TARGET_MV,
        "untrimmed_slope_ppm_per_c": untrimmed_slope,
        "r0_code": result.r0_code,
        "r12_code": result.r12_code,
        "predicted_full_scale_mv": result.full_scale_mv,
        **checked,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, trim.TrimError, KeyError) as error:
        sys.exit(f"trim: {error}")
