#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet plots from bench results
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from okaref import function, linearity, loop, measure, settling, stimulus, trimbench  # noqa: E402

FUNDAMENTAL_HZ = 1.01e6
NYQUIST_HZ = 5e6
DRIFT_COLUMNS = ["temp_c", "fs_3v0_mv", "fs_3v6_mv"]
STEP_BEFORE_S = 20e-9
STEP_AFTER_S = 160e-9
STEP_ERROR_MV = 1.0


def style(axis, xlabel, ylabel):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)


def plot_transfer(source, target):
    time, waves = measure.read_waves(source, ["outp", "outn", "drain"])
    loads = stimulus.schedule(stimulus.FUNCTION_CODES)
    edges = [t for t, _ in loads]
    codes = np.array([c for _, c in loads])
    settled = measure.settled_samples(time, waves["outp"], edges, function.SETTLE_S)
    figures = function.evaluate(source)

    clocked = time >= stimulus.CLOCK_START_S
    figure, (wave, transfer) = plt.subplots(1, 2, figsize=(10, 3.6))
    wave.plot(time[clocked] * 1e6, waves["outp"][clocked] * 1e3, label="outp")
    wave.plot(time[clocked] * 1e6, waves["outn"][clocked] * 1e3, label="outn")
    style(wave, "time (us)", "output (mV)")
    wave.legend(loc="upper right")

    order = np.argsort(codes)
    transfer.plot(codes[order], settled[order] * 1e3, "o-", markersize=3)
    style(transfer, "code", "settled outp (mV)")
    transfer.set_title(f"worst error {figures['error_lsb']:.3f} LSB", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_loop(source, target):
    data = measure.read_columns(source, 8)
    freq = data[:, 0]
    gain = measure.middlebrook(data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7])
    figures = loop.evaluate(source)
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)))
    magnitude.axhline(0, color="grey", lw=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title(f"phase margin {figures['phase_margin_deg']:.1f} deg at "
                        f"{figures['crossover_khz']:.0f} kHz", fontsize=10)
    phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_startup(source, target):
    time, waves = measure.read_waves(source, ["outp", "ramp_us"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, waves["outp"] * 1e3)
    axis.axvline(waves["ramp_us"][0], color="grey", lw=0.8)
    style(axis, "time (us)", "outp at code 1023 (mV)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def plot_linearity(source, target):
    codes = stimulus.LINEARITY_CODES
    time, waves = measure.read_waves(source, ["outp", "outn"])
    outp, _ = linearity.held_values(time, waves["outp"], len(codes))
    measured = dict(zip(codes, outp))
    weights = [measured[2 ** k] - measured[0] for k in range(10)]
    dnl, inl = measure.dnl_inl(measure.transfer_from_weights(measured[0], weights))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(np.arange(len(dnl)), dnl, lw=0.8)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(np.arange(len(inl)), inl, lw=0.8)
    style(bottom, "code", "INL (LSB)")
    top.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


# ----------------------------------------------------------------------------
# Text tables
# ----------------------------------------------------------------------------

def read_rows(path, columns):
    """Number rows of a text file of the given column count, with '#' lines left out."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: not a number row") from None
        if len(values) != columns:
            raise measure.MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if len(rows) < 3:
        raise measure.MeasureError(f"{path} holds fewer than three rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a non-finite value")
    return data


# ----------------------------------------------------------------------------
# Full scale against temperature after trim
# ----------------------------------------------------------------------------

def read_drift(path):
    """Temperature and full scale in mV at 3.0 and 3.6 V, coldest first, and each supply's box drift."""
    data = read_rows(path, len(DRIFT_COLUMNS))
    if Path(path).read_text().split("\n", 1)[0].lstrip("#").split() != DRIFT_COLUMNS:
        raise measure.MeasureError(f"{path} does not begin with the columns {' '.join(DRIFT_COLUMNS)}")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: temperature does not increase")
    boxes = {}
    for column, volts in ((1, trimbench.SUPPLY_LOW), (2, trimbench.SUPPLY_HIGH)):
        curve = np.column_stack([data[:, 0], data[:, column], np.full(len(data), volts)])
        boxes[volts] = trimbench.drift_box(curve, volts)
    return data, boxes


def plot_drift(source, target):
    data, boxes = read_drift(source)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for column, volts in ((1, trimbench.SUPPLY_LOW), (2, trimbench.SUPPLY_HIGH)):
        axis.plot(data[:, 0], data[:, column], "o-", markersize=3,
                  label=f"{volts:.1f} V, {boxes[volts]:.1f} ppm/C")
    axis.axhline(measure.FULL_SCALE_V * 1e3, color="grey", lw=0.8, ls="--", label="511.5 mV")
    style(axis, "temperature (C)", "full scale after trim (mV)")
    axis.legend(loc="best")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Full-scale step into 2 pF
# ----------------------------------------------------------------------------

def rising_edge():
    """Load time of the 0 to 1023 step of the settling bench."""
    loads = stimulus.schedule(stimulus.SETTLING_CODES, stimulus.SETTLING_HOLD)
    for (_, before), (edge, code) in zip(loads, loads[1:]):
        if (before, code) == (0, measure.CODES - 1):
            return edge
    raise measure.MeasureError("the settling codes hold no 0 to 1023 step")


def plot_step(source, target):
    time, waves = measure.read_waves(source, ["outp", "outn"])
    figures = settling.evaluate(source)
    edge = rising_edge()
    end = edge + 0.98 * stimulus.SETTLING_HOLD * stimulus.PERIOD_S
    if time[0] > edge - STEP_BEFORE_S or time[-1] < end:
        raise measure.MeasureError(f"{source} does not hold the 0 to 1023 step")
    shown = (time >= edge - STEP_BEFORE_S) & (time <= edge + STEP_AFTER_S)
    since = (time[shown] - edge) * 1e9

    figure, (wave, error) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for name in ("outp", "outn"):
        final = np.interp(end, time, waves[name])
        settle = figures[f"{name}_0_to_1023_ns"]
        line, = wave.plot(since, waves[name][shown] * 1e3, label=f"{name}, {settle:.1f} ns")
        error.plot(since, (waves[name][shown] - final) * 1e3, color=line.get_color())
        for axis in (wave, error):
            axis.axvline(settle, color=line.get_color(), lw=0.8, ls="--")
    band = settling.TOLERANCE_V * 1e3
    error.axhspan(-band, band, color="grey", alpha=0.2, lw=0)
    error.set_ylim(-STEP_ERROR_MV, STEP_ERROR_MV)
    wave.set_ylabel("output (mV)")
    wave.set_title("code 0 to 1023 into 2 pF", fontsize=10)
    wave.legend(loc="center right")
    wave.grid(alpha=0.3)
    style(error, "time from the clock edge (ns)", "from final (mV)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Model spectrum
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency in Hz and level in dBc of the model's spectrum, with its checks."""
    data = read_rows(path, 2)
    freq, level = data[:, 0], data[:, 1]
    if np.any(np.diff(freq) <= 0):
        raise measure.MeasureError(f"{path}: frequency does not increase")
    if freq[0] < 0 or freq[-1] > NYQUIST_HZ * (1 + 1e-9):
        raise measure.MeasureError(f"{path}: frequencies outside 0 to {NYQUIST_HZ / 1e6:g} MHz")
    return freq, level


def spurs(freq, level):
    """SFDR in dB and the frequency of the largest level outside DC and the fundamental's bin.

    The fundamental is the bin nearest 1.01 MHz and must be the largest
    level above DC at 0 dBc, since the file is relative to it.
    """
    freq = np.asarray(freq, dtype=float)
    level = np.asarray(level, dtype=float)
    spacing = np.median(np.diff(freq))
    fundamental = int(np.argmin(np.abs(freq - FUNDAMENTAL_HZ)))
    if abs(freq[fundamental] - FUNDAMENTAL_HZ) > spacing / 2:
        raise measure.MeasureError("the spectrum holds no bin at the fundamental")
    if abs(level[fundamental]) > 0.1:
        raise measure.MeasureError(f"the fundamental lies at {level[fundamental]:.2f} dBc, not 0")
    others = (freq > spacing / 2) & (np.arange(freq.size) != fundamental)
    if not others.any():
        raise measure.MeasureError("the spectrum holds no bin besides DC and the fundamental")
    worst = int(np.argmax(np.where(others, level, -np.inf)))
    if level[worst] >= level[fundamental]:
        raise measure.MeasureError(f"a bin at {freq[worst]:g} Hz is not below the fundamental")
    return float(level[fundamental] - level[worst]), float(freq[worst])


def plot_spectrum(source, target):
    freq, level = read_spectrum(source)
    sfdr, spur = spurs(freq, level)
    shown = freq > 0
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.plot(freq[shown] / 1e6, level[shown], lw=0.8)
    axis.plot(spur / 1e6, -sfdr, "o", markersize=4, color="C3")
    axis.axhline(-sfdr, color="C3", lw=0.8, ls="--")
    axis.set_xlim(0, NYQUIST_HZ / 1e6)
    # nearly empty bins reach -300 dBc, so the floor shown is cut at -160
    axis.set_ylim(-160, 5)
    style(axis, "frequency (MHz)", "level (dBc)")
    axis.set_title(f"1.01 MHz full-scale sine at 10 MS/s, SFDR {sfdr:.1f} dBc at "
                   f"{spur / 1e6:.2f} MHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Every plot of a sign-off run
# ----------------------------------------------------------------------------

# plot: bench and the file that one of its run folders holds
SOURCES = {
    "transfer":  ("function", "function.txt"),
    "linearity": ("linearity", "linearity.txt"),
    "loop":      ("loop", "loop.txt"),
    "startup":   ("startup", "startup.txt"),
    "drift":     ("trim", trimbench.DRIFT_FILE),
    "step":      ("settling", "settling.txt"),
    "spectrum":  ("model", "spectrum.txt"),
}

# the typical run, its first sample where the row is sampled, or its 1 us ramp
RUN_LABELS = ("tt", "tt_sample_1", "tt_ramp_us_1")


def run_source(run, bench, filename):
    """The file of a bench's first typical run folder that holds it, or None."""
    for label in RUN_LABELS:
        path = Path(run) / "spec" / bench / label / filename
        if path.is_file():
            return path
    return None


def plot_run(run, folder):
    """Make every plot from one sign-off run folder; return the plots that could not be made."""
    missing = []
    for name, (bench, filename) in SOURCES.items():
        source = run_source(run, bench, filename)
        if source is None:
            print(f"plots: {name} lacks its data, no {filename} in {run}/spec/{bench}/"
                  f"{{{','.join(RUN_LABELS)}}}", file=sys.stderr)
            missing.append(name)
            continue
        target = Path(folder) / f"{name}.png"
        try:
            PLOTS[name](source, target)
        except (measure.MeasureError, trimbench.BenchError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            missing.append(name)
            continue
        finally:
            plt.close("all")
        print(f"plots: {name} from {source} in {target}")
    return missing


PLOTS = {"transfer": plot_transfer, "loop": plot_loop, "startup": plot_startup,
         "linearity": plot_linearity, "drift": plot_drift, "step": plot_step,
         "spectrum": plot_spectrum}


def main(argv):
    if len(argv) == 4 and argv[1] == "run":
        if not (Path(argv[2]) / "spec").is_dir():
            sys.exit(f"plots: {argv[2]} is not a sign-off run folder")
        missing = plot_run(argv[2], argv[3])
        if missing:
            sys.exit(f"plots: not made: {', '.join(missing)}")
        return
    if len(argv) != 4 or argv[1] not in PLOTS:
        sys.exit(f"usage: plots.py {'|'.join(PLOTS)} RESULT.txt OUT.png\n"
                 "       plots.py run build/signoff/NAME FOLDER")
    PLOTS[argv[1]](argv[2], argv[3])


if __name__ == "__main__":
    main(sys.argv)
