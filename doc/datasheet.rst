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
shifters carry the code and the static trim pins to VDD.

2 Pins
======

The macro has the pins below. Logic inputs are in the VDDD domain.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 3.0 to 3.6 V
     - reference, arrays, switches, level-shifter outputs
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - input register and level-shifter inputs
   * - VSS
     - ground
     -
     - common ground; the networks return on their own line
   * - clk
     - input
     - up to 10 MHz
     - code is sampled on the rising edge
   * - rst_n
     - input
     -
     - asynchronous reset, low clears the code register
   * - code[9:0]
     - input
     -
     - input code
   * - trim_r0[3:0]
     - input
     - static
     - selects the R0 tap, 16 steps of a third of a segment
   * - trim_r12[4:0]
     - input
     - static
     - bypasses R1 and R2 segments, 32 steps of half a segment
   * - outp
     - output
     - 0 to 511.5 mV
     - DAC output, Rout 2.5 kOhm, for a load of 2 pF and no DC load
   * - outn
     - output
     - 0 to 511.5 mV
     - 511.5 mV minus outp

3 Operating conditions
======================

The benches run the three corners below. Q2 runs at a VBE of about 0.54 V at
85 C, below the 0.65 V stated as the lower end of the npn13G2 card's range,
whose forward Gummel data start at 0.3 V.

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

All figures in this section are from the CI run of commit 80bff81 on
2026-12-24 (``.ci/run`` on a clean clone, ``signoff run
signoff/okaref.toml``). okaref_core is the extracted layout (section 6) in
every bench, and the other blocks are schematics with junction areas and
estimated wire loads. A range is the lowest to highest value over the
mismatch samples, with their count. The startup row gives the 1 us ramp at
tt and slow and the 1 us and 100 us ramps at fast; the 100 us ramps at tt
and slow stop in the simulator and stand in the pending list with
startup_mismatch and the rows not built yet (Design failures, entries 24,
26 and 27).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Status
   * - function_typical
     - ≤ 1 LSB
     - 0.0234
     - 
     - 
     - met
   * - function
     - ≤ 1 LSB
     - 0.0234
     - 0.024
     - 0.019
     - met
   * - full_scale
     - ≥ -2, ≤ 2 mV
     - -1.109 to 0.9549 (10)
     - -0.8498 to 0.568 (10)
     - -0.9782 to 1.01 (10)
     - met
   * - full_scale_untrimmed
     - stretch mV
     - -4.607 to 6.13 (10)
     - -1.866 to 8.893 (10)
     - -6.33 to 4.383 (10)
     - stretch, printed
   * - drift
     - ≤ 80 ppm/C
     - 6.432 to 23.82 (10)
     - 7.863 to 23.67 (10)
     - 6.862 to 20.95 (10)
     - met
   * - supply_sensitivity
     - ≤ 1 mV
     - 0.0098 to 0.0273 (10)
     - 0.0055 to 0.0273 (10)
     - 0.0072 to 0.0279 (10)
     - met
   * - supply_current
     - ≤ 1 mA
     - 0.6009
     - 
     - 
     - met
   * - dnl
     - ≤ 1 LSB
     - 0.0509 to 0.4858 (30)
     - 0.06658 to 0.4909 (30)
     - 0.05336 to 0.4797 (30)
     - met
   * - inl
     - ≤ 3 LSB
     - 0.03727 to 0.262 (30)
     - 0.04115 to 0.2881 (30)
     - 0.03527 to 0.2428 (30)
     - met
   * - dnl_stretch
     - ≤ 0.5, stretch LSB
     - 0.0509 to 0.4858 (30)
     - 0.06658 to 0.4909 (30)
     - 0.05336 to 0.4797 (30)
     - stretch, printed
   * - settling
     - ≤ 80 ns
     - 63.06
     - 68.71
     - 56.8
     - met
   * - loop_phase_margin
     - ≥ 60 deg
     - 80.27
     - 79.64
     - 80.2
     - met
   * - startup
     - ≤ 50 us
     - 6.314 / stops
     - 5.766 / stops
     - 6.337 / 3.233
     - open, listed
   * - model_full_scale
     - ≤ 1 mV
     - not built
     - not built
     - not built
     - open, not built
   * - sfdr
     - ≥ 60, stretch dBc
     - not built
     - not built
     - not built
     - stretch, not built
   * - logic_bench
     - ≤ 0
     - not built
     - not built
     - not built
     - open, not built
   * - logic_reset
     - ≤ 0
     - not built
     - not built
     - not built
     - open, not built
   * - flow_violations
     - ≤ 0
     - not built
     - not built
     - not built
     - open, not built
   * - flow_setup_slack
     - ≥ 0 ns
     - not built
     - not built
     - not built
     - open, not built
   * - flow_hold_slack
     - ≥ 0 ns
     - not built
     - not built
     - not built
     - open, not built
   * - startup_mismatch
     - ≤ 50 us
     - 
     - 3.145 to 3.327 (2 of 5 samples; 3 stop)
     - 
     - open, listed
   * - trim_ends
     - ≤ 0.3 mV
     - 0.0161
     - 
     - 
     - met

The function bench runs the whole macro with its register at 10 MS/s. Its
worst settled error is 0.0234, 0.0240 and 0.0190 LSB at tt, slow and fast,
full scale spans 512.16, 513.28 and 510.19 mV, and the drain of the one-unit
group moves by 97.2, 88.5 and 106.0 mV at the 511 to 512 step. The bench
reads each code with a step control ten times looser than its start-up,
which moved the worst code by 0.023 LSB at tt (Design failures, entry 27).

.. image:: transfer.png

The reference loop has a 94.5 dB loop gain at DC and crosses over at
158 kHz at tt with 80.3 degrees of margin, both arrays on vbp.

.. image:: loop.png

At tt, full scale settles to within 0.5 mV 6.31 us after the end of a 1 us
supply ramp.

.. image:: startup.png

DNL and INL of the slow mismatch sample with the largest DNL (sample 5),
computed from its measured bit weights at the middle trim codes: the 511 to
512 carry sets the DNL.

.. image:: linearity.png

5 Blocks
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
     - 2 x 31 units in groups of 1, 2, 4, 8 and 16, 16 dummy stacks, and two
       networks of 128 rppd segments (w = 4 um, l = 4.55 um) each, with
       their own returns agndp and agndn; drawn (section 6)
   * - okaref_banba
     - Q1 of 8 and Q2 of 64 npn13G2 instances with selft = 0, R0 of 13 1/3
       segments plus a 16-tap trim string read by the amplifier input through
       an NMOS tree, R1 and R2 of 97 segments plus five binary bypass
       segments, ten mirror stacks and the cascode bias
   * - okaref_erramp
     - PMOS-input two-stage Miller amplifier with its own self-starting bias,
       4.5 pF with a 3.7 kOhm nulling resistor
   * - okaref_startup
     - injector into va, released when a replica unit stack lifts a
       146 kOhm load to the NMOS threshold
   * - okaref_levelshift
     - VDDD input inverter, cross-coupled hv latch and a two-stage buffer
   * - okaref_reg
     - rtl/okaref_reg.sv, ten sg13g2_dfrbpq_1 after Yosys
   * - okaref_reference, okaref
     - parents, with estimated wire loads on the output lines outside the
       drawn core

6 Layout
========

okaref_core is drawn by ``layout/okaref_core.py`` (``make layout``) from the
kit's PCells. The 62 units sit in one 8 by 8 array with a ring of dummy
units (source pair and cascode, every terminal on vdd). Every group of two
or more units is point-symmetric about the array's centre, both groups of 16
have the array's mean square distance along each axis, and the lower half's
group of 8 is the transpose of the upper half's. The one-unit groups sit half
a pitch either side of the centre. Each network is 34 rows of 10 rppd
segments with a dummy segment at both ends of every row, the p and n
networks swap sides between their upper and lower halves, and both RL groups
lie in the middle row.

.. image:: layout.png
   :width: 60%

The bias lines are shielded from every switching net. The bit lines and the
output and network tracks run over the select logic, vbp and vbc run above
them between supply tracks, and their straps run on Metal5 over a Metal4 vdd
plane. In the extracted core vbp couples to switching nets by 1.0 fF and vbc
by 14.1 fF, against 360 and 60 fF in the first drawing, whose code changes
kicked both lines and moved the held codes by 0.48 LSB (Design failures,
entry 22).

The layout script computes the resistances below from the drawn squares and
vias, with the kit's typical sheet and via resistances (Metal1 0.110, Metal2
to Metal5 0.088 Ohm per square, 9 Ohm a via), and prints them.

.. list-table::
   :header-rows: 1

   * - Path
     - Ohm
   * - one RM group-to-group link
     - 0.0076
   * - RL link to agndp, to agndn
     - 0.0076, 0.0076
   * - return not matched by a link, p and n
     - 0, 0
   * - link between the two halves of network p, of network n
     - 2.78, 3.32
   * - array vdd track, vdd strap
     - 2.35, 5.52
   * - array vbp track, vbp strap
     - 25.9, 26.7

Each RL link is drawn exactly like one RM link, so the ratio of each network
stays 32 whatever the metal. The link between the two halves adds to RM
alone and raises every 32-code carry by r/RL, +0.036 LSB on outp and
+0.042 LSB on outn, which a capacitance-only extraction does not show. The
returns agndp and agndn are labelled on the contact bars of the return row
and are joined at the VSS pin in okaref.spice. Any resistance between a
return port and the join adds to that network's RL, and 2.8 Ohm costs 1 LSB
at every carry, so each return must reach the join with at most 0.1 Ohm of
its own metal (0.04 LSB). A shared resistance after the join moves both
outputs alike, since the two returns carry a constant 397 uA together.

7 Trim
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
80bff81 at tt it lies within 0.016 mV of transistors at all eight end
points, 27 and 85 C.

The untrimmed 27 to 85 C slope and the chosen codes of every sample are
given below, from the CI run of commit 80bff81. The procedure stays within
codes 7 to 10 of trim_r0 and 15 to 19 of trim_r12.

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed slope, ppm/C
     - trim_r0
     - trim_r12
   * - tt
     - -35.6 to 22.5 (10)
     - 7 to 9
     - 15 to 19
   * - slow
     - -16.9 to 40.7 (10)
     - 8 to 10
     - 16 to 18
   * - fast
     - -47.3 to 11.2 (10)
     - 7 to 9
     - 16 to 19

DNL and INL hardly move with the trim codes. A record run outside CI
(``make linearity-ends JOBS=8`` on commit 80bff81, 10 samples at tt with the
extracted core, 27.1 CPU minutes) gave the worst DNL of 0.482 to 0.489 LSB
and the worst INL of 0.250 to 0.272 LSB over the nine pairs of
trim_r0 = 0, 8, 15 and trim_r12 = 0, 16, 31, against 0.486 and 0.262 LSB at
the middle codes. In any one sample DNL moves by at most 0.019 LSB and INL
by at most 0.012 LSB.

8 Benches
=========

The benches below are run by ``signoff run signoff/okaref.toml``, with the
extracted okaref_core in every one, and ``signoff run
signoff/okaref_core.toml`` runs the core's DRC, LVS, extraction, its group
currents at tt, slow and fast and its layout fault.

The CPU minutes below are from the CI run of commit 80bff81, as printed by
``python3 scripts/cputime.py`` on the run's spec and fault folders: each
ngspice run is one thread and ran with at most 8 runs on the 8 cores. The
whole ``.ci/run`` took 24.8 minutes on 8 cores. The benches took
106.7 CPU minutes, the function fault 5.0 and the core's checks 4.3,
116.0 in all, against the 140 planned for this stage and the 180 that CI
allows. The longest run took 8.0 minutes (a start-up mismatch sample at
slow), so a 2-core machine needs about 116 / 2 + 8, near 66 minutes, against
CI's 120. Design failures, entry 27, gives what was changed to get there
from 211 CPU minutes.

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
     - 16.4
     - 5.64 / 6.03
   * - trim
     - start-up, then one ngspice process for the six readings at 27 and
       85 C, the procedure's codes, the VDD sweep, one drift sweep a supply
       and the repeated first reading, 10 samples a corner, without the
       core's wiring capacitors
     - 30
     - 16.3
     - 0.52 / 0.89
   * - trim_ends
     - start-up, readings and the four end pairs at 27 and 85 C, tt
     - 1
     - 0.5
     - 0.50
   * - linearity
     - start-up from a 10 ns supply ramp to 12 us, then 17 codes held 250 ns
       each under a 25 ns step limit, 30 samples a corner
     - 90
     - 26.4
     - 0.29 / 0.35
   * - settling
     - supply-ramp start, code 0 to 1023 and back, 400 ns a step
     - 3
     - 5.3
     - 1.73 / 1.84
   * - current
     - supply-ramp start, supply current over full-scale steps at 10 MS/s
     - 1
     - 1.7
     - 1.71
   * - loop
     - AC loop gain by double injection, KLU solver
     - 3
     - 1.1
     - 0.35 / 0.41
   * - startup
     - 1 and 100 us supply ramps, and 5 samples at slow
     - 11
     - 39.1
     - 2.38 / 7.97
   * - fault swapped_msb_lines
     - function at tt on the patched copy
     - 1
     - 5.0
     - 5.03
   * - okaref_core checks
     - DRC, LVS and extraction (19 s), core_groups at tt, slow and fast,
       and the LVS of the unit_select_neighbour fault
     - 3
     - 4.3
     - 1.28 / 1.30

The core's row group_error reads 0.0004, 0.0001 and 0.0015 % at tt, slow
and fast (at most 1 %), its drawn area is 50,220 um2, and the layout fault
is caught by LVS, all in the same CI run.
