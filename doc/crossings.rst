===================
Okaref crossings
===================

1 Conditions
============

The sign-off corners move process, passives and bipolars together and tie
each set to one temperature and supply. The crossings pull them apart where a
block is most likely to stop working: the level shifters fight hardest at
slow, cold and 3.6 V, the start-up release lies closest to the edge of the
zero-current state at fast and cold, and the rppd networks and the npn pair
set full scale against MOS devices of the other extreme. VDDD follows VDD, at 1.08 V with 3.0 V, 1.2 V with 3.3 V and 1.32 V
with 3.6 V.

The crossings are the corners of crossings/okaref.toml listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - rppd, MIM
     - npn
     - Temperature
     - VDD
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - -40 C
     - 3.6 V
   * - slow_cold_low
     - ss
     - wcs
     - wcs
     - -40 C
     - 3.0 V
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 85 C
     - 3.0 V
   * - fast_cold
     - ff
     - bcs
     - bcs
     - -40 C
     - 3.6 V
   * - passives_high
     - ff
     - wcs
     - bcs
     - 27 C
     - 3.3 V
   * - passives_low
     - ss
     - bcs
     - wcs
     - 27 C
     - 3.3 V

The crossings are run outside CI, since no locked row names them, with

    make crossings

which runs the project's function, settling, current, startup (1 us ramp)
and loop benches once at each crossing, one ngspice thread a run and two runs
at once, and writes the table of section 2 to build/crossings/table.txt. The rows of crossings/okaref.toml hold each figure
to the specification's limit, so build/crossings/spec/table.md marks every
miss.

The function, settling and current benches start with uic from a 10 ns ramp
of VDD, VDDD, the trim pins and the code lines, with the register in reset and
the clock still for 12 us, and solve no operating point. Their posts refuse a
run in which full scale (outn at code 0) still moves by more than 0.01 LSB
over the last microsecond before the clock starts.

2 Results
=========

The figures below are from one run of ``make crossings`` on the schematics
with estimated wire loads, on the working tree after commit 5fa0902 on
2026-12-24. The limits are those of the specification: the function error
at most 1 LSB, settling at most 80 ns, the start-up at most 50 us after a
1 us ramp and the loop phase margin at least 60 degrees. The supply current
is specified at tt alone (at most 1 mA) and is given here for reference.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function (LSB)
     - Settling (ns)
     - IDD (mA)
     - Start-up (us)
     - Full scale (mV)
     - Phase margin (deg)
     - DC loop gain (dB)
   * - slow_cold_high
     - 0.0058
     - 49.37
     - 0.547
     - 4.50
     - 513.38
     - 79.7
     - 101.0
   * - slow_cold_low
     - 0.0077
     - 50.46
     - 0.531
     - 5.83
     - 513.37
     - 79.8
     - 97.7
   * - fast_hot_low
     - no figure
     - no figure
     - 0.671
     - 12.73
     - 509.65
     - 88.9
     - 34.5
   * - fast_cold
     - 0.0045
     - 40.67
     - 0.652
     - 2.13
     - 509.90
     - 77.4
     - 99.6
   * - passives_high
     - 0.0076
     - 49.24
     - 0.541
     - 6.39
     - 508.03
     - 80.6
     - 96.4
   * - passives_low
     - 0.0072
     - 42.19
     - 0.654
     - 5.79
     - 517.47
     - 80.2
     - 90.9

Full scale is the final value of the start-up run. Every figure meets its
limit where the bench gives one. At tt the same start gives 0.0073 LSB,
45.61 ns and 0.591 mA (``signoff sim signoff/okaref.toml BENCH --corner
tt``). The run took 87.6 CPU minutes in 30 runs, the function runs 8.2 to
9.4 minutes each.

3 Findings
==========

At fast_hot_low (ff, 85 C, 3.0 V) the function and settling posts refuse
their runs, because full scale still moved by 0.72 LSB over the last
microsecond before the clock starts. The reference loop there has a DC gain
of 34.5 dB against 90.9 to 101.0 dB at the other crossings, and its crossover
falls to 67 kHz from 145 to 230 kHz. Full scale then settles with a time
constant of about 2.2 us. Start-up transients of the macro alone (10 ns ramp,
clock still) leave full scale 623 uV short of its final value at 12 us,
17 uV at 20 us and 1.8 uV at 25 us, while every other crossing is within
0.6 uV at 12 us.

The cause is the output clamp XMCL of okaref_erramp. Its comment takes 0.86 V
(ss, 3.0 V, -40 C) as the lowest working level of the gate line vbp, but vbp
settles at 0.66 V at ff, 85 C and 3.0 V, where the clamp conducts into the
amplifier output. With XMCL left out of the netlist, the same start-up is
within 0.5 uV at 12 us and full scale ends at 510.17 mV instead of
509.59 mV. The level at which the clamp holds the line must stay well
below 0.66 V at this crossing. Until it does, the clocked benches give no
figure there.

A function run at fast_hot_low with the clock held still for 25 us instead
of 12 us gives 0.0039 LSB, with full scale moving by 0.0021 LSB over the last
microsecond of the start. The longer start costs the function bench 51 s of
CPU time at tt (501 against 450 s), so the benches keep 12 us.
