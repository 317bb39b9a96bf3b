# Okaref

Okaref is a hard macro for IHP SG13G2 that is a 10-bit current-steering DAC
and its own Banba sub-bandgap reference. Its outputs span 0 to 511.5 mV in
0.5 mV steps at up to 10 MS/s, from VDD = 3.0 to 3.6 V over -40 to 85 C. The
unit current sources are the reference's third branch, so the DAC output is a
scaled copy of the bandgap current and no separate reference block exists.
The input code is split in two 5-bit halves that steer two arrays of 31 unit
sources into the top and the bottom of a resistor network, after the
technique of Tomoroga, Jurca and Ciugudean, "Current-Steering
Digital-to-Analog Converter/Programmable Sub-Bandgap Voltage Reference with
Split Input Code", Scientific Bulletin of Politehnica University of Timisoara,
2006, Sections III and IV.

```
 code[9:0] --> okaref_reg --> 10 x okaref_levelshift --> lo[4:0], hi[4:0] --+
 clk, rst_n    (VDDD, kit cells)                                            |
                                                                            v
 trim_r0[3:0] ----> 9 x okaref_levelshift --> okaref_reference --vbp, vbc--> okaref_core --> outp, outn
 trim_r12[4:0]                               (banba, erramp, startup)        (2 x 31 units, two RM/RL networks)
```

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## Results

The table below gives each row of the specification as measured. okaref_core
is drawn and every bench simulates its extracted netlist; the other blocks
are schematics with junction areas and estimated wire loads, and the model's
rows come from the Verilog-A model fitted to those blocks. Rows that are not
met stand in [signoff/pending](signoff/pending).

All figures are from the CI run of commit 76c022f on 2026-12-25 (`.ci/run`
on a clean clone, `signoff run signoff/okaref.toml`, verdict SIGNOFF PASS;
`signoff/okaref_core.toml`, SIGNOFF PASS), as printed by
`python3 scripts/results.py build/signoff/okaref`. A range gives the lowest
and highest value over the mismatch samples, with their count. The start-up
rows give the 1 us and the 100 us ramp, and the supply-order rows VDDD 50 us
before and after VDD. All 90 linearity samples run through. The stretch rows
dnl_stretch (5 of the 90 samples above 0.5 LSB) and glitch_impulse are missed
and printed. The run took 197.3 CPU minutes with a longest run of 8.9
minutes, over CI's 180 CPU minutes (datasheet, section 11), which the pending
list holds with the stretch rows.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| function_typical | ≤ 1 LSB | 0.0858 |  |  | met |
| function | ≤ 1 LSB | 0.0858 | 0.0876 | 0.0885 | met |
| full_scale | ≥ -2, ≤ 2 mV | -0.9257 to 0.3235 (10) | -0.5781 to 1.115 (10) | -0.9199 to 0.9904 (10) | met |
| full_scale_untrimmed | stretch mV | -4.633 to 6.412 (10) | -1.899 to 9.171 (10) | -6.346 to 4.673 (10) | printed |
| drift | ≤ 80 ppm/C | 6.225 to 22.21 (10) | 7.732 to 24.15 (10) | 6.662 to 25.95 (10) | met |
| supply_sensitivity (static VDD) | ≤ 1 mV | 0.0091 to 0.0279 (10) | 0.0059 to 0.0279 (10) | 0.0076 to 0.0285 (10) | met |
| supply_current | ≤ 1 mA | 0.6052 |  |  | met |
| dnl | ≤ 1 LSB | 0.08349 to 0.5558 (30) | 0.09932 to 0.5778 (30) | 0.0889 to 0.5569 (30) | met |
| inl | ≤ 3 LSB | 0.07745 to 0.3712 (30) | 0.08393 to 0.3704 (30) | 0.06963 to 0.3725 (30) | met |
| dnl_stretch | ≤ 0.5, stretch LSB | 0.08349 to 0.5558 (30) | 0.09932 to 0.5778 (30) | 0.0889 to 0.5569 (30) | printed |
| settling | ≤ 80 ns | 60.31 | 66.16 | 54.77 | met |
| loop_phase_margin | ≥ 60 deg | 80.27 | 79.63 | 80.2 | met |
| startup | ≤ 50 us | 6.537 / 3.352 | 5.662 / 3.259 | 5.963 / 3.233 | met |
| model_full_scale | ≤ 1 mV | 0.0009013 | 0.006848 | 0.00662 | met |
| sfdr | ≥ 60, stretch dBc | 72.02 to 76.97 (10) |  |  | printed |
| logic_bench | ≤ 0 | 0 |  |  | met |
| logic_reset | ≤ 0 | 0 |  |  | met |
| flow_violations | ≤ 0 | 0 |  |  | met |
| flow_setup_slack | ≥ 0 ns | 19.27 |  |  | met |
| flow_hold_slack | ≥ 0 ns | 0.2332 |  |  | met |
| startup_mismatch | ≤ 50 us |  | 3.181 to 3.314 (5) |  | met |
| output_select_coupling | ≤ 1 fF | 0.333 | 0.333 | 0.333 | met |
| output_coupling | ≤ 5 fF | 2.729 | 2.729 | 2.729 | met |
| startup_changes_after_enable | ≤ 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup_changes_max | ≤ 1 | 1 / 1 | 1 / 1 | 1 / 1 | met |
| startup_changes_wrong_way | ≤ 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| startup_supply_order | ≤ 50 us |  | 5.799 / 4.324 |  | met |
| startup_supply_order_changes | ≤ 0 |  | 0 / 0 |  | met |
| trim_ends | ≤ 0.3 mV | 0.0161 |  |  | met |
| glitch_impulse | ≤ 50, stretch pV s | 304.9 | 353.9 | 267.4 | printed |

## Running it

On a machine with ngspice 45, Yosys, Icarus Verilog, OpenVAF, OpenROAD with
the OpenROAD flow scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT` and the `signoff` command, the whole check runs with

    bash .ci/run

which installs the Python packages, builds the register netlist, the bench
stimulus, the Verilog-A model and the core's layout, runs the tests and then
`signoff run` on every configuration in `signoff/`: `okaref.toml` for the whole circuit and
`okaref_core.toml` for the drawn core (DRC, LVS, extraction and its group
currents). The layout script needs KLayout's Python module, found through
`$PYTHON_EXE`. These make targets serve day-to-day work:

| Command               | What it does |
|-----------------------|--------------|
| `make sim`            | runs the whole circuit at the typical corner and plots its transfer in `doc/transfer.png` |
| `make model`          | builds the Verilog-A model into `build/model/okaref.osdi` |
| `make logic`          | runs the register's bench around the model and its reset test |
| `make flow`           | places and routes the register with the stock OpenROAD flow and times it at slow and fast |
| `make plots RUN=DIR`  | draws the datasheet's plots from a sign-off run folder |
| `make layout`         | draws okaref_core into `build/gds/okaref_core.gds` and prints its links, returns, remainders, line resistances and the groups' mean square distances |
| `make layoutplot`     | draws `doc/layout.png` from the GDS |
| `make test`           | runs pytest and the sign-off, then prints the pending list |
| `make crossings`      | runs the shortest bench of each block and the VDDD-valid detector at the crossings of `crossings/okaref.toml` (outside CI; `CROSSING_BENCHES` picks benches) |
| `make linearity-ends` | runs the linearity bench at both ends of both trims, 10 samples at tt (outside CI) |
| `make model-linearity` | runs all 1024 codes through the model on 30 samples at each corner (outside CI) |
| `make model-spectrum` | runs an 8192-point sine through the model on 10 samples at tt (outside CI) |

## Sign-off

The project needs the `signoff` tool (`signoff help`), which holds every
figure against the locked limits in `signoff/okaref.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

## Files

| Folder      | Contents |
|-------------|----------|
| `cells/`    | one hand-written SPICE subcircuit a block |
| `rtl/`      | the input register, its Yosys script, testbenches (`tb/`) and flow settings (`flow/`) |
| `model/`    | the Verilog-A model of the macro |
| `benches/`  | ngspice decks of the sign-off benches |
| `okaref/`   | measurement, trim procedure, command benches, stimulus and netlist writer (Python) |
| `scripts/`  | datasheet plots, the results table and bench CPU times from a sign-off run |
| `tests/`    | pytest tests, test cases and planted faults |
| `layout/`   | the klayout.db script that draws okaref_core |
| `signoff/`  | sign-off configurations, locked limits and the pending list |
| `crossings/`, `records/` | configurations of runs kept outside CI |
| `doc/`      | datasheet, design review, design failures and plots |
