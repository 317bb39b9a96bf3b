# ----------------------------------------------------------------------------
# test_startup.py: shifter changes and enable of the start-up post
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from okaref import measure, startup

CASES = Path(__file__).parent / "cases"

TIME = np.linspace(0, 160e-6, 16001)
SUPPLY = 3.0 * np.clip(TIME / 100e-6, 0, 1)
LOGIC = 1.08 * np.clip(TIME / 100e-6, 0, 1)


def step(at, rising=True):
    """A line that switches to the other rail at time at."""
    high = TIME >= at if rising else TIME < at
    return np.where(high, SUPPLY, 0.0)


def pulse(start, end):
    return np.where((TIME >= start) & (TIME < end), SUPPLY, 0.0)


def write_lines(path, columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = np.column_stack([TIME] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def bench_columns(lines=None, enable_at=80e-6, trim_low=-0.02):
    """Every column of the bench: inputs at code 1023 and middle trims, lines that follow them at 79 us."""
    high = {"lo0", "lo1", "lo2", "lo3", "lo4", "hi0", "hi1", "hi2", "hi3", "hi4", "t0_3", "t12_4"}
    columns = {"vdd": SUPPLY, "vddd": LOGIC, startup.ENABLE: step(enable_at)}
    for name, source in startup.SHIFTERS.items():
        columns[name] = step(79e-6) if name in high else np.zeros_like(TIME)
        columns[source] = LOGIC if name in high else np.zeros_like(TIME)
    for index, name in enumerate(startup.TRIM_NODES):
        columns[name] = np.where((TIME > 79e-6) & (TIME < 79.1e-6), trim_low * (index + 1) / 10, 0.0)
    columns.update(lines or {})
    return columns


# ----------------------------------------------------------------------------
# Changes of one line
# ----------------------------------------------------------------------------

def test_one_rising_change_at_half_supply():
    ramp = np.clip((TIME - 40e-6) / 20e-6, 0, 1) * SUPPLY
    found = startup.changes(TIME, ramp, SUPPLY)
    assert len(found) == 1
    assert found[0][1] == 1
    assert found[0][0] == pytest.approx(50e-6, abs=0.2e-6)


def test_both_directions_in_either_order():
    assert [d for _, d in startup.changes(TIME, pulse(40e-6, 60e-6), SUPPLY)] == [1, -1]
    # high at the supply floor counts as a rise, then the fall
    assert [d for _, d in startup.changes(TIME, step(60e-6, rising=False), SUPPLY)] == [1, -1]


def test_leakage_below_floor_is_no_change():
    half = SUPPLY * np.where(SUPPLY < 0.7, 0.6, 0.0)
    assert startup.changes(TIME, half, SUPPLY) == []


def test_enable_time_and_never_enabled():
    assert startup.enable_time(TIME, step(80e-6), SUPPLY) == pytest.approx(80e-6, abs=0.02e-6)
    with pytest.raises(measure.MeasureError):
        startup.enable_time(TIME, np.zeros_like(TIME), SUPPLY)


# ----------------------------------------------------------------------------
# Shifter figures
# ----------------------------------------------------------------------------

def figures(lines, inputs, enable_at=80e-6):
    return startup.shifter_figures(TIME, lines, inputs, step(enable_at), SUPPLY, LOGIC)


def test_change_before_and_after_enable():
    lines = {"early": step(70e-6), "late": step(90e-6)}
    inputs = {"early": LOGIC, "late": LOGIC}
    result = figures(lines, inputs)
    assert result["shifter_changes_after_enable"] == 1
    assert result["shifter_changes_max"] == 1
    assert result["shifter_changes_wrong_way"] == 0
    # the same lines with the enable moved ahead of both, then behind both
    assert figures(lines, inputs, enable_at=60e-6)["shifter_changes_after_enable"] == 2
    assert figures(lines, inputs, enable_at=95e-6)["shifter_changes_after_enable"] == 0


def test_wrong_way_and_most_changes():
    lines = {"glitch": pulse(40e-6, 60e-6), "steady": np.zeros_like(TIME)}
    inputs = {"glitch": np.zeros_like(TIME), "steady": np.zeros_like(TIME)}
    result = figures(lines, inputs)
    assert result["shifter_changes_max"] == 2
    assert result["shifter_changes_wrong_way"] == 1
    # input high: the rise is right, the fall is wrong and so is the final state
    inputs["glitch"] = LOGIC
    assert figures(lines, inputs)["shifter_changes_wrong_way"] == 2


def test_line_that_never_follows_its_input_is_wrong():
    result = figures({"stuck": np.zeros_like(TIME)}, {"stuck": LOGIC})
    assert result["shifter_changes_wrong_way"] == 1
    assert result["shifter_changes_max"] == 0


# ----------------------------------------------------------------------------
# Lines file
# ----------------------------------------------------------------------------

def test_bench_file_known(tmp_path):
    path = tmp_path / "startup_lines.txt"
    write_lines(path, bench_columns(trim_low=-0.02))
    result = startup.evaluate_lines(path)
    assert result["shifter_changes_after_enable"] == 0
    assert result["shifter_changes_max"] == 1
    assert result["shifter_changes_wrong_way"] == 0
    assert result["enable_us"] == pytest.approx(80, abs=0.02)
    assert result["trim_node_min_v"] == pytest.approx(-0.02)


def test_bench_file_flip_after_enable(tmp_path):
    path = tmp_path / "startup_lines.txt"
    write_lines(path, bench_columns({"t12_4": step(85e-6), "t0_0": pulse(30e-6, 85e-6)}))
    result = startup.evaluate_lines(path)
    assert result["shifter_changes_after_enable"] == 2
    assert result["shifter_changes_max"] == 2
    assert result["shifter_changes_wrong_way"] == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        startup.evaluate_lines(tmp_path / "startup_lines.txt")


def test_missing_column_fails(tmp_path):
    columns = bench_columns()
    del columns["t12_4"]
    path = tmp_path / "startup_lines.txt"
    write_lines(path, columns)
    with pytest.raises(measure.MeasureError, match="t12_4"):
        startup.evaluate_lines(path)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        startup.read_table(CASES / "startup_lines_garbled.txt", ["vdd", "lo0"])
