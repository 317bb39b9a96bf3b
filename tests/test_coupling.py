# ----------------------------------------------------------------------------
# test_coupling.py: output coupling read from an extracted netlist
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from okaref import coupling
from okaref.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case_figures():
    return coupling.figures(coupling.read_capacitors(CASES / "coupling_core.spice"))


# ----------------------------------------------------------------------------
# Known capacitors
# ----------------------------------------------------------------------------

def test_both_node_orders_add_up():
    values = case_figures()
    assert values["coupling_outp_hi4_ff"] == pytest.approx(2.0)
    assert values["coupling_outn_hi3_ff"] == pytest.approx(0.75)


def test_scale_letters_and_continuation():
    values = case_figures()
    assert values["coupling_botp_lo2_ff"] == pytest.approx(0.3)
    assert values["coupling_botn_lo4_ff"] == pytest.approx(0.4)


def test_only_the_core_is_read():
    pairs = coupling.read_capacitors(CASES / "coupling_core.spice")
    assert pairs[("hi4", "outp")] == pytest.approx(2.0e-15)


def test_absent_pair_is_zero():
    assert case_figures()["coupling_outp_lo1_ff"] == 0.0


def test_worst_select_in_both_orders():
    values = case_figures()
    # outp's worst is the last select line, outn's the first
    assert values["coupling_outp_select_ff"] == pytest.approx(2.0)
    assert values["coupling_outn_select_ff"] == pytest.approx(3.0)
    assert values["coupling_botp_select_ff"] == pytest.approx(0.3)
    assert values["coupling_select_ff"] == pytest.approx(3.0)


def test_worst_between_outputs():
    values = case_figures()
    assert values["coupling_outp_outn_ff"] == pytest.approx(1.25)
    assert values["coupling_outn_botp_ff"] == pytest.approx(0.1)
    assert values["coupling_outputs_ff"] == pytest.approx(2.5)


def test_wiring_total():
    assert case_figures()["wiring_outp_ff"] == pytest.approx(2.0 + 1.2 + 1.25 + 10.0)


def test_bias_lines_to_switching_nets():
    values = case_figures()
    assert values["coupling_vbp_switching_ff"] == pytest.approx(0.25)
    assert values["coupling_vbc_switching_ff"] == pytest.approx(0.01)
    assert values["wiring_vbp_ff"] == pytest.approx(2000.25)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_netlist(tmp_path):
    with pytest.raises(MeasureError):
        coupling.read_capacitors(tmp_path / "none.spice")


def test_garbled_value():
    with pytest.raises(MeasureError):
        coupling.read_capacitors(CASES / "coupling_garbled.spice")


def edited_case(tmp_path, old, new):
    text = (CASES / "coupling_core.spice").read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_truncated_subcircuit(tmp_path):
    text = (CASES / "coupling_core.spice").read_text()
    path = tmp_path / "truncated.spice"
    path.write_text(text[:text.index(".ends okaref_core")])
    with pytest.raises(MeasureError):
        coupling.read_capacitors(path)


def test_other_cell_only(tmp_path):
    with pytest.raises(MeasureError):
        coupling.read_capacitors(edited_case(tmp_path, "okaref_core", "okaref_copy"))


@pytest.mark.parametrize("card", ["Cw14 hi2 vss 1p\n", "Cw18 vbc lo0 0.01f\nCw19 vbc vss 1p\n"])
def test_net_without_capacitor(tmp_path, card):
    with pytest.raises(MeasureError):
        coupling.figures(coupling.read_capacitors(edited_case(tmp_path, card, "")))


@pytest.mark.parametrize("netlist", ["coupling_garbled.spice", "none.spice", None])
def test_command_exits_non_zero(netlist):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    if netlist:
        environment["SIGNOFF_NETLIST"] = str(CASES / netlist)
    result = subprocess.run([sys.executable, "-m", "okaref.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_command_prints_figures():
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "coupling_core.spice"))
    result = subprocess.run([sys.executable, "-m", "okaref.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=True)
    assert "coupling_outp_hi4_ff = 2.000" in result.stdout.splitlines()
