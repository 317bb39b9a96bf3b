==================
Okaref datasheet
==================

1 Description
=============

Okaref is a 10-bit current-steering DAC for IHP SG13G2 whose unit sources
are the third branch of its own Banba sub-bandgap reference. The reference
runs 32 uA in each Banba branch and sets the gate line vbp of 62 cascoded PMOS
unit sources of 6.4 uA, so the output tracks the bandgap current through
ratios of one rppd segment. The code is split into two 5-bit halves. The lower
half steers its units into the bottom node of a network of 31 RL units above
one RL unit to ground, the upper half into its top node, so

    V(outp) = (32 IM + IL) RL,   RL = 78.125 Ohm,   Rout = 2.5 kOhm

and outn carries the complement from an identical network. Every unit conducts
at all times. A register clocks the code in the VDDD domain, and 19 level
shifters carry the code and the static trim pins to VDD. A Verilog-A model
of the macro, fitted at each corner from the transistor blocks, serves
system simulation (section 9).

2 Pins
======

The macro has the pins below. Logic inputs swing from VSS to VDDD.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Load
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - 0.60 mA at tt
     - reference, arrays, switches, level-shifter outputs
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     -
     - input register and level-shifter inputs
   * - VSS
     - ground
     -
     -
     - common ground; the networks return on their own lines agndp and
       agndn, which join it at the pin
   * - clk
     - input
     - up to 10 MHz
     - ten sg13g2_dfrbpq_1 clock pins (2.8 fF each in the kit's typical
       Liberty)
     - code is sampled on the rising edge
   * - rst_n
     - input
     -
     - ten RESET_B pins (5.1 fF each)
     - asynchronous reset, low clears the code register to 0
   * - code[9:0]
     - input
     - changes until the falling clock edge
     - one D pin each (1.4 fF)
     - input code, code[9] the MSB
   * - trim_r0[3:0]
     - input
     - static
     - one level-shifter input each (an sg13_hv_nmos gate of 6 by 0.45 um
       and an inverter)
     - selects the R0 tap, 16 steps of a third of a segment
   * - trim_r12[4:0]
     - input
     - static
     - as trim_r0
     - bypasses R1 and R2 segments, 32 steps of half a segment
   * - outp
     - output
     - 0 to 511.5 mV
     - 2 pF and no DC load
     - DAC output, Rout 2.5 kOhm
   * - outn
     - output
     - 0 to 511.5 mV
     - 2 pF and no DC load
     - 511.5 mV minus outp, Rout 2.5 kOhm

3 Operating conditions
======================

The benches run the three corners below, with both ends of the temperature
range and of the supply range. The trim bench also sweeps VDD from 3.0 to
3.6 V at every corner and temperature from -40 to 85 C at both supplies.
Q2 runs at a VBE of about 0.54 V at 85 C, below the 0.65 V stated as the
lower end of the npn13G2 card's range, whose forward Gummel data start at
0.3 V.

The supply_sensitivity row (section 4) is static: the trim bench sweeps VDD
at DC from 3.0 to 3.6 V. The unit sources are PMOS devices with their sources
on VDD and their gates on vbp, which the error amplifier drives against
ground, so only the reference loop takes a change of VDD out of them, and it
does so only well inside its bandwidth (crossover 158 kHz at tt, section 5);
ripple near and above the crossover reaches outp and outn nearly
unattenuated, so VDD must be quiet or filtered there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 3.0 V
     - 1.08 V
     - -40 C
     - wcs
   * - fast
     - ff
     - 3.6 V
     - 1.32 V
     - 85 C
     - bcs

4 Results
=========

The figures below are from the CI run of commit 76c022f on 2026-12-25
(``.ci/run`` on a clean clone, ``signoff run signoff/okaref.toml``, verdict
SIGNOFF PASS), as printed by ``python3 scripts/results.py --summary
build/signoff/okaref``. Minimum and maximum are taken over every corner and
mismatch sample of the row, and the typical value is the tt run or the
median over the tt samples. The source is the model for the model's rows,
the extracted okaref_core for the array's rows, and otherwise the
transistor benches, in which okaref_core is extracted (section 7) in its
okaref_array wrapper and the other blocks are schematics with junction
areas and estimated wire loads. All 90 linearity samples run through. The
stretch rows dnl_stretch (0.578 LSB at worst, 5 of the 90 samples above
0.5 LSB, each at the 511 to 512 carry) and glitch_impulse (267 to 354 pV s)
are missed and printed, and stand in the pending list. Every other row is
met.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Runs
     - Source
     - Status
   * - function_typical
     - ≤ 1
     - 0.0858
     - 0.0858
     - 0.0858
     - LSB
     - 1
     - transistors, schematic blocks with the extracted core
     - met
   * - function
     - ≤ 1
     - 0.0858
     - 0.0858
     - 0.0885
     - LSB
     - 3
     - transistors, schematic blocks with the extracted core
     - met
   * - full_scale
     - ≥ -2, ≤ 2
     - -0.9257
     - -0.41
     - 1.115
     - mV
     - 30
     - transistors, schematic blocks with the extracted core
     - met
   * - full_scale_untrimmed
     - reported
     - -6.346
     - -0.2424
     - 9.171
     - mV
     - 30
     - transistors, schematic blocks with the extracted core
     - printed
   * - drift
     - ≤ 80
     - 6.225
     - 12.86
     - 25.95
     - ppm/C
     - 30
     - transistors, schematic blocks with the extracted core
     - met
   * - supply_sensitivity (static VDD)
     - ≤ 1
     - 0.0059
     - 0.01885
     - 0.0285
     - mV
     - 30
     - transistors, schematic blocks with the extracted core
     - met
   * - supply_current
     - ≤ 1
     - 0.6052
     - 0.6052
     - 0.6052
     - mA
     - 1
     - transistors, schematic blocks with the extracted core
     - met
   * - dnl
     - ≤ 1
     - 0.08349
     - 0.1894
     - 0.5778
     - LSB
     - 90
     - extracted array
     - met
   * - inl
     - ≤ 3
     - 0.06963
     - 0.1556
     - 0.3725
     - LSB
     - 90
     - extracted array
     - met
   * - dnl_stretch
     - ≤ 0.5 (stretch)
     - 0.08349
     - 0.1894
     - 0.5778
     - LSB
     - 90
     - extracted array
     - printed
   * - settling
     - ≤ 80
     - 54.77
     - 60.31
     - 66.16
     - ns
     - 3
     - extracted array
     - met
   * - loop_phase_margin
     - ≥ 60
     - 79.63
     - 80.27
     - 80.27
     - deg
     - 3
     - transistors, schematic blocks with the extracted core
     - met
   * - startup
     - ≤ 50
     - 3.233
     - 6.537
     - 6.537
     - us
     - 8
     - transistors, schematic blocks with the extracted core
     - met
   * - model_full_scale
     - ≤ 1
     - 0.0009013
     - 0.0009013
     - 0.006848
     - mV
     - 3
     - model
     - met
   * - sfdr
     - ≥ 60 (stretch)
     - 72.02
     - 76.74
     - 76.97
     - dBc
     - 10
     - model
     - printed
   * - logic_bench
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - 1
     - logic
     - met
   * - logic_reset
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - 1
     - logic
     - met
   * - flow_violations
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - 1
     - flow
     - met
   * - flow_setup_slack
     - ≥ 0
     - 19.27
     - 19.27
     - 19.27
     - ns
     - 1
     - flow
     - met
   * - flow_hold_slack
     - ≥ 0
     - 0.2332
     - 0.2332
     - 0.2332
     - ns
     - 1
     - flow
     - met
   * - startup_mismatch
     - ≤ 50
     - 3.181
     -
     - 3.314
     - us
     - 5
     - transistors, schematic blocks with the extracted core
     - met
   * - output_select_coupling
     - ≤ 1
     - 0.333
     - 0.333
     - 0.333
     - fF
     - 3
     - extracted array
     - met
   * - output_coupling
     - ≤ 5
     - 2.729
     - 2.729
     - 2.729
     - fF
     - 3
     - extracted array
     - met
   * - startup_changes_after_enable
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - 8
     - transistors, schematic blocks with the extracted core
     - met
   * - startup_changes_max
     - ≤ 1
     - 1
     - 1
     - 1
     -
     - 8
     - transistors, schematic blocks with the extracted core
     - met
   * - startup_changes_wrong_way
     - ≤ 0
     - 0
     - 0
     - 0
     -
     - 8
     - transistors, schematic blocks with the extracted core
     - met
   * - startup_supply_order
     - ≤ 50
     - 4.324
     -
     - 5.799
     - us
     - 3
     - transistors, schematic blocks with the extracted core
     - met
   * - startup_supply_order_changes
     - ≤ 0
     - 0
     -
     - 0
     -
     - 3
     - transistors, schematic blocks with the extracted core
     - met
   * - trim_ends
     - ≤ 0.3
     - 0.0161
     - 0.0161
     - 0.0161
     - mV
     - 1
     - transistors, schematic blocks with the extracted core
     - met
   * - glitch_impulse
     - ≤ 50 (stretch)
     - 267.4
     - 304.9
     - 353.9
     - pV s
     - 3
     - transistors, schematic blocks with the extracted core
     - printed

5 Curves
========

The plots are drawn by ``make plots`` from the same CI run, each from its
tt run or its first tt sample.

The function bench runs the whole macro with its register at 10 MS/s. Its
worst settled error is 0.0858, 0.0876 and 0.0885 LSB at tt, slow and fast,
full scale spans 512.24, 513.36 and 510.28 mV, and the drain of the one-unit
group moves by 59.0, 64.6 and 61.4 mV at the 511 to 512 step. Most of the
error is the 0.08 LSB that the benches read at every 32-code carry from the
returns without the RM links that match them (section 7). The bench reads
each code with a step control ten times looser than its start-up, which
moved the worst code by 0.023 LSB at tt (Design failures, entry 27).

.. image:: transfer.png

DNL and INL of tt mismatch sample 1, computed from its measured bit weights
on the extracted core at the middle trim codes. The 255 to 256 and 767 to
768 carries set the DNL, -0.180 LSB, and INL reaches 0.140 LSB at code 223.
In the samples whose DNL exceeds 0.5 LSB the 511 to 512 carry sets it.

.. image:: linearity.png

Full scale of tt mismatch sample 1 after trim (codes 7 and 16), from -40 to
85 C at 3.0 and 3.6 V. Its box drift is 13.5 and 13.6 ppm/C and its
full-scale error at 27 C is +0.32 mV.

.. image:: drift.png

The code 0 to 1023 step into 2 pF at tt on the extracted core. outp settles
to 0.25 mV in 60.1 ns and outn in 57.3 ns. The slowest of the four steps is
outn from 1023 to 0, 60.3 ns. At the major carry both outputs are kicked
upwards together, and the table below gives each output's peak error and
glitch impulse (the area of the absolute error over the 100 ns code period)
at tt. The worst impulse is 304.9, 353.9 and 267.4 pV s at tt, slow and
fast, against the 50 pV s (one LSB held for a sample period) of the
glitch_impulse stretch row (Design failures, entry 39).

.. image:: step.png

.. list-table::
   :header-rows: 1

   * - Change
     - outp peak (mV)
     - outp impulse (pV s)
     - outn peak (mV)
     - outn impulse (pV s)
   * - 511 to 512
     - 76.3
     - 304.9
     - 70.7
     - 289.0
   * - 512 to 511
     - 24.5
     - 86.9
     - 9.2
     - 87.7

The reference loop has a 94.5 dB loop gain at DC and crosses over at
158 kHz at tt with 80.3 degrees of margin, both arrays on vbp.

.. image:: loop.png

At tt, full scale settles to within 0.5 mV 6.54 us after the end of a 1 us
supply ramp. The injector is enabled 0.75 us into the run, once VDDD is
valid, and every level shifter changes once before it.

.. image:: startup.png

6 Blocks
========

Each block is one SPICE subcircuit in ``cells/``.

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - okaref_unit
     - two series sg13_hv_pmos 4/10 um sources on vbp, an 8/1 um cascode on
       vbc, two transmission gates to outp and outn, a select inverter and
       two skewed drivers that give make-before-break on both edges
   * - okaref_core
     - 2 x 31 units in groups of 1, 2, 4, 8 and 16, 38 dummy stacks, and two
       networks of 128 rppd segments (w = 4 um, l = 4.55 um) each, with
       their own returns agndp and agndn and 94 dummy segments; drawn
       (section 7)
   * - okaref_array
     - okaref_core with the computed metal of each network return between
       its pin and the join, as every bench instantiates it
   * - okaref_banba
     - Q1 of 8 and Q2 of 64 npn13G2 instances with selft = 0, R0 of 13 1/3
       segments plus a 16-tap trim string read by the amplifier input through
       an NMOS tree, R1 and R2 of 97 segments plus five binary bypass
       segments, ten mirror stacks and the cascode bias
   * - okaref_erramp
     - PMOS-input two-stage Miller amplifier with its own self-starting bias,
       4.5 pF with a 3.7 kOhm nulling resistor
   * - okaref_startup
     - VDDD-valid detector (a replica shifter with its input on VDDD and
       half the pull-down), the hold of the level shifters and of vbc, and
       the injector into va, enabled 50 to 100 ns after the hold releases
       and released when a replica unit stack lifts a 146 kOhm load to the
       NMOS threshold; about 30 ns after the release the load grows to
       183 kOhm, so the injector returns only below about 0.6 of the final
       current
   * - okaref_levelshift
     - VDDD input inverter, cross-coupled hv latch, a pull-down that holds
       the output low while hold is asserted, and a two-stage buffer
   * - okaref_reg
     - rtl/okaref_reg.sv, ten sg13g2_dfrbpq_1 after Yosys
   * - okaref_reference, okaref
     - parents, with estimated wire loads on the output lines outside the
       drawn core

VDD and VDDD may come up in either order. Until VDDD can drive the level
shifters, okaref_startup asserts hold, which keeps all 19 shifter outputs
low and vbc at VDD, so no branch of the reference or the arrays conducts.
The detector releases hold at VDDD = 0.908 V at VDD 3.6 V, ss and -40 C,
0.887 V at the slow corner, 0.818 V at tt and 0.737 V at the fast corner,
below the 1.08 V minimum and above the point where a shifter with its input
high resolves. Each shifter output then changes at most once, towards its
input, within 3 ns, and the injector is enabled 50 to 100 ns later. The
detector latches, so a drop of VDDD alone while VDD stays up does not
assert hold again.

7 Layout
========

okaref_core is drawn by ``layout/okaref_core.py`` (``make layout``) from the
kit's PCells. The 62 units sit in one 8 by 8 array with a ring of dummy
units (source pair and cascode, every terminal on vdd), 38 dummy stacks in
all. Every group of two or more units is point-symmetric about the array's
centre, and the lower half's group of 8 is the transpose of the upper
half's. The one-unit groups sit half a pitch either side of the centre. The
layout script prints each group's mean square distance from the centre in
unit pitches, given below.

.. list-table::
   :header-rows: 1

   * - Group
     - Along x
     - Along y
   * - array
     - 5.41
     - 5.41
   * - hi4, lo4 (16 units)
     - 5.25
     - 5.25
   * - hi3 (8 units)
     - 6.25
     - 4.25
   * - lo3 (8 units)
     - 4.25
     - 6.25
   * - hi2 (4 units)
     - 6.25
     - 6.25
   * - lo2 (4 units)
     - 12.25
     - 12.25

Each network is 35 rows of 10 rppd segments. Columns 0 and 9 and rows 0,
16 and 34 are dummies (94 segments, tied to vss or to their own return, and
listed in the core netlist). The p and n networks swap sides between their
upper and lower halves, and both RL groups lie in row 17, at the centroid of
their RM.

.. image:: layout.png
   :width: 60%

Over every unit row the select tracks, the output and network tracks and
the bias tracks run on Metal3. A vss shield lies between the select tracks
and the output tracks and between every two of botp, outp, outn and botn, so
both outputs have the same neighbours. The bias lines vbp and vbc run above
them between supply tracks, and their straps run on Metal5 over a Metal4
vdd plane. The output straps on Metal4 are 0.3 um wide with a vss line
beside each. The coupling bench prints every coupling of an output to a
select line and to the other outputs, and of vbp and vbc to the select and
output lines, from the extracted netlist, given below from the CI run of
commit f706b66 (the bias lines' figures were first printed there). The
bias lines also couple to nets inside the units, whose extracted names do
not tell switching nets from static ones, so those are not separated.

.. list-table::
   :header-rows: 1

   * - Coupling
     - fF
   * - outp to hi4
     - 0.271
   * - worst of outp, outn, botp, botn to any select line
     - 0.333
   * - worst between two of outp, outn, botp, botn
     - 2.73
   * - outp, outn to everything
     - 713, 725
   * - vbp, vbc to the select and output lines
     - 0.046, 0.013
   * - vbp, vbc to everything
     - 1258, 432

The layout script computes the resistances below from the drawn squares and
vias, with the kit's typical sheet and via resistances (Metal1 0.110, Metal2
to Metal5 0.088 Ohm per square, 9 Ohm a via), and prints them.

.. list-table::
   :header-rows: 1

   * - Path
     - Network p (Ohm)
     - Network n (Ohm)
   * - RM links between groups, 29.5 links
     - 0.2233
     - 0.2233
   * - link between the two halves
     - 6.506
     - 6.504
   * - RL link
     - 0.0114
     - 0.0114
   * - return from the RL bars to the agnd pin
     - 0.2078
     - 0.2082
   * - remainder
     - 0.0021
     - 0.0025

A resistance r in series with RM alone is matched when RL's own link and
return sum to r/31, and the remainder (RL side minus RM side over 31) sets
the error at every 32-code carry, 2.8 Ohm costing 1 LSB. Both links between
the halves run on Metal2 and Metal3 with the same via arrays, narrowed so
that each network's remainder is under 0.003 Ohm. agndp and agndn are pins
at the core's right edge, and okaref_array places each return between its
pin and the join with VSS, so every bench carries it. The RM links are metal
inside the core, which the capacitance-only extraction leaves out, so the
benches read each network's ratio as 31.92 and every 32-code carry about
0.08 LSB low against the drawn networks (Design failures, entry 34). The
wiring as a whole scales both networks by about +0.28 %, 1.4 mV of full
scale that the trim takes up. A shared resistance after the join moves both
outputs alike, since the two returns carry a constant 397 uA together. Of
the printed resistances only the returns reach the benches. The vdd track
and strap (2.35 and 5.52 Ohm) and the vbp track and strap (25.9 and
26.7 Ohm) are left out of every bench, and core_groups reads the group
currents of okaref_core alone, with 0 V sources on its return pins.

8 Trim
======

The amplifier holds the selected R0 tap at VBE1, so Q2's current also flows
through the Ra(i) = 5 - i/3 segments above the tap into x, and R2 returns
VBE1 + I2 Ra to ground. With R1 = R2 = R(j), Q1 then carries k = 1 + Ra/R
times Q2's current, and full scale at each tester temperature is fitted as

    FS = C + A [k ln(8k) / (ln(8) R0) + ln(P/Pm) / (ln(8) R)] + B / R

where P is the first term in the bracket and Pm its value at the middle
codes. A carries VT ln 8, B carries VBE1, the logarithm beside B is the
shift of VBE1 with Q1's current, and C takes up the amplifier offset. R0(i)
is 13 1/3 + i/3 segments and R(j) is 97 + (31 - j)/2 segments plus 0.0148
segment (0.0176 at 85 C) for each closed 300u/0.45u bypass switch, so the
five switches stay under 0.1 % of R1 at every code. Three readings at
each temperature give A, B and C: the middle codes (8, 16), trim_r0 = 0 and
trim_r12 = 31. The procedure keeps every code pair whose predicted full
scale at 27 C lies within 1.2 mV of 511.5 mV, and takes the one whose 27 to
85 C slope lies nearest -13 ppm/C, the slope at which the typical part's box
over -40 to 85 C is smallest. It refuses a missing, repeated, non-finite or
implausible reading and a probe that moves full scale the wrong way
(``okaref/trim.py``). The trim_ends bench compares the fit with transistor
full scale at the four end pairs of both trims. In the CI run of commit
76c022f at tt it lies within 0.016 mV of transistors at all eight end
points, 27 and 85 C.

The untrimmed 27 to 85 C slope and the chosen codes of every sample are
given below, from the CI run of commit 76c022f. The procedure stays within
codes 7 to 10 of trim_r0 and 15 to 19 of trim_r12.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed slope, ppm/C
     - trim_r0
     - trim_r12
   * - tt
     - -35.6 to 23.0 (10)
     - 7 to 9
     - 15 to 19
   * - slow
     - -16.9 to 41.1 (10)
     - 8 to 10
     - 15 to 18
   * - fast
     - -47.3 to 11.6 (10)
     - 7 to 9
     - 15 to 19

DNL and INL hardly move with the trim codes. A record run outside CI
(``make linearity-ends JOBS=8`` on commit 80bff81, 10 samples at tt with the
extracted core, 27.1 CPU minutes) gave the worst DNL of 0.482 to 0.489 LSB
and the worst INL of 0.250 to 0.272 LSB over the nine pairs of
trim_r0 = 0, 8, 15 and trim_r12 = 0, 16, 31, against 0.486 and 0.262 LSB at
the middle codes. In any one sample DNL moves by at most 0.019 LSB and INL
by at most 0.012 LSB.

9 Model
=======

``model/okaref.va`` is a continuous-time Verilog-A model of the macro from
the register's outputs to outp and outn, built with OpenVAF (``make
model``, into ``build/model/okaref.osdi``) and loaded in ngspice with
``pre_osdi``. It holds no events, since OpenVAF compiles cross, timer and
transition but gets them wrong. Each output is a Thevenin source behind its
output resistance,

    V(outp) = rl_p (IL + ratio_p IH) F   behind rout_p

where IL and IH are the currents of the selected lower and upper groups,
and outn carries the complementary selection through rl_n, ratio_n and
rout_n. Every code and trim pin is read against VDDD/2 through a smooth
switch 0.5 (1 + tanh((V - VDDD/2) / 20 mV)), so the bench's own edges shape
each step. The full-scale factor is

    F = (1 + a1 (T - 27) + a2 (T - 27)^2) (1 + s1 (VDD - 3.3)) FS(i, j) / FS(8, 16)

with FS(i, j) = C + A P(i, j) + B / R(j), the trim procedure's circuit
model (section 8). The model is instantiated as

    N1 vdd vddd vss code0 ... code9 trim_r0_0 ... trim_r0_3 trim_r12_0 ... trim_r12_4 outp outn okaref_model

and its parameters are listed below. At their defaults the model is the
ideal part at 27 C, 3.3 V and the middle trim codes, with outp at code
x 0.5 mV behind 2.5 kOhm.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - i_lo0 to i_lo4, i_hi0 to i_hi4
     - 2^k x 6.4 uA
     - group currents of the lower and upper arrays at 27 C and 3.3 V
   * - rl_p, rl_n
     - 78.125 Ohm
     - RL of each network
   * - ratio_p, ratio_n
     - 32
     - (RM + RL) / RL of each network
   * - rout_p, rout_n
     - 2.5 kOhm
     - output resistance
   * - a1, a2
     - 0
     - full-scale temperature terms, 1/C and 1/C^2 about 27 C
   * - s1
     - 0
     - full-scale supply term, 1/V about 3.3 V
   * - trim_c, trim_a, trim_b
     - -0.246, 2820.7, 34516 mV
     - C, A and B of the trim model, from the tt part
   * - width
     - 20 mV
     - width of the logic switch

The model bench (``okaref/modelbench.py``) fits every parameter at its own
corner from block runs of the reference and the extracted core in DC at
27 C and 3.3 V. A 0 V source in each network return reads the group
currents while the groups are switched off one at a time from code 1023,
and the same steps give each network's RL and ratio. A 10 uA test current
gives each output resistance, a temperature sweep from -40 to 85 C at
3.3 V gives a1 and a2, a supply sweep from 3.0 to 3.6 V gives s1, and the
trim procedure's three readings at 27 C give C, A and B. The model then runs
at the corner's own temperature and supply, and its full scale is compared
with the whole macro's, which is simulated in the same bench with the
register, the 19 level shifters and the wiring capacitors of the extracted
core, started from a supply ramp and loaded with code 1023 through the
register. Each mismatch sample at tt fits its own group currents and
networks and runs the model on a quantised full-scale 1.01 MHz sine at
10 MS/s (101 cycles in 1000 samples) into 2 pF. The output is read 90 ns
into each period and its 1000 points give the spectrum.

The model bench's figures at each corner are given below, from the CI run
of commit 76c022f. Full scale is at code 1023 and the middle trim codes.
The block figure is at 27 C and 3.3 V, and the model and the whole macro
are at the corner's own temperature and supply, so the slow and fast rows
test the temperature and supply terms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - rl_p, Ohm
     - 78.30
     - 85.67
     - 70.93
   * - ratio_p
     - 31.918
     - 31.925
     - 31.909
   * - rout_p, Ohm
     - 2499.1
     - 2735.0
     - 2263.2
   * - a1, ppm/C
     - 15.30
     - 33.55
     - 3.82
   * - a2, ppm/C^2
     - -0.2046
     - -0.2019
     - -0.2060
   * - s1, ppm/V
     - 38.9
     - 37.5
     - 41.4
   * - worst bit weight, model against block runs, LSB
     - 0.00026
     - 0.00030
     - 0.00023
   * - block full scale at 27 C and 3.3 V, mV
     - 512.232
     - 514.975
     - 510.507
   * - model full scale at the corner, mV
     - 512.232
     - 513.345
     - 510.273
   * - whole-macro full scale at the corner, mV
     - 512.231
     - 513.338
     - 510.279
   * - model_full_scale, mV
     - 0.0009
     - 0.0068
     - 0.0066

The ratio reads 31.92 rather than 32 because the returns of okaref_array sit
in series with RL while the RM links that match them in the drawing are not
in the capacitance-only extraction (Design failures, entry 34).

Over the 10 mismatch samples at tt, the SFDR of the 1000-point sine lies
between 72.0 and 77.0 dBc (sample 5 is the worst), against 76.9 dBc for the
ideal quantised sine. The spectrum below is that of sample 1.

.. image:: spectrum.png

The model carries no glitch. Its outputs move with the smooth switch and
the RC of Rout and the load, while the transistor circuit kicks both outputs
at the major carry by up to 354 pV s (section 5), which a 1.01 MHz sine at
10 MS/s crosses twice a period. Its SFDR is a static figure of the unit
errors.

Two records outside CI use the model on the mismatch samples. ``make
model-linearity`` runs all 1024 codes through the model fitted to each of
30 samples at tt, slow and fast (block runs at 27 C and 3.3 V on each
corner's process). ``make model-spectrum`` runs an 8192-point sine of 827
cycles (1.0095 MHz) on 10 samples at tt. Each was run once with
``JOBS=3`` on commit d266ac3, whose only later change is a comment, with
the results below.

.. list-table::
   :header-rows: 1

   * - Record
     - Result
     - CPU minutes
   * - model-linearity, 90 runs
     - worst DNL 0.4846, 0.4858 and 0.4827 LSB at tt, slow and fast, at
       code 512 in most samples; worst INL 0.2624, 0.2660 and 0.2575 LSB.
       DNL and INL from the transistor bit weights of each sample differ
       from the full transfer by at most 5.9e-4 and 3.2e-4 LSB
     - 48.3
   * - model-spectrum, 10 runs
     - SFDR 73.0 to 81.9 dBc, the 3rd harmonic at -105.1 to -73.0 dBc and
       the 5th at -102.7 to -76.6 dBc. The 2nd and 4th harmonics lie at the
       floor of the stimulus, since this sine's second half is the
       complement of its first
     - 7.8

The full transfer agrees with the linearity bench's method of summing bit
weights, so the CI rows, which read the bit weights on the extracted core,
give the same DNL and INL as every code would.

10 Register
===========

okaref_reg (``rtl/okaref_reg.sv``) holds the code between clock edges, so
all ten bits reach the switches together. Yosys maps it to ten
sg13g2_dfrbpq_1 for the transistor benches (``make rtl``).

The logic bench (``okaref/logicbench.py``) runs the register in Icarus
inside ngspice through d_cosim, with its outputs driving the compiled model
at its default parameters and 2 pF on each output. It loads 1000 codes of
seed 2718 at 10 MS/s through 100 Ohm sources with 0.5 ns edges, and asserts
and releases rst_n both on and between clock edges, six times every 250
cycles. Each output is read 90 ns after its clock edge and compared, within
0.25 mV, with the codes that a reference model of the register allows
there. A release on a clock edge violates recovery, so either code 0 or the
new code is accepted at that read. The reset test
(``rtl/tb/okaref_reg_reset_tb.sv``) starts Icarus with every register
unknown, asserts and releases the reset with the clock held still, and
counts every output bit that is unknown after the assertion.

The flow bench (``okaref/flow.py``) places and routes the register with the
kit's stock OpenROAD flow from ``rtl/flow/config.mk`` on one core, with a
10 MHz clock, CORNERS = slow fast and a 5 % derate (early 0.95, late 1.05).
The inputs may change until the falling edge and arrive no earlier than
0.2 ns after the rising one, and the outputs must settle within 20 ns of
the edge, which leaves the rest of the period to the level shifters and the
array. The final database is then timed at the slow (1.08 V, 125 C) and the
fast (1.32 V, -40 C) Liberty, each in its own session with the flow's
extracted parasitics.

The register's figures from the CI run of commit 76c022f are given below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - codes checked by the logic bench (seed 2718), failures
     - 1001, 0
   * - reset checks, unknown outputs after reset
     - 3, 0
   * - route violations
     - 0
   * - setup slack at slow, fast
     - 19.27, 19.69 ns
   * - hold slack at slow, fast
     - 0.307, 0.233 ns

11 Benches
==========

The benches below are run by ``signoff run signoff/okaref.toml``, with the
extracted okaref_core in every transistor bench, and ``signoff run
signoff/okaref_core.toml`` runs the core's DRC, LVS, extraction, its group
currents at tt, slow and fast and its layout fault.

The CPU minutes below are from the CI run of commit 76c022f, as printed
by ``python3 scripts/cputime.py`` on the run's spec and fault folders. Each
ngspice run is one thread, and the run had the 8 cores to itself. The whole
``.ci/run`` took 33.2 minutes, and its user and system time, taken by
``/usr/bin/time`` over every process that it started, was 198.0 minutes.
The benches took 178.2 CPU minutes, the faults 13.1 and the core's checks
6.0, 197.3 in all, against the 180 that CI allows, and the longest run took
8.9 minutes (function at fast) against 12. The total is missed and stands
in the pending list (Design failures, entry 44). Against the run of commit
878905c, on a host of the same speed (the function bench took 23.5 minutes
against 23.3), the linearity bench grew from 45.1 to 57.1 minutes, since
all 90 samples run to the end and its knee window runs at trtol 7 with a
25 ns step limit, and the start-up bench from 45.8 to 48.8. On a 2-core
machine of this speed the run would take about 197.3 / 2 + 8.9, near 108
minutes, within CI's 120.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Runs
     - CPU min, total
     - median / max a run
   * - function
     - whole macro with register, supply-ramp start, carries, 33-code ramp
       and full-scale steps at 10 MS/s; KLU solver, trtol 70 once the clock
       runs
     - 3
     - 23.5
     - 7.71 / 8.89
   * - trim
     - start-up, then one ngspice process for the six readings at 27 and
       85 C, the procedure's codes, the VDD sweep, one drift sweep a supply
       and the repeated first reading, 10 samples a corner, without the
       core's wiring capacitors
     - 30
     - 21.2
     - 0.71 / 0.82
   * - trim_ends
     - start-up, readings and the four end pairs at 27 and 85 C, tt
     - 1
     - 0.7
     - 0.65
   * - linearity
     - start-up from a 10 ns supply ramp to 12 us, careful to 3 us (trtol 7,
       25 ns step limit), then 17 codes held 250 ns each under a 25 ns step
       limit, 30 samples a corner
     - 90
     - 57.1
     - 0.63 / 0.77
   * - settling
     - supply-ramp start, code 0 to 1023 and back, then 511 to 512 and
       back, 400 ns a step
     - 3
     - 11.6
     - 3.94 / 3.96
   * - current
     - supply-ramp start, supply current over full-scale steps at 10 MS/s
     - 1
     - 2.5
     - 2.49
   * - loop
     - AC loop gain by double injection, KLU solver
     - 3
     - 1.4
     - 0.40 / 0.69
   * - startup
     - 1 and 100 us supply ramps at every corner, 5 samples at slow, and
       VDDD 50 us before and after VDD at slow
     - 13
     - 48.8
     - 3.80 / 4.32
   * - model
     - block runs, fit, model at the corner and the whole macro at tt, slow
       and fast; block runs and the model's sine on 10 samples at tt
     - 13
     - 10.7
     - 0.47 / 2.08
   * - coupling
     - reads the extracted core's capacitors, at each corner
     - 3
     - 0.0
     - 0.00
   * - logic
     - register in Icarus through d_cosim around the model, and the reset
       test
     - 1
     - 0.1
     - 0.05
   * - flow
     - stock OpenROAD flow on one core and timing at slow and fast
     - 1
     - 0.8
     - 0.80
   * - fault swapped_msb_lines
     - function at tt on the patched copy
     - 1
     - 7.1
     - 7.14
   * - fault swapped_trim_r0_bits
     - model at tt, slow and fast on the patched copy
     - 3
     - 5.9
     - 1.96 / 2.03
   * - fault reset_bit_high
     - logic on the patched copy
     - 1
     - 0.1
     - 0.06
   * - okaref_core checks
     - DRC, LVS and extraction (26 s), core_groups at tt, slow and fast,
       and the LVS of the unit_select_neighbour fault (6 s)
     - 3
     - 6.0
     - 1.99 / 2.05

All three faults of okaref.toml were caught in the same run
(swapped_msb_lines by function_typical at 256.0 LSB, swapped_trim_r0_bits
by model_full_scale at 31.1 to 48.7 mV, reset_bit_high by logic_bench with
51 failures). The core's row group_error reads 0.0004, 0.0001 and 0.0015 %
at tt, slow and fast (at most 1 %), its drawn area is 51,349 um2, and the
layout fault is caught by LVS, all in the same CI run of commit 76c022f.
