# ----------------------------------------------------------------------------
# test_results.py: results tables on a synthetic sign-off run
# ----------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "results_run"

loaded = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(results)


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASE, copy)
    return copy


def summary_rows(capsys, folder):
    """Row name -> cells of the printed list-table, header by header."""
    results.main(["results.py", "--summary", str(folder)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == [".. list-table::", "   :header-rows: 1", ""]
    rows = []
    for line in lines[3:]:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        else:
            assert line.startswith("     -")
            rows[-1].append(line[len("     - "):])
    header = rows[0]
    assert header == results.SUMMARY_HEADER
    return {row[0]: dict(zip(header, row)) for row in rows[1:]}


def set_figure(folder, log, name, value):
    path = folder / log
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{name} =")]
    path.write_text("\n".join(lines + [f"{name} = {value}"]) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_sampled_row_min_typ_max(capsys):
    drift = summary_rows(capsys, CASE)["drift"]
    assert (drift["Min"], drift["Typ"], drift["Max"], drift["Runs"]) == ("6.9", "11", "20.5", "6")
    assert drift["Limit"] == "≤ 80"
    assert drift["Unit"] == "ppm/C"
    assert drift["Status"] == "met"


def test_negative_values_and_two_sided_limit(capsys):
    row = summary_rows(capsys, CASE)["full_scale"]
    assert (row["Min"], row["Typ"], row["Max"]) == ("-0.85", "0.1", "1.01")
    assert row["Limit"] == "≥ -2, ≤ 2"


def test_corner_row_takes_tt_as_typical(capsys):
    row = summary_rows(capsys, CASE)["settling"]
    assert (row["Min"], row["Typ"], row["Max"], row["Runs"]) == ("56.8", "63.06", "68.71", "3")


def test_ramps_count_the_runs_that_stopped(capsys):
    rows = summary_rows(capsys, CASE)
    startup = rows["startup"]
    assert (startup["Min"], startup["Typ"], startup["Max"], startup["Runs"]) == ("3.233", "6.314", "6.337", "4 of 6")
    mismatch = rows["startup_mismatch"]
    assert (mismatch["Min"], mismatch["Typ"], mismatch["Max"], mismatch["Runs"]) == ("3.145", "", "3.145", "1 of 2")


def test_sources(capsys):
    rows = summary_rows(capsys, CASE)
    assert rows["sfdr"]["Source"] == "model"
    assert rows["model_full_scale"]["Source"] == "model"
    assert rows["dnl"]["Source"] == "extracted array"
    assert rows["settling"]["Source"] == "extracted array"
    assert rows["drift"]["Source"] == "transistors, schematic blocks with the extracted core"
    assert rows["logic_bench"]["Source"] == "logic"
    assert rows["flow_setup_slack"]["Source"] == "flow"


def test_stretch_limits(capsys):
    rows = summary_rows(capsys, CASE)
    assert rows["sfdr"]["Limit"] == "≥ 60 (stretch)"
    assert rows["full_scale_untrimmed"]["Limit"] == "reported"


# ----------------------------------------------------------------------------
# Order of the values
# ----------------------------------------------------------------------------

def test_extremes_in_either_folder(capsys, run):
    low = run / "spec" / "trim" / "fast_sample_1"
    high = run / "spec" / "trim" / "slow_sample_1"
    set_figure(low, "command.log", "drift_ppm_per_c", 30.25)
    set_figure(high, "command.log", "drift_ppm_per_c", 2.5)
    drift = summary_rows(capsys, run)["drift"]
    assert (drift["Min"], drift["Typ"], drift["Max"]) == ("2.5", "11", "30.25")


def test_typical_is_the_median_of_tt_samples(capsys, run):
    set_figure(run / "spec" / "trim" / "tt_sample_1", "command.log", "drift_ppm_per_c", 1.5)
    drift = summary_rows(capsys, run)["drift"]
    assert (drift["Min"], drift["Typ"]) == ("1.5", "9.1")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_bench_is_not_run(capsys):
    rows = summary_rows(capsys, CASE)
    for name in ("function", "dnl", "loop_phase_margin", "sfdr", "logic_bench", "trim_ends"):
        assert [rows[name][key] for key in ("Min", "Typ", "Max", "Runs")] == ["not run"] * 4


def test_bench_without_the_row_corner_is_not_run(capsys, run):
    shutil.rmtree(run / "spec" / "startup")
    (run / "spec" / "startup" / "tt_ramp_us_1").mkdir(parents=True)
    (run / "spec" / "startup" / "tt_ramp_us_1" / "post.log").write_text("settle_us = 6.3\n")
    row = summary_rows(capsys, run)["startup_mismatch"]
    assert [row[key] for key in ("Min", "Typ", "Max", "Runs")] == ["not run"] * 4


def test_garbled_figure_fails(run):
    set_figure(run / "spec" / "settling" / "slow", "post.log", "settle_ns", "68.7.1")
    with pytest.raises(SystemExit) as stop:
        results.main(["results.py", "--summary", str(run)])
    assert "settle_ns" in str(stop.value)


def test_non_finite_figure_fails(run):
    set_figure(run / "spec" / "trim" / "tt_sample_2", "command.log", "drift_ppm_per_c", "nan")
    with pytest.raises(SystemExit):
        results.main(["results.py", "--summary", str(run)])


def test_run_folder_without_log_fails(run):
    (run / "spec" / "settling" / "fast" / "post.log").unlink()
    (run / "spec" / "settling" / "fast" / "run.log").unlink()
    with pytest.raises(SystemExit) as stop:
        results.main(["results.py", "--summary", str(run)])
    assert "fast" in str(stop.value)


@pytest.mark.parametrize("text", [None, "{", '{"checks": {}}'])
def test_missing_or_garbled_report_fails(run, text):
    report = run / "report.json"
    if text is None:
        report.unlink()
    else:
        report.write_text(text)
    for mode in ([], ["--summary"]):
        with pytest.raises(SystemExit) as stop:
            results.main(["results.py", *mode, str(run)])
        assert "report.json" in str(stop.value)


# ----------------------------------------------------------------------------
# Table by corner
# ----------------------------------------------------------------------------

def test_corner_table(capsys):
    results.main(["results.py", str(CASE)])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | Limit | tt | slow | fast | Status |"
    assert "| drift | <= 80 ppm/C | 9.1 to 13.6 (3) | 7.9 to 20.5 (2) | 6.9 | met |" in lines
    assert "| settling | <= 80 ns | 63.06 | 68.71 | 56.8 | met |" in lines
    assert "| function | <= 1 LSB | not built | not built | not built | open |" in lines


def test_supply_row_names_its_static_condition(capsys):
    assert "supply_sensitivity (static VDD)" in summary_rows(capsys, CASE)
    results.main(["results.py", str(CASE)])
    lines = capsys.readouterr().out.splitlines()
    assert any(line.startswith("| supply_sensitivity (static VDD) | <= 1 mV |") for line in lines)
    assert not any(line.startswith("| supply_sensitivity |") for line in lines)


def test_sampled_row_without_corners_runs_at_tt_alone():
    names = ["tt", "slow", "fast"]
    assert results.row_corners({"samples": 10}, names) == ["tt"]
    assert results.row_corners({"samples": 10, "corners": ["slow", "tt"]}, names) == ["slow", "tt"]
    assert results.row_corners({}, names) == names
