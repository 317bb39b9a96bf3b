# ----------------------------------------------------------------------------
# startup.py: post of the startup bench
# ----------------------------------------------------------------------------
"""Start-up time of full scale, and the power-up changes of the level shifters."""

import math
from pathlib import Path

import numpy as np

from okaref import measure

# shifter output and its input, as named in benches/analog.inc
SHIFTERS = {
    "lo0": "b0", "lo1": "b1", "lo2": "b2", "lo3": "b3", "lo4": "b4",
    "hi0": "b5", "hi1": "b6", "hi2": "b7", "hi3": "b8", "hi4": "b9",
    "t0_0": "tr0_0", "t0_1": "tr0_1", "t0_2": "tr0_2", "t0_3": "tr0_3",
    "t12_0": "tr12_0", "t12_1": "tr12_1", "t12_2": "tr12_2", "t12_3": "tr12_3", "t12_4": "tr12_4",
}
ENABLE = "xref.xstart.en"
TRIM_NODES = [f"xref.xbanba.r{side}t{tap}" for side in (1, 2) for tap in range(5)]

# Below this VDD the high-voltage devices at ss and -40 C are at or below
# threshold, and on the 1 us ramp a line still sits near VDD/2 at 0.95 V, so
# it has no logic state yet.
# Lines are taken as low until then, so one that is high at the floor counts
# as a rising change.
SUPPLY_FLOOR_V = 1.0


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

def read_table(path, names):
    """Read wrdata output with one time column and a name row; return time and the named columns."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise measure.MeasureError(f"{path} holds no data")
    header = [word[2:-1] if word.startswith("v(") and word.endswith(")") else word
              for word in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise measure.MeasureError(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number row") from None
        if len(values) != len(header):
            raise measure.MeasureError(f"{path}:{number}: {len(values)} columns, expected {len(header)}")
        rows.append(values)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a non-finite value")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


# ----------------------------------------------------------------------------
# Changes of state
# ----------------------------------------------------------------------------

def changes(time, volts, supply, floor=SUPPLY_FLOOR_V):
    """Crossings of supply/2 by a line while the supply is above floor, as (time, +1 or -1)."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not (time.shape == volts.shape == supply.shape) or time.size < 2:
        raise measure.MeasureError("a line and its supply need the same two or more samples")
    valid = np.nonzero(supply >= floor)[0]
    if valid.size == 0:
        raise measure.MeasureError(f"the supply never reaches {floor} V")
    margin = volts - supply / 2
    found = []
    if margin[valid[0]] > 0:
        found.append((float(time[valid[0]]), 1))
    state = margin[valid[0]] > 0
    previous = valid[0]
    for index in valid[1:]:
        high = margin[index] > 0
        if high != state:
            # interpolate the crossing between the two samples
            m0, m1 = margin[previous], margin[index]
            t0, t1 = time[previous], time[index]
            crossing = t0 + (t1 - t0) * m0 / (m0 - m1) if m0 != m1 else t1
            found.append((float(crossing), 1 if high else -1))
            state = high
        previous = index
    return found


def enable_time(time, enable, supply, floor=SUPPLY_FLOOR_V):
    """Time at which the enable first rises through supply/2."""
    for crossing, direction in changes(time, enable, supply, floor):
        if direction > 0:
            return crossing
    raise measure.MeasureError("the start-up enable never rises")


def shifter_figures(time, lines, inputs, enable, supply, logic_supply):
    """Changes after the enable, the most changes of one line, and the changes away from its input.

    A line whose last state differs from its input counts as a wrong-way
    change too, so a shifter that never follows its input fails.
    """
    enabled = enable_time(time, enable, supply)
    after = 0
    most = 0
    wrong = 0
    for name, volts in lines.items():
        found = changes(time, volts, supply)
        level = inputs[name][-1] > logic_supply[-1] / 2
        after += sum(1 for crossing, _ in found if crossing > enabled)
        most = max(most, len(found))
        wrong += sum(1 for _, direction in found if (direction > 0) != level)
        if (volts[-1] > supply[-1] / 2) != level:
            wrong += 1
    return {
        "enable_us": enabled * 1e6,
        "shifter_changes_after_enable": after,
        "shifter_changes_max": most,
        "shifter_changes_wrong_way": wrong,
    }


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def evaluate(path):
    time, waves = measure.read_waves(path, ["outp", "ramp_us"])
    ramp_end = waves["ramp_us"][0] * 1e-6
    settle = measure.startup_time(time, waves["outp"], ramp_end)
    return {"settle_us": settle * 1e6, "final_full_scale_mv": waves["outp"][-1] * 1e3}


def evaluate_lines(path):
    names = ["vdd", "vddd", ENABLE] + list(SHIFTERS) + list(SHIFTERS.values()) + TRIM_NODES
    time, waves = read_table(path, names)
    lines = {name: waves[name] for name in SHIFTERS}
    inputs = {name: waves[source] for name, source in SHIFTERS.items()}
    figures = shifter_figures(time, lines, inputs, waves[ENABLE], waves["vdd"], waves["vddd"])
    lowest = min(float(np.min(waves[name])) for name in TRIM_NODES)
    if not math.isfinite(lowest):
        raise measure.MeasureError("no trim node voltage")
    figures["trim_node_min_v"] = lowest
    return figures


def main():
    measure.post("startup", "startup.txt", evaluate)
    measure.post("startup", "startup_lines.txt", evaluate_lines)


if __name__ == "__main__":
    main()
