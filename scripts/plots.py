#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py: datasheet plots from bench results
# ----------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from okaref import function, linearity, loop, measure, stimulus  # noqa: E402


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


PLOTS = {"transfer": plot_transfer, "loop": plot_loop, "startup": plot_startup,
         "linearity": plot_linearity}

if __name__ == "__main__":
    if len(sys.argv) != 4 or sys.argv[1] not in PLOTS:
        sys.exit("usage: plots.py transfer|loop|startup|linearity RESULT.txt OUT.png")
    PLOTS[sys.argv[1]](sys.argv[2], sys.argv[3])
