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

The table below gives each row of the specification as measured so far. Every
figure is from the schematic with junction areas and estimated wire loads,
since no block is drawn yet, and names the run that made it. Rows that are
not met or not built stand in [signoff/pending](signoff/pending).

RESULTS_TABLE

## Running it

On a machine with ngspice 45, Yosys, the IHP SG13G2 kit under `$PDK_ROOT` and
the `signoff` command, the whole check runs with

    bash .ci/run

which installs the Python packages, builds the register netlist and the bench
stimulus, runs the tests and then `signoff run` on every configuration in
`signoff/`. Two make targets serve day-to-day work:

| Command     | What it does |
|-------------|--------------|
| `make sim`  | runs the whole circuit at the typical corner and plots its transfer in `doc/transfer.png` |
| `make test` | runs pytest and the sign-off, then prints the pending list |

## Sign-off

The project needs the `signoff` tool (`signoff help`), which holds every
figure against the locked limits in `signoff/okaref.limits.toml`. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

## Files

| Folder      | Contents |
|-------------|----------|
| `cells/`    | one hand-written SPICE subcircuit a block |
| `rtl/`      | the input register and its Yosys script |
| `benches/`  | ngspice decks of the sign-off benches |
| `okaref/`   | measurement, trim procedure, stimulus and netlist writer (Python) |
| `tests/`    | pytest tests, test cases and planted faults |
| `signoff/`  | sign-off configuration, locked limits and the pending list |
| `doc/`      | datasheet, design review, design failures and plots |
