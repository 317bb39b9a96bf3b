# ----------------------------------------------------------------------------
# test_returns.py: network returns of the wrapper against the layout print
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "cells" / "okaref_array.spice"
LAYOUT = ROOT / "layout" / "okaref_core.py"
RETURNS = {"RRETP": "return_p_ohm", "RRETN": "return_n_ohm"}


def wrapper_returns(text):
    """Ohms of each return resistor in the wrapper subcircuit."""
    values = {}
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper() in RETURNS:
            if len(words) != 4:
                raise ValueError(f"unexpected return card: {line}")
            values[words[0].upper()] = float(words[3])
    missing = set(RETURNS) - set(values)
    if missing:
        raise ValueError(f"the wrapper has no {', '.join(sorted(missing))}")
    return values


def layout_print(text):
    """name = value lines of the layout script's resistance print."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_layout(tmp_path):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    result = subprocess.run([python, str(LAYOUT), str(tmp_path / "okaref_core.gds")],
                            capture_output=True, text=True, cwd=ROOT, check=False)
    assert result.returncode == 0, result.stderr
    return layout_print(result.stdout)


def test_wrapper_returns_match_layout_print(tmp_path):
    figures = run_layout(tmp_path)
    values = wrapper_returns(WRAPPER.read_text())
    for card, name in RETURNS.items():
        assert name in figures, f"the layout script prints no {name}"
        assert values[card] == pytest.approx(figures[name], rel=0.01, abs=1e-4)


def test_layout_remainders_within_budget(tmp_path):
    figures = run_layout(tmp_path)
    for name in ("remainder_p_ohm", "remainder_n_ohm"):
        assert name in figures, f"the layout script prints no {name}"
        assert abs(figures[name]) <= 0.1


def test_wrapper_without_a_return_fails():
    with pytest.raises(ValueError):
        wrapper_returns("XCORE a b okaref_core\nRRETP agndp gndp 0.1\n")


def test_wrapper_garbled_return_fails():
    with pytest.raises(ValueError):
        wrapper_returns("RRETP agndp gndp\nRRETN agndn gndn 0.1\n")


def test_layout_print_reads_values():
    assert layout_print("return_p_ohm = 0.0843\nnoise\nremainder_p_ohm = -0.012\n") == {
        "return_p_ohm": 0.0843, "remainder_p_ohm": -0.012}
