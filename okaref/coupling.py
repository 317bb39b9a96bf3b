# ----------------------------------------------------------------------------
# coupling.py: output coupling in the extracted core
# ----------------------------------------------------------------------------
"""Wiring capacitance of the core's outputs to the select lines and to each other.

Reads the capacitors of okaref_core from $SIGNOFF_NETLIST and prints them in
fF. Capacitors between the same two nets add up, in either node order.
"""

import os
import re
import sys
from pathlib import Path

from okaref.measure import MeasureError

CELL = "okaref_core"
OUTPUTS = ["outp", "outn", "botp", "botn"]
SELECTS = [f"lo{bit}" for bit in range(5)] + [f"hi{bit}" for bit in range(5)]
BIASES = ["vbp", "vbc"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)f?$", re.IGNORECASE)


def farads(text):
    """A SPICE capacitance value, bare or with one scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise MeasureError(f"capacitance {text!r} is not a number")
    value = float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)
    if not 0 <= value < 1e-6:
        raise MeasureError(f"capacitance {text!r} is out of range")
    return value


def cards(path, cell):
    """Lines of one subcircuit, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    joined = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    inside = None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = []
        elif words[0].lower() == ".ends" and inside is not None:
            return inside
        elif inside is not None:
            inside.append(words)
    raise MeasureError(f"{path} holds no complete subcircuit {cell}")


def read_capacitors(path, cell=CELL):
    """{(net, net): farads}, each pair in name order, parallel capacitors summed."""
    pairs = {}
    for words in cards(path, cell):
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor {words[0]} has no value")
        value = words[3].split("=", 1)[-1]
        key = tuple(sorted(words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + farads(value)
    if not pairs:
        raise MeasureError(f"{path} holds no capacitor in {cell}")
    return pairs


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def figures(pairs):
    """Couplings in fF: outputs to select lines and to each other, bias lines to both."""
    nets = {net for pair in pairs for net in pair}
    missing = [net for net in OUTPUTS + SELECTS + BIASES if net not in nets]
    if missing:
        raise MeasureError(f"no capacitor touches {', '.join(missing)}")

    result = {}
    for output in OUTPUTS:
        for select in SELECTS:
            result[f"coupling_{output}_{select}_ff"] = coupling(pairs, output, select) * 1e15
    between = []
    for index, output in enumerate(OUTPUTS):
        for other in OUTPUTS[index + 1:]:
            value = coupling(pairs, output, other) * 1e15
            result[f"coupling_{output}_{other}_ff"] = value
            between.append(value)
    for output in OUTPUTS:
        result[f"coupling_{output}_select_ff"] = max(result[f"coupling_{output}_{select}_ff"] for select in SELECTS)
    result["coupling_select_ff"] = max(result[f"coupling_{output}_select_ff"] for output in OUTPUTS)
    result["coupling_outputs_ff"] = max(between)
    for bias in BIASES:
        result[f"coupling_{bias}_switching_ff"] = sum(coupling(pairs, bias, net) for net in SELECTS + OUTPUTS) * 1e15
    for net in OUTPUTS + BIASES:
        result[f"wiring_{net}_ff"] = sum(value for pair, value in pairs.items() if net in pair) * 1e15
    return result


def main():
    try:
        netlist = os.environ["SIGNOFF_NETLIST"]
        values = figures(read_capacitors(netlist))
    except (KeyError, MeasureError) as error:
        sys.exit(f"coupling: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
