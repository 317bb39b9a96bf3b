# ----------------------------------------------------------------------------
# test_layout_networks.py: resistor network figures of okaref_core
# ----------------------------------------------------------------------------
import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def load_core():
    spec = importlib.util.spec_from_file_location("okaref_core_layout", ROOT / "layout" / "okaref_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


core = load_core()


# ----------------------------------------------------------------------------
# Arithmetic with known answers
# ----------------------------------------------------------------------------

def test_one_feed_is_a_plain_strip():
    assert core.collected_ohm(0.1, 2.0, [4.0]) == pytest.approx(0.2)


def test_four_feeds_share_the_strip():
    # drops at the feeds: 2, 2 + 5 * 3/4, then + 5 * 2/4, then + 5 * 1/4
    expected = (2.0 + 5.75 + 8.25 + 9.5) / 4
    for distances in ([2, 7, 12, 17], [17, 12, 7, 2], [12, 2, 17, 7]):
        assert core.collected_ohm(1.0, 1.0, distances) == pytest.approx(expected)


@pytest.mark.parametrize("height, distances", [(1.0, []), (0.0, [1.0]), (1.0, [2.0, -1.0])])
def test_strip_without_a_shape_is_refused(height, distances):
    with pytest.raises(ValueError):
        core.collected_ohm(0.1, height, distances)


def test_link_between_rows():
    # 1.09 um of metal1 between the bar centres, across four 3.96 um bars
    assert core.link_ohm(core.RL_ROW + 1) == pytest.approx(0.110 * 1.09 / (4 * 3.96), rel=1e-3)


def test_remainder_is_the_rl_side_beyond_its_share():
    assert core.remainder(rm_side=3.1, rl_side=0.2) == pytest.approx(0.1)
    assert core.remainder(rm_side=0.2, rl_side=3.1) == pytest.approx(3.1 - 0.2 / 31)


# ----------------------------------------------------------------------------
# Drawn networks
# ----------------------------------------------------------------------------

def test_both_networks_meet_the_remainder_rule():
    figures = core.report_figures()
    for network in "pn":
        rm_side = figures[f"rm_links_{network}_ohm"] + figures[f"long_link_{network}_ohm"]
        rl_side = figures[f"rl_link_{network}_ohm"] + figures[f"return_{network}_ohm"]
        assert figures[f"return_{network}_ohm"] > 0
        assert figures[f"remainder_{network}_ohm"] == pytest.approx(rl_side - rm_side / 31)
        assert abs(figures[f"remainder_{network}_ohm"]) <= 0.1


def test_long_links_and_returns_are_alike():
    figures = core.report_figures()
    assert figures["long_link_p_ohm"] == pytest.approx(figures["long_link_n_ohm"], rel=0.01)
    assert figures["return_p_ohm"] == pytest.approx(figures["return_n_ohm"], rel=0.02)


def test_rl_sits_at_the_centroid_of_its_rm():
    for network in "pn":
        rows = [row for row in core.group_tiles(network) if row != core.RL_ROW]
        assert len(rows) == 31
        assert abs(sum(rows) / len(rows) - core.RL_ROW) < 0.1


def test_dummy_rows_close_both_ends_and_the_middle():
    nets = core.dummy_nets()
    for row in (0, core.PORT_ROW, core.NET_ROWS - 1):
        assert all((column, row) in nets for column in range(core.NET_COLUMNS))
    assert core.UPPER_TOP == core.NET_ROWS - 2
    assert len(nets) == 2 * core.NET_ROWS + 3 * (core.NET_COLUMNS - 2)


# ----------------------------------------------------------------------------
# Netlist against the drawing
# ----------------------------------------------------------------------------

def netlist_resistors():
    text = (ROOT / "cells" / "okaref_core.spice").read_text()
    return [line.split() for line in text.splitlines() if re.match(r"XR[PND]\d", line)]


def test_netlist_dummies_are_the_drawn_ones():
    listed = {}
    for name, first, second, bulk, model, *_ in netlist_resistors():
        if name.startswith("XRD"):
            row, column = map(int, re.fullmatch(r"XRD(\d+)_(\d+)", name).groups())
            assert first == second and bulk == "vss" and model == "rppd"
            listed[(column, row)] = first
    assert listed == core.dummy_nets()


def test_netlist_groups_are_four_segments():
    for network in "pn":
        groups = {}
        for name, first, second, *_ in netlist_resistors():
            if name.startswith(f"XR{network.upper()}"):
                groups.setdefault(name.split("_")[0], set()).add((first, second))
                assert name.count("_") == 1
        assert len(groups) == 32
        assert all(len(ends) == 1 for ends in groups.values())
        assert groups[f"XR{network.upper()}00"] == {(f"bot{network}", f"agnd{network}")}


# ----------------------------------------------------------------------------
# Printed report
# ----------------------------------------------------------------------------

def test_report_case_is_read():
    figures = core.parse_report((CASES / "layout_report.txt").read_text())
    assert figures["return_p_ohm"] == pytest.approx(0.2081)
    assert figures["remainder_n_ohm"] == pytest.approx(0.002504)


def test_garbled_report_is_refused():
    with pytest.raises(ValueError):
        core.parse_report((CASES / "layout_report_garbled.txt").read_text())


def test_report_without_a_return_is_refused():
    text = (CASES / "layout_report.txt").read_text()
    kept = "\n".join(line for line in text.splitlines() if not line.startswith("return_n_ohm"))
    with pytest.raises(ValueError, match="return_n_ohm"):
        core.parse_report(kept)


def test_script_prints_the_computed_figures(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    run = subprocess.run([python, str(ROOT / "layout" / "okaref_core.py"), str(tmp_path / "core.gds")],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    printed = core.parse_report(run.stdout)
    computed = core.report_figures()
    assert set(computed) <= set(printed)
    for name, value in computed.items():
        assert printed[name] == pytest.approx(value, rel=1e-3, abs=1e-9)
