# ----------------------------------------------------------------------------
# test_plots.py: datasheet plots, their readers and the run folder's plots
# ----------------------------------------------------------------------------
import importlib.util
import math
import shutil
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest

from okaref import stimulus, trimbench
from okaref.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

loaded = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(loaded)
loaded.loader.exec_module(plots)


def picture_inches(path):
    height, width = matplotlib.image.imread(path).shape[:2]
    return width / 90, height / 90


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_spectrum_case_known_answer():
    freq, level = plots.read_spectrum(CASES / "spectrum.txt")
    assert freq.size == 501
    sfdr, spur = plots.spurs(freq, level)
    assert sfdr == pytest.approx(71.5)
    assert spur == pytest.approx(3.03e6)


@pytest.mark.parametrize("second, third, sfdr, spur", [(-70.0, -80.0, 70.0, 2.02e6),
                                                       (-80.0, -70.0, 70.0, 3.03e6)])
def test_spectrum_largest_spur_in_either_order(second, third, sfdr, spur):
    freq = np.arange(501) * 10e3
    level = np.full(freq.size, -120.0)
    level[0] = 6.0
    level[101] = 0.0
    level[202] = second
    level[303] = third
    assert plots.spurs(freq, level) == pytest.approx((sfdr, spur))


def test_spectrum_leaves_dc_out():
    freq = np.arange(501) * 10e3
    level = np.full(freq.size, -95.0)
    level[0] = 20.0
    level[101] = 0.0
    assert plots.spurs(freq, level)[0] == pytest.approx(95.0)


@pytest.mark.parametrize("lines, reason", [
    (["0 6", "1010000 -3", "2020000 -80"], "not 0"),
    (["0 6", "500000 0", "2020000 -80"], "no bin at the fundamental"),
    (["0 6", "1010000 0", "2020000 10"], "not below"),
    (["0 6", "2020000 -80", "1010000 0"], "does not increase"),
    (["0 6", "1010000 0", "6000000 -80"], "outside"),
    (["0 6", "1010000 0 1", "2020000 -80"], "columns"),
    (["0 6", "1010000 zero", "2020000 -80"], "not a number"),
    (["0 6", "1010000 0", "2020000 nan"], "non-finite"),
    (["0 6", "1010000 0"], "fewer than three"),
])
def test_spectrum_garbled_fails(tmp_path, lines, reason):
    path = write_lines(tmp_path / "spectrum.txt", lines)
    with pytest.raises(MeasureError, match=reason):
        plots.spurs(*plots.read_spectrum(path))


def test_spectrum_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        plots.read_spectrum(tmp_path / "spectrum.txt")


def test_spectrum_plot(tmp_path):
    target = tmp_path / "spectrum.png"
    plots.plot_spectrum(CASES / "spectrum.txt", target)
    assert picture_inches(target) == pytest.approx((6, 3.5), abs=0.05)


# ----------------------------------------------------------------------------
# Drift
# ----------------------------------------------------------------------------

def test_drift_case_known_answer():
    data, boxes = plots.read_drift(CASES / "drift.txt")
    assert data[0, 0] == -40 and data[-1, 0] == 85
    assert boxes[3.0] == pytest.approx(20.0, rel=1e-4)
    assert boxes[3.6] == pytest.approx(10.0, rel=1e-4)


def test_drift_file_round_trip(tmp_path):
    temps = np.array([85.0, 20.0, -40.0, 27.0])
    low = np.array([512.0, 511.4, 511.0, 511.5])
    high = np.array([511.2, 511.7, 512.1, 511.6])
    curves = [np.column_stack([temps, low, np.full(4, 3.0)]),
              np.column_stack([temps, high, np.full(4, 3.6)])]
    path = tmp_path / trimbench.DRIFT_FILE
    trimbench.write_drift(path, curves)
    data, boxes = plots.read_drift(path)
    assert data[:, 0].tolist() == [-40, 20, 27, 85]
    assert data[:, 1].tolist() == pytest.approx([511.0, 511.4, 511.5, 512.0])
    assert data[:, 2].tolist() == pytest.approx([512.1, 511.7, 511.6, 511.2])
    assert boxes[3.0] == pytest.approx(trimbench.drift_box(curves[0], 3.0))
    assert boxes[3.6] == pytest.approx(trimbench.drift_box(curves[1], 3.6))
    assert boxes[3.0] == pytest.approx(1.0 / 511.5 / 125 * 1e6)


def test_drift_writer_refuses_unequal_temperatures(tmp_path):
    curves = [np.array([[85.0, 511.0, 3.0], [27.0, 511.5, 3.0]]),
              np.array([[80.0, 511.0, 3.6], [27.0, 511.5, 3.6]])]
    with pytest.raises(trimbench.BenchError):
        trimbench.write_drift(tmp_path / "drift.txt", curves)


def test_drift_swapped_columns_fail(tmp_path):
    text = (CASES / "drift.txt").read_text().replace("fs_3v0_mv  fs_3v6_mv", "fs_3v6_mv  fs_3v0_mv")
    path = tmp_path / "drift.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match="columns"):
        plots.read_drift(path)


def test_drift_without_27_c_fails(tmp_path):
    lines = [line for line in (CASES / "drift.txt").read_text().splitlines() if " 27.00000" not in line]
    path = write_lines(tmp_path / "drift.txt", lines)
    with pytest.raises(trimbench.BenchError, match="27"):
        plots.read_drift(path)


def test_drift_short_of_the_range_fails(tmp_path):
    lines = (CASES / "drift.txt").read_text().splitlines()[:-1]
    path = write_lines(tmp_path / "drift.txt", lines)
    with pytest.raises(trimbench.BenchError, match="span"):
        plots.read_drift(path)


def test_drift_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.read_drift(tmp_path / "drift.txt")


def test_drift_plot(tmp_path):
    target = tmp_path / "drift.png"
    plots.plot_drift(CASES / "drift.txt", target)
    assert picture_inches(target) == pytest.approx((6, 3.5), abs=0.05)


# ----------------------------------------------------------------------------
# Step into 2 pF
# ----------------------------------------------------------------------------

FULL = 511.5e-3


def settling_record(path, tau_outp, tau_outn, step=0.5e-9):
    """Both outputs through the settling codes, each edge a pure exponential."""
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    stop = loads[-1][0] + stimulus.SETTLING_HOLD * stimulus.PERIOD_S
    time = np.arange(0, stop, step)
    waves = {}
    for name, tau, sign in (("outp", tau_outp, 1), ("outn", tau_outn, -1)):
        value = np.full(time.size, FULL * (sign < 0))
        for edge, code in loads[1:]:
            after = time >= edge
            start = value[np.nonzero(after)[0][0] - 1]
            target = code / 1023 * FULL if sign > 0 else FULL - code / 1023 * FULL
            value[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
        waves[name] = value
    np.savetxt(path, np.column_stack([time, waves["outp"], time, waves["outn"]]), fmt="%.12e")
    return path


def test_rising_edge_is_the_second_load():
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    assert plots.rising_edge() == loads[1][0]
    assert loads[0][1] == 0 and loads[1][1] == 1023


def test_step_plot(tmp_path):
    source = settling_record(tmp_path / "settling.txt", 8e-9, 6e-9)
    figures = plots.settling.evaluate(source)
    assert figures["outp_0_to_1023_ns"] == pytest.approx(8 * math.log(FULL / 0.25e-3), abs=0.3)
    assert figures["outn_0_to_1023_ns"] == pytest.approx(6 * math.log(FULL / 0.25e-3), abs=0.3)
    target = tmp_path / "step.png"
    plots.plot_step(source, target)
    assert picture_inches(target) == pytest.approx((6, 4.5), abs=0.05)


def test_step_record_that_ends_early_fails(tmp_path):
    source = settling_record(tmp_path / "settling.txt", 8e-9, 6e-9)
    lines = source.read_text().splitlines()
    edge = plots.rising_edge()
    kept = [line for line in lines if float(line.split()[0]) < edge + 100e-9]
    write_lines(source, kept)
    with pytest.raises(MeasureError):
        plots.plot_step(source, tmp_path / "step.png")


# ----------------------------------------------------------------------------
# Plots of a run folder
# ----------------------------------------------------------------------------

def place(run, bench, label, source, name=None):
    folder = run / "spec" / bench / label
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, folder / (name or source.name))


def test_run_source_prefers_the_typical_run(tmp_path):
    place(tmp_path, "model", "tt_sample_1", CASES / "spectrum.txt")
    assert plots.run_source(tmp_path, "model", "spectrum.txt").parent.name == "tt_sample_1"
    place(tmp_path, "model", "tt", CASES / "spectrum.txt")
    place(tmp_path, "model", "slow", CASES / "spectrum.txt")
    assert plots.run_source(tmp_path, "model", "spectrum.txt").parent.name == "tt"
    assert plots.run_source(tmp_path, "trim", "drift.txt") is None


def test_run_makes_what_it_can_and_fails_on_the_rest(tmp_path, capsys):
    run = tmp_path / "run"
    out = tmp_path / "doc"
    out.mkdir()
    place(run, "trim", "tt_sample_1", CASES / "drift.txt")
    place(run, "trim", "slow_sample_1", CASES / "spectrum.txt", "drift.txt")
    place(run, "model", "tt", CASES / "spectrum.txt")
    with pytest.raises(SystemExit) as stop:
        plots.main(["plots.py", "run", str(run), str(out)])
    assert stop.value.code not in (0, None)
    assert sorted(path.name for path in out.iterdir()) == ["drift.png", "spectrum.png"]
    errors = capsys.readouterr().err
    for name in ("transfer", "linearity", "loop", "startup", "step"):
        assert f"plots: {name} lacks its data" in errors
        assert name in str(stop.value)


def test_run_refuses_garbled_data(tmp_path, capsys):
    run = tmp_path / "run"
    out = tmp_path / "doc"
    out.mkdir()
    place(run, "model", "tt", CASES / "drift.txt", "spectrum.txt")
    missing = plots.plot_run(run, out)
    assert "spectrum" in missing
    assert not (out / "spectrum.png").exists()
    assert "plots: spectrum:" in capsys.readouterr().err


def test_run_needs_a_run_folder(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["plots.py", "run", str(tmp_path / "none"), str(tmp_path)])
