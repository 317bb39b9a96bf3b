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

RESULTS_SECTION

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
       networks of 128 rppd segments (w = 4 um, l = 4.55 um) each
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
     - parents, with estimated wire loads on vbp, vbc, the bit lines and
       the outputs

6 Trim
======

The amplifier holds the selected R0 tap at VBE1, so Q2's current also flows
through the Ra(i) = 5 - i/3 segments above the tap into x, and R2 returns
VBE1 + I2 Ra to ground. With R1 = R2 = R(j), Q1 then carries k = 1 + Ra/R
times Q2's current, and full scale at each tester temperature is fitted as

    FS = C + A [k ln(8k) / (ln(8) R0) + ln(P/Pm) / (ln(8) R)] + B / R

where P is the first term in the bracket and Pm its value at the middle
codes. A carries VT ln 8, B carries VBE1, the logarithm beside B is the
shift of VBE1 with Q1's current, and C takes up the amplifier offset. R0(i)
is 13 1/3 + i/3 segments and R(j) is 97 + (31 - j)/2 segments plus 0.111
segment (0.133 at 85 C) for each closed bypass switch. Three readings at
each temperature give A, B and C: the middle codes (8, 16), trim_r0 = 0 and
trim_r12 = 31. The procedure keeps every code pair whose predicted full
scale at 27 C lies within 1.2 mV of 511.5 mV, and takes the one whose 27 to
85 C slope lies nearest -13 ppm/C, the slope at which the typical part's box
over -40 to 85 C is smallest. It refuses a missing, repeated, non-finite or
implausible reading and a probe that moves full scale the wrong way
(``okaref/trim.py``). The trim_ends bench compares the fit with transistor
full scale at the four end pairs of both trims (TRIM_ENDS_RESULT).

7 Benches
=========

The benches below are run by ``signoff run signoff/okaref.toml``.

BENCH_TABLE
