# ----------------------------------------------------------------------------
# modelrecords.py: full linearity and long spectrum through the model
# ----------------------------------------------------------------------------
"""Records through the Verilog-A model that are too long for CI.

Each run takes the model bench's sample path: start-up, the code sweep and
the output resistances, at 27 C and 3.3 V on the corner's process, with
the run's own mismatch. The compiled model then runs in ngspice on clocked
codes with real edges and 2 pF loads, and each code is read late in its
period, as the model bench reads its sine.
"""

import os
import sys
from pathlib import Path

import numpy as np

from okaref import measure, modelbench, modelfit, trim, trimbench

# 827 is prime, so 827 cycles in 8192 samples is coherent (1.0095 MHz)
LONG_SAMPLES = 8192
LONG_CYCLES = 827

# The second half of this sine is the complement of the first, except at
# its zero crossing, and v(c) + v(1023 - c) is full scale for any bit
# weights. The model's even harmonics therefore cancel, and hd2 and hd4
# read the stimulus floor of about -126 dBc.
HARMONICS = range(2, 6)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def weight_differences(dnl, inl, weights):
    """Largest DNL and INL differences from the transfer that the bit weights alone give."""
    dnl_weights, inl_weights = measure.dnl_inl(measure.transfer_from_weights(0.0, weights))
    return float(np.max(np.abs(dnl - dnl_weights))), float(np.max(np.abs(inl - inl_weights)))


def linearity_figures(volts, block_weights):
    """Worst DNL and INL of a 1024-code record, and its agreement with bit weights.

    The DNL of code k is the step from code k - 1 to k. The weights_ figures
    take the bit weights from the same record at code 0 and the codes 2^k,
    as the linearity bench reads them. The model adds its groups exactly, so
    these show only the settling and the read. The block_ figures take the
    weights of the sample's transistor code sweep instead, so they also
    hold the error of the model's network fit.
    """
    volts = np.asarray(volts, dtype=float)
    dnl, inl = measure.dnl_inl(volts)
    worst = int(np.argmax(np.abs(dnl)))

    weights = [volts[2 ** bit] - volts[0] for bit in range(modelfit.BITS)]
    weights_dnl, weights_inl = weight_differences(dnl, inl, weights)
    block_dnl, block_inl = weight_differences(dnl, inl, block_weights)

    return {
        "dnl_lsb": float(abs(dnl[worst])),
        "dnl_worst_code": worst + 1,
        "inl_lsb": float(np.max(np.abs(inl))),
        "weights_dnl_difference_lsb": weights_dnl,
        "weights_inl_difference_lsb": weights_inl,
        "block_dnl_difference_lsb": block_dnl,
        "block_inl_difference_lsb": block_inl,
        "lsb_uv": float(volts[-1] - volts[0]) / (modelfit.CODES - 1) * 1e6,
    }


def harmonic_bin(order, cycles, samples):
    """The bin, folded into 0 to Nyquist, where a harmonic of bin cycles lands."""
    place = (order * cycles) % samples
    return min(place, samples - place)


def spectrum_figures(samples, cycles=LONG_CYCLES, rate=modelfit.SAMPLE_RATE):
    """SFDR, the frequency of the largest spur and the level of each harmonic."""
    samples = np.asarray(samples, dtype=float)
    bins, levels = modelfit.spectrum_dbc(samples, cycles)
    others = bins != cycles
    spur = bins[others][np.argmax(levels[others])]
    figures = {
        "sfdr_dbc": modelfit.sfdr_dbc(samples, cycles),
        "spur_mhz": float(spur) * rate / samples.size / 1e6,
        "signal_mhz": cycles * rate / samples.size / 1e6,
    }
    for order in HARMONICS:
        place = harmonic_bin(order, cycles, samples.size)
        if place in (0, cycles):
            raise measure.MeasureError(f"harmonic {order} of bin {cycles} lands on bin {place}")
        figures[f"hd{order}_dbc"] = float(levels[bins == place][0])
    return figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def linearity(folder, blocks, parameters, vdd, vddd):
    volts = modelbench.clocked_model(folder, "model_ramp", "model records: compiled model on a clocked ramp of every code",
                          parameters, range(modelfit.CODES), vdd, vddd)
    (folder / "codes.txt").write_text("".join(f"{code} {value:.9e}\n" for code, value in enumerate(volts)))
    return linearity_figures(volts, blocks["weights"])


def spectrum(folder, blocks, parameters, vdd, vddd):
    codes = modelfit.sine_codes(LONG_SAMPLES, LONG_CYCLES)
    samples = modelbench.clocked_model(folder, "model_sine", "model records: compiled model on a long full-scale sine",
                            parameters, codes, vdd, vddd)
    modelbench.write_spectrum(folder / "spectrum.txt", samples, LONG_CYCLES)
    return spectrum_figures(samples)


RECORDS = {"linearity": linearity, "spectrum": spectrum}


def main(argv):
    if len(argv) != 2 or argv[1] not in RECORDS:
        raise trimbench.BenchError(f"usage: python3 -m okaref.modelrecords {'|'.join(RECORDS)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = trimbench.dc_netlist(folder, os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not modelbench.OSDI.is_file():
        raise trimbench.BenchError(f"{modelbench.OSDI} is missing; run make model")

    blocks, parameters = modelbench.sample_blocks(folder, header, netlist)
    modelbench.show(RECORDS[argv[1]](folder, blocks, parameters, vdd, vddd))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (trimbench.BenchError, measure.MeasureError, trim.TrimError, KeyError, ValueError) as error:
        sys.exit(f"model records: {error}")
