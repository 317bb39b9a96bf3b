# ----------------------------------------------------------------------------
# modelbench.py: model parameters from block runs, and the model's checks
# ----------------------------------------------------------------------------
"""Fit the Verilog-A model to one corner or sample and check it.

The block runs take the reference and the core in DC as the trim bench
does. One start-up transient at the middle codes, 27 C and 3.3 V gives the
node guesses of one ngspice process on the netlist without its wiring
capacitors, and a 0 V source in each network return reads the group
currents.
A nominal run then fits the temperature, supply and trim terms, simulates
the whole macro from a supply ramp to code 1023, and compares the model's
full scale with it at the corner's own temperature and supply. A mismatch
sample (SIGNOFF_SEED set) only fits its group currents and networks and
runs the model on a quantised sine for the SFDR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from okaref import measure, modelfit, stimulus, trim, trimbench

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "okaref.osdi"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# The code sweep starts at 1023, the state of the node guesses, and turns
# the groups off one at a time, so each group is read as the change that it
# makes. In a tt mismatch sample, turning a group back on from the previous
# point of a sweep sent ngspice into gmin stepping for about 30 s each time,
# while the path down needed none. Its group currents agreed with those read
# one bit alone within 4 ppm.
CODE_LIST = modelfit.off_path()
TEST_UA = 10
SUPPLY_STEPS = 4

# Unit select nodes follow the code, so they get no guess, as the trim
# bench's trim-line inverses get none.
UNIT_SELECT = re.compile(r"^xarray\.xcore\..*(sel|gate)", re.I)

# macro run: code 1023 loaded once, held 500 ns
MACRO_CODES = [modelfit.CODES - 1]
MACRO_HOLD = 5
MACRO_READ_S = 20e-9
MACRO_TRTOL = 70

# model sine run
SINE_TRAN_STEP_S = 10e-9
CLOAD = "2p"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def code_lines(codes, level="v(vdd)", step="codestep"):
    """Code lines at the given level, each a table of the code step."""
    lines = []
    for bit in range(modelfit.BITS):
        table = ", ".join(f"{index}, {(code >> bit) & 1}" for index, code in enumerate(codes))
        line = f"lo{bit}" if bit < modelfit.GROUPS else f"hi{bit - modelfit.GROUPS}"
        lines.append(f"BC{bit:<7} {line:<10} 0  V = {level}*pwl(v({step}), {table})")
    return lines


def block_deck(header, netlist, guesses):
    sources = "\n".join(trimbench.code_sources(trim.MIDDLE) + code_lines(CODE_LIST))
    return f"""* model: reference and core in DC, group currents, networks and full scale
.include {header}
.include {netlist}
.include {ROOT}/cells/okaref_reference.spice
.include {ROOT}/cells/okaref_array.spice

* ----------------------------------------------------------------------------
* Part, with a 0 V source in each network return
* ----------------------------------------------------------------------------
XREF   vdd vddd 0 vbp vbc hold t0_0 t0_1 t0_2 t0_3 t12_0 t12_1 t12_2 t12_3 t12_4  okaref_reference
VDDD   vddd 0 {{vddd}}
XARRAY vdd 0 gndp gndn vbp vbc lo0 lo1 lo2 lo3 lo4 hi0 hi1 hi2 hi3 hi4 outp outn  okaref_array
VRETP  gndp   0  0
VRETN  gndn   0  0

* ----------------------------------------------------------------------------
* Supply, trim codes, code lines and output test current
* ----------------------------------------------------------------------------
VDD      vdd       0  {trimbench.TESTER_SUPPLY}
VCODE    codestep  0  DC 0
VTEST    test      0  DC 0
BTP      0  outp  I = {TEST_UA}u*v(test)
BTN      0  outn  I = {TEST_UA}u*v(test)
{sources}
{trimbench.dc_lines(guesses)}
.end
"""


class BlockSimulator(trimbench.Simulator):
    """The trim bench's DC process on the block deck, with a code step."""

    VECTORS = "v(outp) v(outn) v(vdd) v(codestep) v(code_r0) v(code_r12) i(vretp) i(vretn)"

    def deck(self, header, netlist, guesses):
        return block_deck(header, netlist, guesses)

    def at_code(self, code):
        self.run([f"alter vcode dc = {CODE_LIST.index(code)}"])


def start(folder, header, netlist):
    """The trim bench's start-up, with the unit select nodes left unguessed."""
    guesses = trimbench.start(folder, header, netlist)
    kept = [line for line in guesses.read_text().splitlines(keepends=True)
            if not UNIT_SELECT.search(line.split("v(", 1)[-1].split(")", 1)[0])]
    path = Path(folder) / "nodeset.inc"
    path.write_text("".join(kept))
    return path


def code_sweep(sim):
    """Outputs and return currents by code at 27 C, 3.3 V and the middle trim codes."""
    path = sim.sweep(f"vcode 0 {len(CODE_LIST) - 1} 1",
                     "v(outp) v(outn) i(vretp) i(vretn) v(codestep) v(vdd)",
                     temp=trim.COLD_C, supply=trimbench.TESTER_SUPPLY, setting=trim.MIDDLE)
    data = measure.read_columns(path, 12)
    index = [int(round(value)) for value in data[:, 9]]
    if index != list(range(len(CODE_LIST))) or not np.allclose(data[:, 11], trimbench.TESTER_SUPPLY, atol=1e-6):
        raise trimbench.BenchError(f"{path} does not hold the code list at {trimbench.TESTER_SUPPLY} V")
    return {"codes": CODE_LIST, "outp": data[:, 1], "outn": data[:, 3],
            "ip": data[:, 5], "in": data[:, 7]}


def group_figures(sweep):
    """Group currents, networks and block weights from the code sweep.

    The p network's current falls and the n network's rises by each group's
    current as the group turns off.
    """
    codes = sweep["codes"]
    _, _, currents_p = modelfit.path_steps(codes, sweep["ip"])
    _, _, currents_n = modelfit.path_steps(codes, -np.asarray(sweep["in"]))
    _, _, falls_p = modelfit.path_steps(codes, sweep["outp"])
    _, _, falls_n = modelfit.path_steps(codes, -np.asarray(sweep["outn"]))
    rl_p, ratio_p = modelfit.network(currents_p, falls_p)
    rl_n, ratio_n = modelfit.network(currents_n, falls_n)
    return {
        "currents_p": np.array(currents_p), "currents_n": np.array(currents_n),
        "rl_p": rl_p, "ratio_p": ratio_p, "rl_n": rl_n, "ratio_n": ratio_n,
        "weights": modelfit.weights_lsb(codes, sweep["outp"]),
    }


def output_resistances(sim):
    """rout of both outputs at code 1023 from the test current.

    Code 1023 is the state of the node guesses. At code 0 this operating
    point needed gmin stepping at tt.
    """
    sim.at_code(modelfit.CODES - 1)
    path = sim.sweep("vtest 0 1 1", "v(outp) v(outn)")
    data = measure.read_columns(path, 4)
    currents = data[:, 0] * TEST_UA * 1e-6
    return (modelfit.output_resistance(currents, data[:, 1]),
            modelfit.output_resistance(currents, data[:, 3]))


def full_scale_terms(sim, at_nominal_mv):
    """a1, a2 over -40 to 85 C at 3.3 V and s1 over 3.0 to 3.6 V at 27 C, at code 1023."""
    sim.at_code(modelfit.CODES - 1)

    step = (trimbench.DRIFT_COLD - trimbench.DRIFT_HOT) / trimbench.DRIFT_STEPS
    path = sim.sweep(f"temp {trimbench.DRIFT_HOT} {trimbench.DRIFT_COLD + step / 2!r} {step!r}",
                     temp=trimbench.DRIFT_HOT, supply=trimbench.TESTER_SUPPLY)
    drift = trimbench.read_sweep(path)
    if len(drift) != trimbench.DRIFT_STEPS + 1 or not np.allclose(drift[:, 2], trimbench.TESTER_SUPPLY, atol=1e-6):
        raise trimbench.BenchError(f"{path} is not the temperature sweep at {trimbench.TESTER_SUPPLY} V")
    temps = np.append(drift[:, 0], trim.COLD_C)
    values = np.append(drift[:, 1], at_nominal_mv)
    a1, a2 = modelfit.temperature_terms(temps, values)

    span = trimbench.SUPPLY_HIGH - trimbench.SUPPLY_LOW
    path = sim.sweep(f"vdd {trimbench.SUPPLY_LOW} {trimbench.SUPPLY_HIGH + span / SUPPLY_STEPS / 2!r} "
                     f"{span / SUPPLY_STEPS!r}", temp=trim.COLD_C)
    supply = trimbench.read_sweep(path)
    if len(supply) != SUPPLY_STEPS + 1:
        raise trimbench.BenchError(f"{path} holds {len(supply)} supplies, expected {SUPPLY_STEPS + 1}")
    s1 = modelfit.supply_term(supply[:, 2], supply[:, 1])
    return a1, a2, s1


def trim_terms(sim):
    """C, A and B of the trim procedure's model at 27 C, at code 1023."""
    sim.at_code(modelfit.CODES - 1)
    path = sim.sweep(f"vstep 0 {len(trimbench.PROBE_SEQUENCE) - 1} 1", trimbench.CODE_VECTORS,
                     temp=trim.COLD_C, supply=trimbench.TESTER_SUPPLY, setting=trim.MIDDLE)
    rows = trimbench.code_rows(path, trimbench.PROBE_SEQUENCE)
    table = {(trim.COLD_C, *pair): value for pair, value in rows.items()}
    _, (c, a, b) = trim.fit(table, trim.COLD_C)
    return c, a, b


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_card(parameters):
    names = sorted(parameters)
    return ".model okaref_model okaref_model\n" + "".join(
        f"+ {name:<8} = {float(parameters[name])!r}\n" for name in names)


def model_parameters(blocks, rout=None, terms=None):
    parameters = {}
    for name, current in zip(modelfit.group_names(), blocks["currents_p"]):
        parameters[f"i_{name}"] = float(current)
    for name in ("rl_p", "ratio_p", "rl_n", "ratio_n"):
        parameters[name] = float(blocks[name])
    if rout is not None:
        parameters["rout_p"], parameters["rout_n"] = rout
    if terms is not None:
        parameters.update(terms)
    return parameters


INSTANCE = """N1  vdd vddd 0 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+   tr0_0 tr0_1 tr0_2 tr0_3 tr12_0 tr12_1 tr12_2 tr12_3 tr12_4
+   outp outn  okaref_model"""


def model_instance(trims):
    """The model instance, with its trim pins at the VDDD level of the given codes."""
    lines = [INSTANCE]
    for bit in range(4):
        lines.append(f"VTR0{bit}   tr0_{bit}   0  {{vddd*{(trims[0] >> bit) & 1}}}")
    for bit in range(5):
        lines.append(f"VTR12{bit}  tr12_{bit}  0  {{vddd*{(trims[1] >> bit) & 1}}}")
    return "\n".join(lines)


def run_ngspice(where, text, what):
    where.mkdir(exist_ok=True)
    (where / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (where / "run.log").write_text(log)
    if result.returncode != 0 or trimbench.FAILURE.search(log):
        raise trimbench.BenchError(f"the {what} failed in ngspice; see {where}/run.log")


def model_codes(folder, parameters, temp, vdd, vddd):
    """The model's outputs over the code list at one temperature and supply."""
    where = folder / "model_dc"
    lines = [f"BM{bit:<6} code{bit:<5} 0  V = v(vddd)*pwl(v(codestep), "
             + ", ".join(f"{index}, {(code >> bit) & 1}" for index, code in enumerate(CODE_LIST)) + ")"
             for bit in range(modelfit.BITS)]
    text = f"""* model: compiled model over the code list
.param vddd = {vddd}
{model_instance(trim.MIDDLE)}
{model_card(parameters)}
VDD    vdd       0  {vdd}
VDDD   vddd      0  {vddd}
VCODE  codestep  0  DC 0
{chr(10).join(lines)}
.temp {temp}

.control
set num_threads=1
pre_osdi {OSDI}
dc vcode 0 {len(CODE_LIST) - 1} 1
wrdata model_dc.txt v(outp) v(outn) v(codestep)
.endc
.end
"""
    run_ngspice(where, text, "model's code sweep")
    return read_model_codes(where / "model_dc.txt")


def read_model_codes(path):
    """The model's code sweep as codes and both outputs."""
    data = measure.read_columns(path, 6)
    if [int(round(value)) for value in data[:, 5]] != list(range(len(CODE_LIST))):
        raise measure.MeasureError(f"{path} does not hold the code list")
    return {"codes": CODE_LIST, "outp": data[:, 1], "outn": data[:, 3]}


def code_sources(codes, period):
    """Code bit sources at the VDDD level, one code a period, through the bench's source resistance."""
    lines = []
    for bit in range(modelfit.BITS):
        changes = [(index * period, (int(code) >> bit) & 1) for index, code in enumerate(codes)]
        points = stimulus.level_points(changes, 1, 0)
        lines += [f"VC{bit}    c{bit}_s     0  {stimulus.pwl([(t, f'{{vddd*{v}}}') for t, v in points])}",
                  f"RC{bit}    c{bit}_s     code{bit}  {stimulus.SOURCE_OHMS}"]
    return "\n".join(lines)


def clocked_model(folder, name, title, parameters, codes, vdd, vddd):
    """Settled outp of the compiled model for each code, one code a period.

    wrdata gets 12 digits, since at its default of 9 the time of two points
    a picosecond apart near an edge late in a long sine printed alike.
    """
    where = folder / name
    period = 1 / modelfit.SAMPLE_RATE
    stop = len(codes) * period
    text = f"""* {title}
.param vddd = {vddd}
{model_instance(trim.MIDDLE)}
{model_card(parameters)}
VDD    vdd    0  {vdd}
VDDD   vddd   0  {vddd}
{code_sources(codes, period)}
CLP    outp   0  {CLOAD}
CLN    outn   0  {CLOAD}

.control
set num_threads=1
set numdgt=12
pre_osdi {OSDI}
tran {SINE_TRAN_STEP_S * 1e9:g}n {stop * 1e9:g}n
wrdata {name}.txt v(outp)
.endc
.end
"""
    run_ngspice(where, text, f"model's {name} run")
    return read_clocked(where / f"{name}.txt", len(codes))


def read_clocked(path, count):
    """outp of a clocked model run, read late in each of count periods."""
    time, waves = measure.read_waves(path, ["outp"])
    return modelfit.settled_samples(time, waves["outp"], count=count)


def model_sine(folder, parameters, vdd, vddd):
    """The model's outp, settled once a period, on the quantised 1000-point sine."""
    return clocked_model(folder, "model_sine", "model: compiled model on a quantised full-scale sine at 10 MS/s",
                         parameters, modelfit.sine_codes(), vdd, vddd)


def write_spectrum(path, samples, cycles=modelfit.CYCLES):
    """Frequency in Hz and level in dBc of every bin, for the datasheet's plot."""
    bins, levels = modelfit.spectrum_dbc(samples, cycles)
    frequencies = bins * modelfit.SAMPLE_RATE / len(samples)
    Path(path).write_text("".join(f"{frequency:.6g} {level:.4f}\n"
                                  for frequency, level in zip(frequencies, levels)))


# ----------------------------------------------------------------------------
# Whole macro
# ----------------------------------------------------------------------------

def macro_full_scale(folder, header, netlist):
    """Settled v(outp) at code 1023 and v(outn) at code 0, through the register."""
    where = folder / "macro"
    circuit = re.sub(r"\$ROOT\b", str(ROOT), (ROOT / "benches" / "macro.inc").read_text())
    phases = re.sub(r"\$ROOT\b", str(ROOT), (ROOT / "benches" / "clocked.inc").read_text())
    loads = stimulus.schedule(MACRO_CODES, MACRO_HOLD)
    load = loads[0][0]
    text = f"""* model: whole macro, code 1023 loaded through the register
.include {header}
.include {STDCELLS}
.include {netlist}

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
{circuit}
* ----------------------------------------------------------------------------
* Stimulus: supply ramp and start-up in reset, then code 1023
* ----------------------------------------------------------------------------
{stimulus.sources(MACRO_CODES, MACRO_HOLD, MACRO_TRTOL)}
* ----------------------------------------------------------------------------
* Run: start-up as in the function bench, then the load
* ----------------------------------------------------------------------------
.control
set num_threads=1
option klu reltol=1e-3 gmin=1e-10 trtol=50
save v(outp) v(outn)

{phases}
wrdata macro.txt v(outp) v(outn)
.endc
.end
"""
    run_ngspice(where, text, "macro run")
    return read_macro(where / "macro.txt", load, loads[-1][0] + MACRO_HOLD * stimulus.PERIOD_S)


def read_macro(path, load, stop, window=MACRO_READ_S):
    """Mean v(outp) over the last window before stop, mean v(outn) over the
    window before the load, and the spread of v(outp) in its window."""
    time, waves = measure.read_waves(path, ["outp", "outn"])
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"{path} ends at {time[-1]:g} s, before {stop:g} s")
    late = (time >= stop - window) & (time <= stop)
    before = (time >= load - window) & (time < load)
    if late.sum() < 2 or before.sum() < 2:
        raise measure.MeasureError(f"{path} holds too few points in the read windows")
    return float(waves["outp"][late].mean()), float(waves["outn"][before].mean()), float(np.ptp(waves["outp"][late]))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def nominal(folder, header, netlist, full_netlist, temp, vdd, vddd):
    guesses = start(folder, header, netlist)
    with BlockSimulator(folder / "dc", header, netlist, guesses) as sim:
        sweep = code_sweep(sim)
        rout = output_resistances(sim)
        at_nominal = sweep["outp"][0] * 1e3
        a1, a2, s1 = full_scale_terms(sim, at_nominal)
        c, a, b = trim_terms(sim)
    blocks = group_figures(sweep)
    parameters = model_parameters(blocks, rout, {"a1": a1, "a2": a2, "s1": s1,
                                                 "trim_c": c, "trim_a": a, "trim_b": b})

    model = model_codes(folder, parameters, temp, vdd, vddd)
    model_weights = modelfit.weights_lsb(model["codes"], model["outp"])
    model_p = model["outp"][0]
    model_n = model["outn"][-1]

    macro_p, macro_n, macro_ripple = macro_full_scale(folder, header, full_netlist)

    worst, worst_bit = modelfit.worst_weight_error(model_weights, blocks["weights"])
    figures = {}
    for name, model_weight, block_weight in zip(modelfit.group_names(), model_weights, blocks["weights"]):
        figures[f"weight_{name}_model_lsb"] = model_weight
        figures[f"weight_{name}_block_lsb"] = block_weight
    mismatch = np.abs(blocks["currents_n"] / blocks["currents_p"] - 1)
    figures.update({
        "group_pn_difference_max_ppm": float(mismatch.max() * 1e6),
        "weight_error_max_lsb": worst,
        "weight_error_max_bit": worst_bit,
        "rl_p_ohm": blocks["rl_p"],
        "rl_n_ohm": blocks["rl_n"],
        "ratio_p": blocks["ratio_p"],
        "ratio_n": blocks["ratio_n"],
        "rout_p_ohm": rout[0],
        "rout_n_ohm": rout[1],
        "a1_ppm_per_c": a1 * 1e6,
        "a2_ppm_per_c2": a2 * 1e6,
        "s1_ppm_per_v": s1 * 1e6,
        "trim_c_mv": c,
        "trim_a_mv": a,
        "trim_b_mv": b,
        "block_full_scale_mv": at_nominal,
        "model_full_scale_mv": model_p * 1e3,
        "transistor_full_scale_mv": macro_p * 1e3,
        "transistor_read_ripple_mv": macro_ripple * 1e3,
        "model_full_scale_n_mv": model_n * 1e3,
        "transistor_full_scale_n_mv": macro_n * 1e3,
        "full_scale_difference_n_mv": abs(model_n - macro_n) * 1e3,
        "full_scale_difference_mv": abs(model_p - macro_p) * 1e3,
    })
    for name, current in zip(modelfit.group_names(), blocks["currents_p"]):
        figures[f"i_{name}_ua"] = current * 1e6
    show(figures)


def sample_blocks(folder, header, netlist):
    """Block figures and model parameters of this run's mismatch, at 27 C and 3.3 V."""
    guesses = start(folder, header, netlist)
    with BlockSimulator(folder / "dc", header, netlist, guesses) as sim:
        sweep = code_sweep(sim)
        rout = output_resistances(sim)
    blocks = group_figures(sweep)
    return blocks, model_parameters(blocks, rout)


def sample(folder, header, netlist, vdd, vddd):
    blocks, parameters = sample_blocks(folder, header, netlist)
    samples = model_sine(folder, parameters, vdd, vddd)
    write_spectrum(folder / "spectrum.txt", samples)

    figures = {f"i_{name}_ua": current * 1e6 for name, current in zip(modelfit.group_names(), blocks["currents_p"])}
    figures.update({"rl_p_ohm": blocks["rl_p"], "ratio_p": blocks["ratio_p"], "rout_p_ohm": parameters["rout_p"],
                    "sfdr_dbc": modelfit.sfdr_dbc(samples)})
    show(figures)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    full_netlist = os.environ["SIGNOFF_NETLIST"]
    netlist = trimbench.dc_netlist(folder, full_netlist)
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])
    if not OSDI.is_file():
        raise trimbench.BenchError(f"{OSDI} is missing; run make model")

    if os.environ.get("SIGNOFF_SEED", "").strip():
        sample(folder, header, netlist, vdd, vddd)
    else:
        nominal(folder, header, netlist, full_netlist, temp, vdd, vddd)


if __name__ == "__main__":
    try:
        main()
    except (trimbench.BenchError, measure.MeasureError, trim.TrimError, KeyError, ValueError) as error:
        sys.exit(f"model: {error}")
