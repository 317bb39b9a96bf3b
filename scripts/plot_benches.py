#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_benches.py: loop gain and start-up plots for the datasheet
# ----------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from okaref import loop, measure  # noqa: E402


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
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp at code 1023 (mV)")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_benches.py loop.txt startup.txt FOLDER")
    plot_loop(sys.argv[1], f"{sys.argv[3]}/loop.png")
    plot_startup(sys.argv[2], f"{sys.argv[3]}/startup.png")
