# ----------------------------------------------------------------------------
# test_trim.py: trim procedure and trim bench helpers
# ----------------------------------------------------------------------------
import itertools
import math
from pathlib import Path

import numpy as np
import pytest

from okaref import measure, trim, trimbench
from okaref.trim import Reading, TrimError

HOT_FACTOR_PTAT = (trim.HOT_C + 273.15) / (trim.COLD_C + 273.15)
HOT_FACTOR_CTAT = 1 - 1.2e-3 * (trim.HOT_C - trim.COLD_C) / 0.68


def part_for(r0_code, r12_code, offset_mv=0.0):
    """A synthetic part whose best codes are r0_code and r12_code.

    Full scale is an offset plus a PTAT and a CTAT part that follow the
    procedure's own terms, chosen so that the given codes hit 511.5 mV at
    27 C and the target slope exactly. Whether the terms fit the transistors
    is the trim_ends bench's question, not this one's.
    """
    hot_target = trim.TARGET_MV * (1 + trim.TARGET_SLOPE_PPM * 1e-6 * (trim.HOT_C - trim.COLD_C))
    matrix = np.array([[1.0, 1.0], [HOT_FACTOR_PTAT, HOT_FACTOR_CTAT]])
    ptat, ctat = np.linalg.solve(matrix, [trim.TARGET_MV - offset_mv, hot_target - offset_mv])

    def full_scale(temp, i, j):
        hot = temp == trim.HOT_C
        _, p_here, c_here = trim.basis(temp, i, j)
        _, p_chosen, c_chosen = trim.basis(temp, r0_code, r12_code)
        p = ptat * (HOT_FACTOR_PTAT if hot else 1.0)
        v = ctat * (HOT_FACTOR_CTAT if hot else 1.0)
        return float(offset_mv + p * p_here / p_chosen + v * c_here / c_chosen)

    return full_scale


def readings(full_scale):
    return [Reading(t, i, j, full_scale(t, i, j)) for t, i, j in trim.readings_needed()]


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("codes", [(0, 0), (0, 31), (15, 0), (15, 31), (8, 16), (3, 27)])
def test_known_answer(codes):
    result = trim.solve(readings(part_for(*codes)))
    assert (result.r0_code, result.r12_code) == codes
    assert result.full_scale_mv == pytest.approx(trim.TARGET_MV, abs=1e-6)
    assert result.slope_ppm == pytest.approx(trim.TARGET_SLOPE_PPM, abs=1e-6)


def test_constant_term_is_fitted():
    # an offset that A/R0 + B/R1 alone would misread as a conductance change
    part = part_for(2, 29, offset_mv=-20.0)
    result = trim.solve(readings(part))
    assert (result.r0_code, result.r12_code) == (2, 29)


def test_prediction_matches_part_at_every_code():
    part = part_for(5, 9)
    table = {(t, i, j): part(t, i, j) for t, i, j in trim.readings_needed()}
    cold = trim.fit(table, trim.COLD_C)
    for i, j in itertools.product((0, 7, 15), (0, 16, 31)):
        assert trim.predict(cold, i, j) == pytest.approx(part(trim.COLD_C, i, j), abs=1e-9)


def test_segment_counts():
    # no switch closed at code 0, all five at code 31; tap 15 leaves none above it
    assert trim.r1_segments(0) == pytest.approx(112.5)
    assert trim.r1_segments(31) == pytest.approx(97 + 5 * trim.SWITCH_SEGMENTS[trim.COLD_C])
    assert trim.r1_segments(16, trim.HOT_C) == pytest.approx(104.5 + trim.SWITCH_SEGMENTS[trim.HOT_C])
    assert trim.r0_segments(15) == pytest.approx(18 + 1 / 3)
    assert trim.r0_above(15) == pytest.approx(0.0)
    assert trim.r0_above(0) == pytest.approx(5.0)


# ----------------------------------------------------------------------------
# Order of readings
# ----------------------------------------------------------------------------

def test_order_of_readings_does_not_matter():
    taken = readings(part_for(11, 4))
    forward = trim.solve(taken)
    backward = trim.solve(list(reversed(taken)))
    assert forward == backward
    assert (forward.r0_code, forward.r12_code) == (11, 4)


def test_unequal_slopes_pick_the_nearer_in_both_orders():
    # two parts differing only in their hot readings pick different codes
    steep = readings(part_for(4, 20))
    shallow = readings(part_for(12, 20))
    a = trim.solve(steep)
    b = trim.solve(shallow)
    assert (a.r0_code, b.r0_code) == (4, 12)
    assert trim.solve(steep[::-1]).r0_code == 4
    assert trim.solve(shallow[::-1]).r0_code == 12


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_missing_reading_fails():
    taken = readings(part_for(8, 16))
    for index in range(len(taken)):
        with pytest.raises(TrimError, match="missing"):
            trim.solve(taken[:index] + taken[index + 1:])


def test_repeated_reading_fails():
    taken = readings(part_for(8, 16))
    with pytest.raises(TrimError, match="repeated"):
        trim.solve(taken + [taken[0]])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "511.5x", None])
def test_garbled_reading_fails(bad):
    taken = readings(part_for(8, 16))
    taken[2] = Reading(taken[2].temp_c, taken[2].r0_code, taken[2].r12_code, bad)
    with pytest.raises(TrimError):
        trim.solve(taken)


def test_implausible_reading_fails():
    taken = readings(part_for(8, 16))
    taken[0] = Reading(taken[0].temp_c, taken[0].r0_code, taken[0].r12_code, 0.0)
    with pytest.raises(TrimError, match="implausible"):
        trim.solve(taken)


def test_hot_reading_far_from_cold_fails():
    taken = readings(part_for(8, 16))
    hot = [k for k, r in enumerate(taken) if r.temp_c == trim.HOT_C][0]
    r = taken[hot]
    taken[hot] = Reading(r.temp_c, r.r0_code, r.r12_code, r.full_scale_mv * 1.06)
    with pytest.raises(TrimError, match="implausible"):
        trim.solve(taken)


def test_probe_moving_the_wrong_way_fails():
    taken = readings(part_for(8, 16))
    middle = {r.temp_c: r.full_scale_mv for r in taken if (r.r0_code, r.r12_code) == trim.MIDDLE}
    for probe in ((trim.PROBE_R0, trim.MIDDLE[1]), (trim.MIDDLE[0], trim.PROBE_R12)):
        # mirror the probe about the middle reading at both temperatures
        swapped = [Reading(r.temp_c, r.r0_code, r.r12_code, 2 * middle[r.temp_c] - r.full_scale_mv)
                   if (r.r0_code, r.r12_code) == probe else r for r in taken]
        with pytest.raises(TrimError, match="wrong way"):
            trim.solve(swapped)


def test_unexpected_reading_fails():
    taken = readings(part_for(8, 16))
    taken[0] = Reading(40.0, taken[0].r0_code, taken[0].r12_code, taken[0].full_scale_mv)
    with pytest.raises(TrimError):
        trim.solve(taken)


def test_part_out_of_range_fails():
    part = part_for(8, 16)
    taken = [Reading(r.temp_c, r.r0_code, r.r12_code, r.full_scale_mv * 1.12)
             for r in readings(part)]
    with pytest.raises(TrimError, match="no code pair"):
        trim.solve(taken)


# ----------------------------------------------------------------------------
# Bench helpers
# ----------------------------------------------------------------------------

def test_trim_bits_order():
    values = trimbench.trim_bits((5, 18))
    assert [values[f"t0_{k}"] for k in range(4)] == [1, 0, 1, 0]
    assert [values[f"t12_{k}"] for k in range(5)] == [0, 1, 0, 0, 1]


def step_codes(lines, step):
    """The trim codes that the deck's select sources and step tables give at one probe step."""
    bits = {}
    for line in lines:
        words = line.split()
        if words[0].startswith("VS"):
            bits[words[1][len("sel_"):]] = float(words[-1])
    for line in lines:
        if line.startswith("BB"):
            name = line.split()[1][len("bit_"):]
            table = [float(word) for word in line.split("pwl(v(step),")[1].rstrip(")").split(",")]
            bits[name] += dict(zip(table[0::2], table[1::2]))[step]
    return tuple(int(sum(bits[f"{node}_{bit}"] * 2 ** bit for bit in range(width)))
                 for _, node, width in trimbench.TRIM_BITS)


def test_probe_steps_give_the_probe_codes():
    lines = trimbench.code_sources(trim.MIDDLE)
    codes = [step_codes(lines, step) for step in range(len(trimbench.PROBE_SEQUENCE))]
    assert codes == [(trim.PROBE_R0, 16), (8, 16), (8, trim.PROBE_R12)]
    # at the middle step the select sources alone set the code
    assert step_codes(trimbench.code_sources((5, 18)), trimbench.PROBE_MIDDLE) == (5, 18)


def test_guesses_leave_out_code_and_chain_nodes():
    voltages = {
        "outp": 0.51, "vbp": 1.07, "xref.va": 0.67, "xref.xbanba.tap3": 0.668,
        "xcore.xlo3_1.gatep": 3.3, "xref.xbanba.r0p0": 0.663, "xcore.net_1_2": 1.88,
        "t0_3": 3.3, "t12_0": 0.0, "xref.xbanba.t0_2b": 3.3, "xref.xbanba.m1_2": 0.67,
        "sel_t0_3": 1.0, "bit_t12_4": 1.0, "step": 1.0, "code_r0": 8.0, "code_r12": 16.0,
        "xref.xbanba.xqa0.t": 0.0, "xref.xbanba.xqb4.s1": 2e-8, "xcore.xrn3_1.dt": 0.0,
        "xref.xbanba.r1s40": 0.41, "xref.xbanba.r2b3_1": 0.04, "xref.xamp.r12": 0.04,
        "xref.xamp.z3": 0.91, "xcore.strn7": 1e-9, "xref.xstart.rd2": 0.45,
        "xcore.net_9_9": 0.3, "xcore.net_5_4": 0.0,
    }
    lines = trimbench.nodesets(voltages, {"xcore.net_9_9", "xcore.net_5_4"}).splitlines()
    kept = [line.split("(")[1].split(")")[0] for line in lines]
    assert kept == ["outp", "vbp", "xref.va", "xref.xbanba.tap3", "xcore.xlo3_1.gatep", "xref.xbanba.r0p0",
                    "xcore.net_1_2"]
    assert lines[0] == ".nodeset v(outp)=0.51"


CORE = """* cells
.subckt okaref_core vdd vss outp vbp
X0 net_a vbp vdd vdd sg13_hv_pmos w=4u l=10u
X1 net_a net_b vss rppd w=4u l=5u b=0
X2 net_b net_c vss rppd w=4u l=5u b=0
X3 net_c
+ outp vss rppd w=4u l=5u b=0
X4 outp net_d vss vss sg13_hv_nmos w=1u l=1u
Rfloat0 net_e 0 1e15
X5 net_f net_g vss npn13G2
.ends okaref_core
.subckt okaref_banba vdd vss va
X9 va net_h vss rppd w=1u l=1u b=0
.ends okaref_banba
"""


def test_passive_nets_are_those_no_transistor_touches(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    # net_b and net_c lie between resistors only, net_e held only the wiring capacitors
    assert trimbench.passive_nets(path) == {"net_b", "net_c", "net_e"}
    assert trimbench.passive_nets(path, "okaref_banba") == {"net_h"}
    with pytest.raises(trimbench.BenchError, match="no subcircuit"):
        trimbench.passive_nets(path, "okaref_unit")
    with pytest.raises(FileNotFoundError):
        trimbench.passive_nets(tmp_path / "missing.spice")


def test_repeat_agrees_only_within_tolerance():
    first = (509.1220, 508.1761)
    assert trimbench.repeats(first, (509.1260, 508.1721))
    for again in ((509.1340, 508.1761), (509.1220, 508.1641), (509.1100, 508.1761)):
        assert not trimbench.repeats(first, again)
        assert not trimbench.repeats(again, first)


@pytest.mark.parametrize("again", [(509.122,), (509.122, 508.176, 508.0), (float("nan"), 508.176)])
def test_garbled_repeat_fails(again):
    assert not trimbench.repeats((509.122, 508.176), again)


def drift_points(full_scale, volts=3.0):
    """Rows (temperature, mV, V) of the drift sweep and the 27 C point for a full-scale curve."""
    temps = np.linspace(trimbench.DRIFT_HOT, trimbench.DRIFT_COLD, trimbench.DRIFT_STEPS + 1)
    rows = [(temp, full_scale(temp), volts) for temp in temps] + [(trim.COLD_C, full_scale(trim.COLD_C), volts)]
    return np.array(rows)


def test_drift_box_known_answer():
    # a 500 mV part that falls 1.25 mV from -40 to 85 C is a 20 ppm/C box
    data = drift_points(lambda t: 500.0 - 0.01 * (t - trim.COLD_C))
    assert trimbench.drift_box(data, 3.0) == pytest.approx(20.0, rel=1e-9)


def test_drift_box_bow_and_row_order():
    # a bow that peaks at 27 C: the box runs from the peak to the cold end
    bow = drift_points(lambda t: 510.0 - 2e-4 * (t - trim.COLD_C) ** 2)
    expected = 2e-4 * 67 ** 2 / 510.0 / 125 * 1e6
    assert trimbench.drift_box(bow, 3.0) == pytest.approx(expected, rel=1e-9)
    assert trimbench.drift_box(bow[::-1], 3.0) == pytest.approx(expected, rel=1e-9)
    rising = drift_points(lambda t: 510.0 + 0.02 * (t - trim.COLD_C))
    falling = drift_points(lambda t: 510.0 - 0.02 * (t - trim.COLD_C))
    assert trimbench.drift_box(rising, 3.0) == pytest.approx(trimbench.drift_box(falling, 3.0), rel=1e-9)


def test_drift_box_refuses_short_or_wrong_sweeps():
    data = drift_points(lambda t: 500.0)
    with pytest.raises(trimbench.BenchError, match="span"):
        trimbench.drift_box(data[data[:, 0] > -40.0], 3.0)
    with pytest.raises(trimbench.BenchError, match="no point"):
        trimbench.drift_box(data[~np.isclose(data[:, 0], trim.COLD_C)], 3.0)
    with pytest.raises(trimbench.BenchError, match="3.6 V"):
        trimbench.drift_box(data, 3.6)


def drift_file(path, supplies, full_scale, steps=trimbench.DRIFT_STEPS):
    temps = np.linspace(trimbench.DRIFT_HOT, trimbench.DRIFT_COLD, steps + 1)
    path.write_text("".join(f" {t:.6f} {full_scale(t, v) * 1e-3:.9f} {t:.6f} {v}\n"
                            for v in supplies for t in temps))
    return path


def test_drift_rows_split_by_supply(tmp_path):
    path = drift_file(tmp_path / "drift.txt", (3.0, 3.6), lambda t, v: 500.0 + 10.0 * v + 0.01 * t)
    low, high = trimbench.drift_rows(path, (3.0, 3.6))
    assert np.allclose(low[:, 2], 3.0) and np.allclose(high[:, 2], 3.6)
    assert low[0, 1] == pytest.approx(530.85) and high[-1, 1] == pytest.approx(535.6)


def test_drift_rows_refuse_short_or_garbled_files(tmp_path):
    full_scale = lambda t, v: 500.0
    short = drift_file(tmp_path / "short.txt", (3.0, 3.6), full_scale, trimbench.DRIFT_STEPS - 1)
    with pytest.raises(trimbench.BenchError, match="points"):
        trimbench.drift_rows(short, (3.0, 3.6))
    rising = tmp_path / "rising.txt"
    rising.write_text("".join(reversed(drift_file(tmp_path / "d.txt", (3.0,), full_scale).read_text()
                                       .splitlines(keepends=True))))
    with pytest.raises(trimbench.BenchError, match="sweep"):
        trimbench.drift_rows(rising, (3.0,))
    (tmp_path / "garbled.txt").write_text(" 85 0.5 85\n")
    with pytest.raises(measure.MeasureError):
        trimbench.drift_rows(tmp_path / "garbled.txt", (3.0,))
    with pytest.raises(measure.MeasureError):
        trimbench.drift_rows(tmp_path / "missing.txt", (3.0,))


def code_file(path, rows):
    path.write_text("".join(f" {step} {volts * 1e-3:.9f} {step} {vdd} {step} {r0} {step} {r12}\n"
                            for step, (r0, r12, volts, vdd) in enumerate(rows)))
    return path


def test_code_rows_known_answer(tmp_path):
    path = code_file(tmp_path / "codes.txt", [(0, 16, 553.249, 3.3), (8, 16, 506.892, 3.3), (8, 31, 532.663, 3.3)])
    values = trimbench.code_rows(path, trimbench.PROBE_SEQUENCE)
    assert values == {(0, 16): pytest.approx(553.249), (8, 16): pytest.approx(506.892),
                      (8, 31): pytest.approx(532.663)}


def test_code_rows_refuse_wrong_codes_order_or_supply(tmp_path):
    swapped = code_file(tmp_path / "swapped.txt", [(8, 16, 506.9, 3.3), (0, 16, 553.2, 3.3), (8, 31, 532.7, 3.3)])
    with pytest.raises(trimbench.BenchError):
        trimbench.code_rows(swapped, trimbench.PROBE_SEQUENCE)
    short = code_file(tmp_path / "short.txt", [(0, 16, 553.2, 3.3), (8, 16, 506.9, 3.3)])
    with pytest.raises(trimbench.BenchError):
        trimbench.code_rows(short, trimbench.PROBE_SEQUENCE)
    supply = code_file(tmp_path / "supply.txt", [(8, 16, 506.9, 3.0)])
    with pytest.raises(trimbench.BenchError):
        trimbench.code_rows(supply, [trim.MIDDLE])
    (tmp_path / "garbled.txt").write_text(" 1 0.5069 1 3.3 1 8\n")
    with pytest.raises(measure.MeasureError):
        trimbench.code_rows(tmp_path / "garbled.txt", [trim.MIDDLE])


def test_dc_failure_refuses_errors_and_transient_operating_points():
    clean = "Doing analysis at TEMP = 27.000000\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert trimbench.dc_failure(0, clean) is None
    assert trimbench.dc_failure(1, clean) == "failed in ngspice"
    assert trimbench.dc_failure(0, clean + "Error: no such vector v(outp)\n") == "failed in ngspice"
    assert trimbench.dc_failure(0, clean + "doAnalyses: TRAN:  Timestep too small\n") == "failed in ngspice"
    assert trimbench.dc_failure(0, clean + "dc simulation(s) aborted\n") == "failed in ngspice"
    fallback = clean + "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert "transient" in trimbench.dc_failure(0, fallback)


def test_dc_netlist_drops_capacitors_only(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(
        ".subckt okaref_core vdd vss outp\n"
        "X1 outp vdd vdd vdd sg13_hv_pmos w=4u l=10u\n"
        "Cw1 outp vss 1.5f\n"
        "c2 vdd outp 2f\n"
        "C3 outp\n"
        "+ vss 3f\n"
        "Rf1 outp vss 312\n"
        ".ends okaref_core\n"
    )
    kept = Path(trimbench.dc_netlist(tmp_path, source)).read_text().splitlines()
    assert kept == [".subckt okaref_core vdd vss outp", "X1 outp vdd vdd vdd sg13_hv_pmos w=4u l=10u",
                    "Rf1 outp vss 312", ".ends okaref_core"]


def test_dc_netlist_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        trimbench.dc_netlist(tmp_path, tmp_path / "missing.spice")
