# ----------------------------------------------------------------------------
# test_logic.py: register bench reference, reset test and flow reports
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from okaref import flow, logicbench

CASES = Path(__file__).resolve().parent / "cases"
LSB = logicbench.LSB_V
PERIOD = logicbench.PERIOD_S


# ----------------------------------------------------------------------------
# Reference model of the register
# ----------------------------------------------------------------------------

def edges_of(codes):
    return [((index + 1) * PERIOD, code) for index, code in enumerate(codes)]


def reads_of(count):
    return [(index + 1) * PERIOD + 0.9 * PERIOD for index in range(count)]


def test_reference_loads_each_edge_after_release():
    resets = [(0.0, 0), (0.5 * PERIOD, 1)]
    allowed = logicbench.reference(edges_of([5, 700, 1023]), resets, reads_of(3))
    assert allowed == [{5}, {700}, {1023}]


def test_reference_asserted_between_edges_clears_at_once():
    resets = [(0.0, 0), (0.5 * PERIOD, 1), (2.3 * PERIOD, 0), (3.5 * PERIOD, 1)]
    allowed = logicbench.reference(edges_of([5, 700, 9, 11]), resets, reads_of(4))
    assert allowed == [{5}, {0}, {0}, {11}]


def test_reference_release_between_edges_waits_for_the_edge():
    resets = [(0.0, 0), (1.5 * PERIOD, 1)]
    allowed = logicbench.reference(edges_of([5, 700]), resets, reads_of(2))
    assert allowed == [{0}, {700}]


def test_reference_edge_coincidences():
    resets = [(0.0, 0), (0.5 * PERIOD, 1), (2 * PERIOD, 0), (3 * PERIOD, 1)]
    allowed = logicbench.reference(edges_of([5, 700, 9]), resets, reads_of(3))
    assert allowed == [{5}, {0}, {0, 9}]


def test_reference_needs_reset_from_time_zero():
    with pytest.raises(logicbench.BenchError):
        logicbench.reference(edges_of([5]), [(0.0, 1)], reads_of(1))


def test_schedule_is_fixed_by_its_seed():
    first, resets = logicbench.schedule(seed=3, count=300)
    again, _ = logicbench.schedule(seed=3, count=300)
    other, _ = logicbench.schedule(seed=4, count=300)
    assert first == again and first != other
    assert all(0 <= code <= 1023 for code in first)
    assert [time for time, _ in resets] == sorted(time for time, _ in resets)
    at_edges = [time for time, _ in resets
                if abs((time - logicbench.FIRST_EDGE_S) / PERIOD - round((time - logicbench.FIRST_EDGE_S) / PERIOD)) < 1e-9]
    assert len(at_edges) >= 4 and len(resets) - len(at_edges) >= 4


# ----------------------------------------------------------------------------
# Output comparison
# ----------------------------------------------------------------------------

def outputs(codes):
    codes = np.array(codes, dtype=float)
    return codes * LSB, (1023 - codes) * LSB


def test_mismatches_known_answer():
    allowed = [{0}, {512}, {1023}, {0, 77}]
    outp, outn = outputs([0, 512, 1023, 77])
    assert logicbench.mismatches(allowed, outp, outn) == 0


def test_mismatches_one_lsb_off_and_doubled():
    allowed = [{10}, {512}, {300}]
    outp, outn = outputs([11, 512, 300])
    assert logicbench.mismatches(allowed, outp, outn) == 1
    outp, outn = outputs([10, 512, 300])
    assert logicbench.mismatches(allowed, 2 * outp, outn) == 3


def test_mismatches_checks_the_complementary_output():
    allowed = [{100}, {900}]
    outp, outn = outputs([100, 900])
    assert logicbench.mismatches(allowed, outp, outp) == 2
    assert logicbench.mismatches(allowed, outn, outp) == 2


def test_mismatches_refuses_bad_reads():
    with pytest.raises(logicbench.BenchError):
        logicbench.mismatches([{1}, {2}], [LSB], [1022 * LSB])
    with pytest.raises(logicbench.BenchError):
        logicbench.mismatches([{1}], [np.nan], [1022 * LSB])


def test_printed_figures():
    text = "unknown: code[3] = x\nreset_checks = 3\nunknown_outputs = 30\n"
    assert logicbench.printed(text, ["unknown_outputs"]) == {"unknown_outputs": 30}
    with pytest.raises(logicbench.BenchError):
        logicbench.printed(text, ["power_up_unknown"])
    with pytest.raises(logicbench.BenchError):
        logicbench.printed(text + "unknown_outputs = 0\n", ["unknown_outputs"])


# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------

def test_reset_test_passes_the_register(tmp_path):
    figures = logicbench.reset_test(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["reset_checks"] == 3


def test_reset_test_fails_a_synchronous_reset(tmp_path):
    figures = logicbench.reset_test(tmp_path, CASES / "okaref_reg_sync_reset.sv")
    assert figures["unknown_outputs"] == 30


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def case(name):
    return (CASES / "flow" / name).read_text()


def test_route_violations_takes_the_last_iteration():
    assert flow.route_violations(case("route_clean.log"), case("drc_clean.rpt")) == 0
    assert flow.route_violations(case("route_open.log"), case("drc_two.rpt")) == 2


def test_route_violations_log_and_report_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.log"), case("drc_two.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_open.log"), case("drc_clean.rpt"))


def test_route_violations_refuses_a_broken_log():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_stopped.log"), case("drc_clean.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", "")
    garbled = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = ?.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(garbled, case("drc_clean.rpt"))


def test_timing_figures_known_answer():
    figures = flow.timing_figures(case("timing_slow.log"))
    assert figures == {"endpoints": 30, "setup_slack_ns": 19.2684, "hold_slack_ns": 0.3071}


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("hold_slack_ns = 0.3071\n", ""),
    lambda text: text.replace("setup_slack_ns = 19.2684", "setup_slack_ns = 19.2x"),
    lambda text: text.replace("endpoints = 30", "endpoints = 0"),
    lambda text: text.replace("hold_slack_ns = 0.3071", "hold_slack_ns = 1e+30"),
    lambda text: text + "setup_slack_ns = 1.0\n",
    lambda text: text.replace("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
    lambda text: text.replace("Found 0 partially unannotated drivers.\n", ""),
    lambda text: "",
])
def test_timing_figures_refuse_missing_or_garbled(edit):
    with pytest.raises(flow.FlowError):
        flow.timing_figures(edit(case("timing_slow.log")))


def test_worst_slack_in_both_orders():
    assert flow.worst({"slow": 0.25, "fast": 0.31}) == ("slow", 0.25)
    assert flow.worst({"slow": 0.31, "fast": 0.25}) == ("fast", 0.25)
    assert flow.worst({"slow": -0.1, "fast": 0.2}) == ("slow", -0.1)
    with pytest.raises(flow.FlowError):
        flow.worst({})


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_port_order():
    codes, resets = logicbench.schedule(count=20)
    text = logicbench.deck(codes, resets, "okaref.osdi")
    assert "AIN    [clk rst_n code_in9 code_in8 " in text
    assert "[d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] [q9 q8 " in text
    assert "N1     vdd vddd 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9\n" in text
    assert "VTRIM_R0_3 trim_r0_3  0  1.2" in text and "VTRIM_R12_4 trim_r12_4 0  1.2" in text
    assert "set num_threads=1" in text
