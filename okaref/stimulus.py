# ----------------------------------------------------------------------------
# stimulus.py: clock, reset and code sources for the clocked benches
# ----------------------------------------------------------------------------
"""Write the PWL sources of the clocked benches and the codes that they apply.

Every source reaches the macro through SOURCE_OHMS with EDGE_S edges. The
code changes half a period before the rising clock edge that loads it.
The clocked benches start with uic from a supply ramp of RAMP_S, with the
clock still and the register in reset until CLOCK_START_S, by which time
the reference has settled.
"""

import sys
from pathlib import Path

PERIOD_S = 100e-9
EDGE_S = 0.5e-9
SOURCE_OHMS = 100
RESET_CYCLES = 0

# supply ramp and reference start-up of the clocked benches
RAMP_S = 10e-9
KNEE_S = (20e-9, 0.4e-6)
CLOCK_START_S = 12e-6

# The step limit holds for the whole run, start-up included. At 5 ns the
# start-up cost the function bench 49 s more at tt, and at 200 ns its
# error moved from 0.0067 to 0.0107 LSB. 10 ns gave 0.0071 LSB.
MAX_STEP_S = 10e-9

# Once the clock runs, the function and current benches take trtol = 70,
# which loosens the step control tenfold while Newton keeps reltol = 1e-4.
# At tt the function bench then read 0.0234 LSB against 0.0108 (the largest
# move, 0.023 LSB, at the 511 to 512 carry) in 6.6 minutes against 11.0,
# and the current bench 0.6009 mA in 1.7 minutes against 2.7. The settling
# bench keeps the default, since it reads a 0.25 mV band through the edge.
CLOCK_TRTOL = {"function": 70, "settling": 7, "current": 70}

RAMP_START = 496

# every carry 2^k - 1 to 2^k, full-scale steps, and a 33-code ramp through 511 to 512
FUNCTION_CODES = ([0, 1023, 0]
                  + [code for k in range(1, 10) for code in (2 ** k - 1, 2 ** k)]
                  + list(range(RAMP_START, RAMP_START + 33))
                  + [1023, 0, 1023])

SETTLING_HOLD = 4
# full-scale steps, then the major carry both ways from mid-scale
SETTLING_CODES = [0, 1023, 0, 511, 512, 511]
SETTLING_STEPS = ((0, 1023), (1023, 0))
GLITCH_STEPS = ((511, 512), (512, 511))

CURRENT_CODES = [0, 1023] * 5

# code 0, each bit alone with the major carries read as the pairs 2^k - 1, 2^k, full scale
LINEARITY_CODES = ([0] + [2 ** k for k in range(5)]
                   + [code for k in range(5, 10) for code in (2 ** k - 1, 2 ** k)]
                   + [1023])


def schedule(codes, hold=1):
    """(load time, code) for each code, after the start-up and the reset cycles."""
    start = CLOCK_START_S + (RESET_CYCLES + 1) * PERIOD_S
    return [(start + index * hold * PERIOD_S, code) for index, code in enumerate(codes)]


def pwl(points):
    text = " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points)
    return f"PWL({text})"


def level_points(changes, high, low=0):
    """PWL points of a level that takes each (time, state) with EDGE_S edges."""
    points = [(0.0, high if changes[0][1] else low)]
    state = changes[0][1]
    for time, new in changes[1:]:
        if new != state:
            points.append((time, high if state else low))
            points.append((time + EDGE_S, high if new else low))
            state = new
    return points


def ramped(points):
    """PWL points of a level that rises with the supply from 0 V over RAMP_S."""
    return [(0.0, 0), (RAMP_S, points[0][1])] + points[1:]


def sources(codes, hold=1, trtol=7):
    """Supplies, clock, reset, code lines and run of a clocked bench.

    The register is held in reset through the start-up, so no idle clock
    cycles precede the first load. The knee of the start-up, the clock's
    start, the trtol of the clocked part and the end of the run go to the
    deck as .csparam values.
    """
    loads = schedule(codes, hold)
    stop = loads[-1][0] + hold * PERIOD_S
    cycles = int(round((stop - CLOCK_START_S) / PERIOD_S)) + 1

    lines = [f"VDD    vdd      0  PWL(0 0 {RAMP_S * 1e9:g}n {{vdd}})",
             f"VDDD   vddd     0  PWL(0 0 {RAMP_S * 1e9:g}n {{vddd}})"]

    clock = [(0.0, 0)]
    for k in range(cycles):
        rise = CLOCK_START_S + k * PERIOD_S
        clock += [(rise, 0), (rise + EDGE_S, 1),
                  (rise + PERIOD_S / 2, 1), (rise + PERIOD_S / 2 + EDGE_S, 0)]
    lines += [f"VCLK   clk_s    0  {pwl([(t, f'{{vddd*{v}}}') for t, v in clock])}",
              f"RCLK   clk_s    clk  {SOURCE_OHMS}"]

    release = CLOCK_START_S + RESET_CYCLES * PERIOD_S + PERIOD_S / 2
    reset = [(0.0, 0), (release, 0), (release + EDGE_S, 1)]
    lines += [f"VRST   rst_s    0  {pwl([(t, f'{{vddd*{v}}}') for t, v in reset])}",
              f"RRST   rst_s    rst_n  {SOURCE_OHMS}"]

    for bit in range(10):
        changes = [(0.0, (codes[0] >> bit) & 1)]
        changes += [(t - PERIOD_S / 2, (code >> bit) & 1) for t, code in loads]
        points = ramped(level_points(changes, 1, 0))
        lines += [f"VC{bit}    c{bit}_s     0  {pwl([(t, f'{{vddd*{v}}}') for t, v in points])}",
                  f"RC{bit}    c{bit}_s     code{bit}  {SOURCE_OHMS}"]

    lines += [f".csparam knee_start = {KNEE_S[0]:g}",
              f".csparam knee_end = {KNEE_S[1]:g}",
              f".csparam clock_start = {CLOCK_START_S:g}",
              f".csparam clock_trtol = {trtol:g}",
              f".csparam run_end = {stop:g}"]
    lines.append(f".tran 1n {stop * 1e9:.1f}n 0 {MAX_STEP_S * 1e9:g}n uic")
    return "\n".join(lines) + "\n"


LINEARITY_RAMP_S = 10e-9
# The power-up hold starts the reference once the injector is enabled, up to
# 1.9 us into the run in some slow samples, so the careful window runs to 3 us.
LINEARITY_KNEE_S = (20e-9, 3e-6)
LINEARITY_PACED_S = 11.5e-6
LINEARITY_START_S = 12e-6
LINEARITY_HOLD_S = 250e-9

# Edges of 10 and 20 ns took up to twice the Newton iterations at slow, and
# 20 ns stopped a fast sample at Q1 inside the holds.
LINEARITY_EDGE_S = 5e-9

# Step limit over the holds. At 35 ns the held codes still moved by up to
# 0.007 LSB over the read window, at 25 ns by at most 0.0015 LSB.
LINEARITY_STEP_S = 25e-9


def held_sources(codes):
    """Supply ramp and bit sources of the linearity transient.

    VDD and the code lines ramp together in LINEARITY_RAMP_S to full scale
    (code 1023), which the reference holds while it starts up and settles
    until LINEARITY_START_S. Code k of the list is then held from
    LINEARITY_START_S + k * LINEARITY_HOLD_S, and every hold ends in a DC
    state (the settling row allows 80 ns to 0.25 mV). The bits move with
    LINEARITY_EDGE_S edges through SOURCE_OHMS, so the switching inverters
    pass their thresholds in the transient, where Newton follows them, and
    every edge is a breakpoint. The phase times go to the deck as .csparam
    values, at which its run changes the solver options.

    The .tran line gives LINEARITY_STEP_S as its print step and no maximum
    step. ngspice then limits the step to the print step, unless the
    variable nostepsizelimit is set, and the deck clears that variable at
    LINEARITY_PACED_S.
    """
    lines = [f"VDD    vdd    0  PWL(0 0 {LINEARITY_RAMP_S * 1e9:g}n {{vdd}})"]
    for bit in range(10):
        points = [(0.0, 0), (LINEARITY_RAMP_S, 1)]
        state = 1
        for k, code in enumerate(codes):
            level = (code >> bit) & 1
            if level != state:
                edge = LINEARITY_START_S + k * LINEARITY_HOLD_S
                points += [(edge, state), (edge + LINEARITY_EDGE_S, level)]
                state = level
        line = f"lo{bit}" if bit < 5 else f"hi{bit - 5}"
        lines += [f"VB{bit}    b{bit}_s  0  {pwl([(t, f'{{vdd*{v}}}') for t, v in points])}",
                  f"RB{bit}    b{bit}_s  {line}  {SOURCE_OHMS}"]
    stop = LINEARITY_START_S + len(codes) * LINEARITY_HOLD_S
    lines += [f".csparam linearity_knee_start = {LINEARITY_KNEE_S[0]:g}",
              f".csparam linearity_knee_end = {LINEARITY_KNEE_S[1]:g}",
              f".csparam linearity_paced = {LINEARITY_PACED_S:g}",
              f".csparam linearity_start = {LINEARITY_START_S:g}",
              f".csparam linearity_hold = {LINEARITY_HOLD_S:g}",
              f".csparam linearity_holds = {len(codes)}",
              f".csparam linearity_end = {stop:g}"]
    lines.append(f".tran {LINEARITY_STEP_S * 1e9:g}n {stop * 1e9:.1f}n 0 uic")
    return "\n".join(lines) + "\n"


BENCHES = {
    "function": (FUNCTION_CODES, 1),
    "settling": (SETTLING_CODES, SETTLING_HOLD),
    "current": (CURRENT_CODES, 1),
}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m okaref.stimulus FOLDER")
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, (codes, hold) in BENCHES.items():
        header = f"* {name}.cir: generated by okaref/stimulus.py, do not edit\n"
        (folder / f"{name}.cir").write_text(header + sources(codes, hold, CLOCK_TRTOL[name]))
    header = "* linearity.cir: generated by okaref/stimulus.py, do not edit\n"
    (folder / "linearity.cir").write_text(header + held_sources(LINEARITY_CODES))


if __name__ == "__main__":
    main(sys.argv)
