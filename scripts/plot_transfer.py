#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_transfer.py: function bench waveform and settled transfer
# ----------------------------------------------------------------------------
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, ".")
from okaref import function, measure, stimulus  # noqa: E402


def main(source, target):
    time, waves = measure.read_waves(source, ["outp", "outn", "drain"])
    loads = stimulus.schedule(stimulus.FUNCTION_CODES)
    edges = [t for t, _ in loads]
    codes = np.array([c for _, c in loads])
    settled = measure.settled_samples(time, waves["outp"], edges, function.SETTLE_S)
    figures = function.evaluate(source)

    figure, (wave, transfer) = plt.subplots(1, 2, figsize=(10, 3.6))
    wave.plot(time * 1e6, waves["outp"] * 1e3, label="outp")
    wave.plot(time * 1e6, waves["outn"] * 1e3, label="outn")
    wave.set_xlabel("time (us)")
    wave.set_ylabel("output (mV)")
    wave.legend(loc="upper right")
    wave.grid(alpha=0.3)

    order = np.argsort(codes)
    transfer.plot(codes[order], settled[order] * 1e3, "o-", markersize=3)
    transfer.set_xlabel("code")
    transfer.set_ylabel("settled outp (mV)")
    transfer.set_title(f"worst error {figures['error_lsb']:.3f} LSB", fontsize=10)
    transfer.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py function.txt out.png")
    main(sys.argv[1], sys.argv[2])
