=======================
Okaref design failures
=======================

Each entry gives what failed, its cause and the fix, in the order met.

1 Unit cascode starved the source pair at ss
============================================

The first unit cascode (sg13_hv_pmos w=4u l=2u) was back-biased to a source-gate
voltage of 1.74 V, which left only 0 to 0.15 V of usable vbc at ss, -40 C and
3.0 V. The cascode is now w=8u l=1u, which opens the window to 0 to 0.55 V.

2 Error amplifier phase margin at high feedback factor
======================================================

With a 45 um by 45 um Miller capacitor the amplifier reached only 65.8 degrees
at a Banba feedback factor of 0.3 (63 degrees at ff). The load mirror's
pole-zero pair near 1.7 MHz was the cause. The capacitor is now 55 um by 55 um
with a 3.7 kOhm nulling resistor of 12 segments.

3 Level shifter headroom at low VDDD
====================================

With 4 um pull-downs the shifter's delay reached 3 ns at VDDD = 0.97 V at ss,
-40 C and 3.6 V. The pull-downs are 6 um, which moves that point to 0.93 V.

4 Start-up injector held on at the typical corner
=================================================

The first release detector (about 100 kOhm of rppd) crossed the NMOS threshold
only at 108 % of the replica's final current at tt, so the injector stayed on
and full scale came out at 553 mV instead of 512 mV. The detector load is now
146 kOhm, which releases the injector between 64 % and 86 % of the final
current over every process and temperature combination tried.

5 Whole-circuit operating point
===============================

A cold Newton start of the reference with the array failed, and ngspice fell
back on gmin and source stepping or on a transient operating point. That took
minutes at tt and did not finish in 12 minutes at slow, even with VDD at 0.
The kit's OSDI devices add no gmin across their junctions, so a node between
two off devices has no conductance at all and the matrix is singular. The
transient and AC benches now run with rshunt = 1e12 (1 TOhm from each node to
ground), after which the slow operating point converges in 20 s. The shunt
moves full scale by under 2 uV (1e11 against 1e12 moved it by 13 uV). The
shunt made the DC supply ramp of the trim bench take over 4 minutes instead
of 50 s, so the DC benches (linearity, trim) run without it. They ramp VDD
from 0 inside their first sweep, where the matrix starts from the zero
solution, and continue by chained sweeps. The transient and AC benches also
give node guesses for the gate lines, va and vb.

6 Bench stimulus with repeated PWL times
========================================

The first stimulus wrote PWL times with four significant digits, so edges
after 1 us fell on the same time as the level before them and ngspice warned
of non-increasing points. Times are now written in ns with three decimals.

7 Transient time step tied to the print step
============================================

ngspice limits the time step to the print step when no maximum is given. The
first function run used 0.2 ns and took 16 minutes at tt. The clocked benches
now print every 1 ns with a 5 ns maximum step.

8 Loop gain sweep started above the dominant pole
=================================================

The loop gain was first swept from 10 Hz, where its phase is already -73
degrees, so the phase margin measurement refused it as not positive at low
frequency. The sweep now starts at 1 mHz.

9 Start-up transient stopped at slow
====================================

With a 100 us supply ramp at slow, the transient stopped at 28 us (VDD near
0.84 V) with a time step too small at Q1. The start-up bench now runs with a
gmin of 1e-10 S and a reltol of 1e-3, with which the same ramp runs to the
end and settles.

10 Trim codes moved by a DC sweep
=================================

The first trim bench moved the trim bits from one code pair to the next by a
DC sweep of their levels. At 27 C the R0 tap then stayed where it was, so the
trim_r0 probe read the same full scale as the middle codes, while a fresh run
at the probe code read 9 % more. Each trim setting now starts from a reset
and its own supply ramp. Only temperature and supply are moved by chained
sweeps.
