# ----------------------------------------------------------------------------
# logicbench.py: register bench around the model, and the reset test
# ----------------------------------------------------------------------------
"""Check okaref_reg against a reference model of itself, through the macro's model.

The register runs in Icarus inside ngspice (d_cosim) and drives the
Verilog-A model of the macro at its default parameters, so each output
reads code x 0.5 mV on outp and (1023 - code) x 0.5 mV on outn. Seeded
random codes are loaded at 10 MS/s while the reset is asserted and released
at and between clock edges. Every output is read late in its period and
compared with the codes that the reference model allows there.

The Icarus reset test then runs from power-up with every register unknown
and counts output bits that are still unknown once the reset is asserted.
"""

import bisect
import os
import random
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from okaref import measure
from okaref.stimulus import EDGE_S, PERIOD_S, SOURCE_OHMS, level_points, pwl

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "build" / "model" / "okaref.osdi"

SEED = 2718
CODES = 1000
BITS = 10
FULL_CODE = 2 ** BITS - 1
LSB_V = measure.LSB_V
TOLERANCE_V = LSB_V / 2

VDD = 3.3
VDDD = 1.2
LOAD_F = 2e-12
TRIM_R0 = 8
TRIM_R12 = 16

# first rising edge, read point after each edge, and the reset's first release
FIRST_EDGE_S = 200e-9
READ_S = 90e-9
START_RELEASE = (1, 50e-9)
MAX_STEP_S = 5e-9

# Reset episodes, repeated every EPISODE_CYCLES: (cycle, offset after its
# edge) of the assertion and of the release. An assertion between edges
# comes at most 30 ns after the edge, so that the outputs (5 ns through
# 2.5 kOhm and 2 pF) have settled by the read.
EPISODE_CYCLES = 250
EPISODES = [
    ((40, 30e-9), (42, 50e-9)),
    ((80, 0.0), (83, 0.0)),
    ((120, 25e-9), (122, 0.0)),
    ((160, 0.0), (161, 40e-9)),
    ((200, 20e-9), (200, 60e-9)),
    ((230, 0.0), (230, 50e-9)),
]

# d_cosim reports a missing Icarus image or a port count that differs from
# the deck's only as a message, and the run goes on with idle outputs.
FAILURE = re.compile(r"^\s*(Error|Fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open|Instance: \S+\s+Message:",
                     re.I | re.M)
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Schedule and reference model
# ----------------------------------------------------------------------------

def edge_time(cycle):
    return FIRST_EDGE_S + cycle * PERIOD_S


def schedule(seed=SEED, count=CODES):
    """Codes for each edge and the reset level changes, as (time, level)."""
    generator = random.Random(seed)
    codes = [generator.randrange(FULL_CODE + 1) for _ in range(count)]
    resets = [(0.0, 0), (edge_time(START_RELEASE[0]) + START_RELEASE[1], 1)]
    for base in range(0, count, EPISODE_CYCLES):
        for (assert_cycle, assert_offset), (release_cycle, release_offset) in EPISODES:
            if base + release_cycle >= count:
                continue
            resets.append((edge_time(base + assert_cycle) + assert_offset, 0))
            resets.append((edge_time(base + release_cycle) + release_offset, 1))
    return codes, resets


def reference(edges, resets, reads):
    """Codes that the register may hold at each read time.

    edges are (time, code) of the rising clock edges, resets the (time,
    level) changes of rst_n from time 0 on. An assertion clears the register
    at once, and an edge loads the code unless the reset is asserted. A
    release on a clock edge violates recovery, so that edge may either load
    the code or leave the register at 0.
    """
    if not resets or resets[0] != (0.0, 0):
        raise BenchError("the reset must be asserted from time 0")
    events = {}
    for time, code in edges:
        events.setdefault(round(time * 1e15), {})["edge"] = code
    for time, level in resets:
        events.setdefault(round(time * 1e15), {})["assert" if level == 0 else "release"] = True

    level = 0
    state = {0}
    history = []
    for key in sorted(events):
        event = events[key]
        if event.get("assert"):
            level = 0
            state = {0}
        elif event.get("release") and "edge" in event:
            level = 1
            state = {0, event["edge"]}
        else:
            if event.get("release"):
                level = 1
            if "edge" in event:
                state = {0} if level == 0 else {event["edge"]}
        history.append((key, frozenset(state)))

    times = [time for time, _ in history]
    allowed = []
    for read in reads:
        index = bisect.bisect_right(times, round(read * 1e15))
        allowed.append(history[index - 1][1] if index else frozenset({0}))
    return allowed


def mismatches(allowed, outp, outn):
    """Reads whose outputs match none of the allowed codes."""
    if not (len(allowed) == len(outp) == len(outn)):
        raise BenchError("the reads and the expected codes differ in number")
    count = 0
    for codes, positive, negative in zip(allowed, outp, outn):
        if not (np.isfinite(positive) and np.isfinite(negative)):
            raise BenchError("an output read is not finite")
        if not any(abs(positive - code * LSB_V) <= TOLERANCE_V
                   and abs(negative - (FULL_CODE - code) * LSB_V) <= TOLERANCE_V
                   for code in codes):
            count += 1
    return count


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sources(codes, resets):
    def scale(points):
        return pwl([(t, f"{VDDD * v:g}") for t, v in points])

    stop = edge_time(len(codes))

    clock = [(0.0, 0)]
    for cycle in range(len(codes) + 1):
        rise = edge_time(cycle)
        clock += [(rise, 0), (rise + EDGE_S, 1),
                  (rise + PERIOD_S / 2, 1), (rise + PERIOD_S / 2 + EDGE_S, 0)]
    lines = [f"VCLK   clk_s     0  {scale(clock)}",
             f"RCLK   clk_s     clk  {SOURCE_OHMS}",
             f"VRST   rst_s     0  {scale(level_points(resets, 1, 0))}",
             f"RRST   rst_s     rst_n  {SOURCE_OHMS}"]

    for bit in range(BITS):
        changes = [(0.0, (codes[0] >> bit) & 1)]
        changes += [(edge_time(cycle) - PERIOD_S / 2, (code >> bit) & 1)
                    for cycle, code in enumerate(codes)]
        lines += [f"VC{bit}    c{bit}_s     0  {scale(level_points(changes, 1, 0))}",
                  f"RC{bit}    c{bit}_s     code_in{bit}  {SOURCE_OHMS}"]
    return lines, stop


def deck(codes, resets, model):
    high = list(range(BITS - 1, -1, -1))
    inputs = "clk rst_n " + " ".join(f"code_in{bit}" for bit in high)
    logic_in = "d_clk d_rst_n " + " ".join(f"d_in{bit}" for bit in high)
    logic_out = " ".join(f"d_q{bit}" for bit in high)
    levels = " ".join(f"q{bit}" for bit in high)
    trims = [(f"trim_r0_{bit}", (TRIM_R0 >> bit) & 1) for bit in range(4)]
    trims += [(f"trim_r12_{bit}", (TRIM_R12 >> bit) & 1) for bit in range(5)]
    stimulus, stop = sources(codes, resets)

    lines = ["* logic: okaref_reg in Icarus through d_cosim, driving the macro's model",
             "",
             "* supplies and static trims at the middle codes",
             f"VDD    vdd       0  {VDD}",
             f"VDDD   vddd      0  {VDDD}"]
    lines += [f"V{name.upper():9s} {name:10s} 0  {VDDD * level:g}" for name, level in trims]
    lines += ["", "* clock, reset and code lines"] + stimulus
    lines += ["",
              "* register",
              f"AIN    [{inputs}] [{logic_in}] to_logic",
              f".model to_logic adc_bridge(in_low={VDDD / 2:g} in_high={VDDD / 2:g})",
              f"ADUT   [{logic_in}] [{logic_out}] register",
              '.model register d_cosim simulation="ivlng" sim_args=["okaref_reg"]',
              f"AOUT   [{logic_out}] [{levels}] to_level",
              f".model to_level dac_bridge(out_low=0 out_high={VDDD:g} out_undef={VDDD / 2:g}"
              f" t_rise={EDGE_S:g} t_fall={EDGE_S:g})",
              "",
              "* macro model and loads",
              "N1     vdd vddd 0 " + " ".join(f"q{bit}" for bit in range(BITS)),
              "+      " + " ".join(name for name, _ in trims),
              "+      outp outn okaref_model",
              ".model okaref_model okaref_model",
              f"COUTP  outp      0  {LOAD_F:g}",
              f"COUTN  outn      0  {LOAD_F:g}",
              "",
              ".temp 27",
              "",
              ".control",
              "set num_threads=1",
              f"pre_osdi {model}",
              "save v(outp) v(outn)",
              f"tran 1n {stop * 1e9:.1f}n 0 {MAX_STEP_S * 1e9:g}n",
              "wrdata logic.txt v(outp) v(outn)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / log).write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def printed(text, names):
    """Integer figures printed as 'name = N', each exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise BenchError(f"{name} is printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return {name: found[name] for name in names}


def model_bench(folder):
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing (make model)")
    run(["iverilog", "-g2012", "-I", str(RTL), "-o", "okaref_reg", str(RTL / "tb" / "okaref_reg_cosim.v")],
        folder, "iverilog_cosim.log")

    codes, resets = schedule()
    (folder / "logic.sp").write_text(deck(codes, resets, MODEL))
    log = run(["ngspice", "-b", "logic.sp"], folder, "ngspice.log")
    if FAILURE.search(log):
        raise BenchError(f"ngspice reported an error, see {folder / 'ngspice.log'}")

    time, waves = measure.read_waves(folder / "logic.txt", ["outp", "outn"])
    reads = [edge_time(0) - PERIOD_S + READ_S] + [edge_time(cycle) + READ_S for cycle in range(len(codes))]
    if reads[-1] > time[-1] or reads[0] < time[0]:
        raise BenchError("the run ends before the last read")
    edges = [(edge_time(cycle), code) for cycle, code in enumerate(codes)]
    allowed = reference(edges, resets, reads)
    outp = np.interp(reads, time, waves["outp"])
    outn = np.interp(reads, time, waves["outn"])
    return len(reads), mismatches(allowed, outp, outn)


def reset_test(folder, register=RTL / "okaref_reg.sv"):
    run(["iverilog", "-g2012", "-o", "reset_tb", str(register),
         str(RTL / "tb" / "okaref_reg_reset_tb.sv")], folder, "iverilog_reset.log")
    text = run(["vvp", "-n", "reset_tb"], folder, "reset_tb.log")
    figures = printed(text, ["power_up_unknown", "reset_checks", "unknown_outputs"])
    if figures["power_up_unknown"] != BITS:
        raise BenchError(f"{figures['power_up_unknown']} of {BITS} outputs were unknown at power-up")
    if figures["reset_checks"] < 1:
        raise BenchError("the reset test checked nothing")
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    checked, failures = model_bench(folder)
    if checked < 1:
        raise BenchError("the bench checked no code")
    reset = reset_test(folder)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60
    print(f"seed = {SEED}")
    print(f"codes_checked = {checked}")
    print(f"failures = {failures}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"logic_cpu_minutes = {minutes:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        sys.exit(f"logic: {error}")
