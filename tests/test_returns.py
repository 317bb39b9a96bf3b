# ----------------------------------------------------------------------------
# test_returns.py: network returns of the wrapper against the layout print
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "cells" / "okaref_array.spice"
RETURNS = {"RRETP": "return_p_ohm", "RRETN": "return_n_ohm"}


def load_core():
    spec = importlib.util.spec_from_file_location("okaref_core_returns", ROOT / "layout" / "okaref_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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


def test_wrapper_returns_match_layout_print():
    figures = load_core().report_figures()
    values = wrapper_returns(WRAPPER.read_text())
    for card, name in RETURNS.items():
        assert values[card] == pytest.approx(figures[name], rel=1e-3)


def test_wrapper_without_a_return_fails():
    with pytest.raises(ValueError):
        wrapper_returns("XCORE a b okaref_core\nRRETP agndp gndp 0.1\n")


def test_wrapper_garbled_return_fails():
    with pytest.raises(ValueError):
        wrapper_returns("RRETP agndp gndp\nRRETN agndn gndn 0.1\n")
