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
of 50 s, so the DC benches (linearity, trim) first ran without it, ramping
VDD from 0; entry 11 tells why that failed and how they run now. The
transient and AC benches also give node guesses for the gate lines, va and
vb.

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

11 DC benches that ramped from 0 V and chained their sweeps
===========================================================

The trim and linearity benches ramped VDD from 0 inside their first DC sweep
and then chained sweeps of temperature and supply, on the view that each
sweep starts where the one before ended. Neither holds. Without the node
shunt the point at 0 V is singular (nodes between off devices, resistor
chains behind open switches) and fell through dynamic and true gmin
stepping into source stepping; a linearity run with mismatch at tt then took
over 500 s, and the trim bench's drift sweep at 3.0 V ran for over 20 minutes
without ending. Each ngspice DC analysis also starts from a fresh operating
point, so a chained sweep gains nothing. With rshunt = 1e12 a cold operating
point at the full supply converges in 8 to 13 s at tt and slow, and node
guesses made it slower (48 s). Both benches now run with the shunt and
start each sweep at its own supply and temperature: one trim run takes
153 s at tt and 107 s at slow, and one linearity sample, with the code steps
at a tenth of a code and itl2 = 300, 54 s at tt, 108 s at slow and 35 s at
fast (ngspice runs of the first mismatch sample, one thread each).

12 Trim fit that missed at the trim ends
========================================

The fit FS = C + A/R0 + B/R1 was checked against transistor full scale at
the four end pairs of both trims (trim_ends bench, tt). It missed by up to
2.17 mV, against the 0.3 mV that the 2 mV limit leaves after the 1.2 mV
window and the 0.5 mV supply allowance. Two things in the circuit were
missing from it. Q2's current also flows through the R0 segments above the
selected tap, so R2 returns VBE1 + I2 Ra and Q1 carries 1 + Ra/R times Q2's
current, which moves both the PTAT term and VBE1 with the R0 code. And each
closed bypass switch adds 0.111 segment (0.133 at 85 C) to R1 and R2. The fit
now carries both, still with three coefficients a temperature, and misses by
0.20 mV at the ends on the same transistor readings.

13 Linearity DC sweep that timed out at slow
============================================

With the shunt and the tenth-of-a-code steps of entry 11, the linearity DC
sweep still fell into gmin stepping where the unit inverters switch, and 17
of 30 mismatch samples at slow ran past their 4-minute limit. The bench now
holds each code for 250 ns in a transient and reads it at the end of its
hold; the post refuses a code that moves by more than 0.01 LSB over the last
50 ns. The inverters then switch in time, where the time step follows them.

14 Start-up ramp stopped by the node shunt
==========================================

The start-up transient meets Q1's diode knee on every ramp, and where it
stops depends on the node shunt, not on the circuit. With rshunt = 1e12 the
slow and fast ramps settle, but the tt runs stop at Q1 with a time step too
small, at 0.22 us of the 1 us ramp and at 51 us of the 100 us ramp. With
1e11 the tt 1 us ramp settles and both 100 us ramps stop (tt at 52 us, slow
at 28 us). With no shunt both tt ramps settle (5.89 us after the 1 us ramp)
and both fast ramps settle (5.91 and 2.84 us), but the slow ramps ran past
10 minutes. The five mismatch samples at slow with the 100 us ramp stop at
Q1 at 66 to 68 us (VDD near 2.0 V, while the injector releases and the
amplifier holds vbp near 0 V) with the shunt at 1e10, 1e11 or 1e12, a
maximum step of 20 ns, itl4 = 100, gmin up to 1e-8, looser abstol and vntol,
or the trapezoidal method. The bench kept 1e12, which settles the slow
corner that the start-up case is about.

Later runs, all with rshunt = 1e12, changed the solver and the integration
order instead. The trace of the first slow mismatch sample shows two places
where the state snaps: near 28 us (VDD 0.84 V) the injector gate falls from
VDD to 0 V and pulls va 15 mV below ground, and near 66 us the amplifier
holds vbp at 27 mV while the unit cascodes leave triode and outp rises by
0.3 V in 0.3 us. With the KLU solver and reltol = 1e-3 the tt 1 us ramp and
the slow 100 us ramp stop; with KLU and reltol = 1e-4 both tt ramps settle
and the slow 100 us ramp stops at 66 us. On the first slow mismatch sample,
chgtol = 1e-11, reltol = 1e-5, abstol = 1e-14, the trapezoidal method and
the default gmin still stop, and trtol = 50 runs through but stops other
samples at 26 to 28 us. Backward Euler (maxord = 1) with KLU, itl4 = 50 and
gmin = 1e-10 settles both ramps at every corner (6.33 and 3.36 us at tt,
5.79 and 3.26 us at slow, 6.41 and 3.24 us at fast, 5 of 5 mismatch samples
at fast) and is what the bench now runs, so the startup row is measured.
Four of the five mismatch samples at slow still stop at 65.7 us, so the
startup_mismatch row stays open with this reason. Not fixed for the
mismatch samples.

15 Trim start-up transient stopped at slow and fast
===================================================

The first trim bench started each sample with a 1 us supply ramp. At slow
and fast, 15 of 20 mismatch samples stopped at Q1 with a time step too small
70 to 200 ns into the ramp (VDD 0.2 to 0.7 V); the same sample ran through
with the MOS mismatch turned off, and with a node shunt of 1e11 or 1e12 it
still stopped. With a 10 ns ramp the five samples tried all start up and end
at their operating points (505 to 516 mV); a 10 us ramp started four of
five. The bench now tries a 10 ns ramp, then 1 us, then 10 us.

16 CI over its time aim
=======================

A whole CI run took 40.5 minutes on 8 cores for commit 38851b0 and 45.3
minutes for commit 4f90f8b, against its 30-minute aim.
Each ngspice run spends most of its time loading the PSP and rppd models
(285 of 337 s of transient analysis in the function run at tt with KLU, 315 of 405 s with Sparse), so a faster
matrix solver helps little. The KLU solver took 350 s against 434 s for the
Sparse solver in the same function run at tt and gave the same figures at
tt, slow and fast, so the function bench runs with KLU. In the linearity
bench KLU left 7 of 30 mismatch samples at tt without an operating point,
so the linearity and trim benches keep the Sparse solver. A looser reltol of
1e-3 made the function run take 264 s but halved the unit drain excursion
that the bench prints (26.8 against 49.3 mV), so it was not taken. A
function run at tt with itl4 = 40 took the same 45866 iterations and 2698
rejected time points as with the default, so its rejections come from the
truncation error and not from Newton. The trim and linearity benches carry
the cut instead (entries 19 and 20). The CI run of commit 97070d4 took
24.7 minutes on 8 cores and 119 CPU minutes, with no run over 9.3 minutes.

17 Linearity operating point lost at tt
=======================================

In the CI run of commit 38851b0, 4 of the 30 mismatch samples of the
linearity bench at tt (samples 2, 11, 12 and 26) found no operating point:
gmin stepping, source stepping and the transient fallback all failed, with
NaN in the reference's nodes and Q1 named at the last step. Slow and fast
found all 30. The node guesses of the function bench brought three of the
four through but not sample 26. A gmin of 1e-10 S, which ngspice puts across
the npn junctions only, brought all four through, but the whole bench with
it then lost samples 5, 10, 23 and 27 at tt instead. Fixed by
starting every sample from a supply ramp in a transient with no operating
point (entry 19).

18 Trim fit at its far corner at 85 C
=====================================

In the same CI run the trim_ends bench found the fit within 0.21 mV of
transistor full scale at seven of the eight end points, but 0.98 mV above it
at trim_r0 = 0, trim_r12 = 0 at 85 C, the pair furthest from all three
readings, where full scale is 545.7 mV. The same pair at 27 C is within
0.15 mV. The term that the fit lacks there is not found yet. The chosen
codes stay near the middle, and the full_scale, drift and supply rows judge
them on transistors at every corner, but the trim_ends row stays open with
this figure. Fixed: the reading was a wrong operating point, not a missing
term of the fit (entry 20). The same pair now reads 546.90 mV at 85 C, a
start-up transient held at 85 C settles at 546.97 mV, and all eight end
points lie within 0.20 mV of the fit.

19 Linearity start-up stopped at Q1 at slow
===========================================

The linearity bench now starts each sample with uic from a 10 ns ramp of
VDD and the code lines, and holds its codes in the same transient. With
the trim start's reltol of 1e-3 and gmin of 1e-10 on KLU, 8 of 30 samples
at slow stopped at Q1 with a time step too small 0.26 us into the run, as
the reference turned on. The Sparse solver and itl4 = 50 stopped them too.
A trtol of 20 or 50 from the start stopped slow samples, and 200 stopped
one 3.2 ns into the ramp. Backward Euler, or reltol = 1e-4 for the whole
start, carried every sample but cost two to four times as much. Changing
maxord in the middle of the run stopped every sample tried. The bench now
runs reltol = 1e-3 with trtol = 50 for the first 0.1 us, reltol = 1e-4 with
the default trtol of 7 from 0.1 to 0.4 us, and reltol = 1e-3 with
trtol = 200 after that, which measures all 90 samples at tt, slow and fast.
Their DNL and INL differ from the old bench's by at most 0.0002 LSB on the
26 tt samples that both measured. Note that a resume after an aborted
ngspice run starts the transient again from time 0 and writes a whole
record, so the deck checks the time reached at each stop and quits with an
error when it falls short.

20 Trim runs in gmin stepping, and readings from a transient operating point
============================================================================

A trim run at tt took 2.7 minutes in the median and up to 13 minutes at
fast. No fallback ramp was involved. The node guesses from the start-up at
the middle codes also held the trim lines, their inverses and the R0 tap
multiplexer, which follow the code, so at every code whose top trim_r0 bit
differs from the middle code (the probe code 0, a chosen code 7) each
operating point fell into gmin or source stepping, for 520 to 655 s in a
verify run. With 1569 guesses each Newton iteration of an operating point
also took about 0.4 s, because ngspice scans every equation for every guess
that it holds. Where both steppings failed, ngspice fell back on a transient
operating point, and sweeps continued from it ended on a wrong state: the
trim_r0 probe of tt sample 6 read 4.7 mV low at 85 C, which moved that
sample's codes from (8, 17) to (9, 20) and its drift from 22.8 to
29.4 ppm/C, and the far pair of the trim_ends bench read 1.18 mV low (entry
18). The guesses now leave out the code-dependent nodes, the thermal and
device-internal nodes and the inner nodes of resistor chains (448 remain),
an operating point takes about 2 s, and a DC run that falls back on a
transient operating point is refused. The six readings run in one ngspice
process and the verification in another, with each trim setting reached by
alterparam and reset, and the verify run ends by repeating the first
reading, which must agree within 0.01 mV. The supply sweep steps by
0.15 V and the drift legs by 6.7 C below 27 C and 11.6 C above it, each
with 3.0, 3.3 and 3.6 V or -40, 27 and 85 C as points. On eight samples
these grids lie within 0.065 ppm/C of a 5 C sweep at reltol = 1e-6, where
the old 5 C sweep at reltol = 1e-4 was off by 0.16 to 0.21 ppm/C. A cold leg
of 13.4 C steps lost Newton at code 7 and fell into gmin stepping, so it
was not taken. The 30 runs took 25.8 CPU minutes against 118 for the old
bench on the same samples, and 29 of them give the same codes and figures
within 0.001 mV and 0.18 ppm/C. The resets and the drift grid were replaced
later (entry 27).

21 Trim bypass switches over the 0.1 % rule
===========================================

Each R1 and R2 bypass switch was 40u/0.45u, about 0.111 segment (35 Ohm)
at 27 C and 0.133 at 85 C, so the five in series at trim_r12 = 31 were
0.57 % of R1, with a temperature coefficient near +3400 ppm/C, against the
plan's 0.1 % rule for a switch that carries current. The trim fit carried
them as one constant measured at tt and 3.3 V. The switches are now
300u/0.45u. A one-switch, one-segment operating point gives 0.0148 segment
at 27 C and 0.0176 at 85 C at tt and 3.3 V, and 0.0182 at 85 C at ss with
the wcs resistor and 3.0 V on the gate, so five in series stay under 0.1 %
of R1 at code 31 (97 segments). The trim_ends bench at tt then read
0.016 mV worst against 0.202 mV before, and the loop's phase margin at tt
moved from 80.39 to 80.43 deg.

The larger junctions of the open switches move the diode knee of Q1 in the
supply-ramp start. In the record run of the linearity bench at both ends of
both trims, 3 of 90 runs at trim_r12 = 0 stopped at Q1 with a time step too
small 56.6 ns into the run, inside the first, loose-tolerance phase that
ended at 100 ns. The failing sample runs through with the 40u switches, and
with the 300u switches once the careful phase starts at 20 or 40 ns. The
careful phase of the linearity runs now starts at 20 ns.

22 Bias lines of the drawn core kicked by every code change
===========================================================

With the first drawing of okaref_core in the whole circuit, the linearity
post refused every run at tt, because a code still moved by 0.48 LSB over
the last 50 ns of its hold, and the function bench read 1.57 LSB at tt. The
extracted netlist coupled vbp to switching nets by about 360 fF (botn
159 fF beside it on Metal3, the bit lines where they crossed the bias
straps, the outputs and the gate-driver nets of the units) and vbc by about
60 fF. Each code change moved vbp by up to 2.3 mV and vbc by 10 to 14 mV,
and both recovered over microseconds through the reference loop and the
diode-stack bias of vbc. Deleting only the vbp couplings from the
extracted netlist, or only the vbc couplings, left most of the drift, and
a 20 pF capacitor on vbp did not remove it. The switching tracks now lie
over the select logic and the bias tracks above them between supply tracks,
the bias straps run on Metal5 over a Metal4 vdd plane, and Metal2 and poly
vdd strips separate the pair gates from the gate drivers and the drain
stub. vbp now couples to switching nets by 1.0 fF and vbc by 14.1 fF (the
cascode's own drain contacts beside its gate), and vbp to vbc by 19.9 fF
instead of 181 fF.

The held codes then still moved by 0.07 to 0.12 LSB, also with every bias
coupling deleted. That part was the bench: with reltol = 1e-3 after the
knee, Newton leaves the extracted output about 0.06 mV loose. The last
70 ns of each hold now run at reltol = 1e-4 and trtol = 7, and the hold
drift of the extracted runs is 0.0003 to 0.002 LSB. A tt run costs 37 s
against 60 s with the tight options over the whole of every hold.

23 Whole-circuit benches without an operating point at fast and 3.0 V
=====================================================================

The function, settling and current benches solved an operating point first,
and at fast with VDD = 3.0 V none was found. They now start with uic from a
10 ns ramp of VDD, VDDD, the trim pins and the code lines, with the
register in reset and the clock still until 12 us, and with no node shunt.
The first 0.1 us run with the linearity bench's start options, the knee to
0.4 us with reltol = 1e-4, and the rest with the bench's own options. The
posts refuse a run whose full scale still moves by more than 0.01 LSB over
the last microsecond before the clock starts. The start made the function
bench 9 % slower with its 5 ns step limit, so the limit is now 10 ns (the
error moved from 0.0067 to 0.0073 LSB, and 200 ns gave 0.0107 LSB), and
the two idle reset cycles were dropped. At tt it then took 450 s against
446 s for the old operating-point start. With the extracted core and the
300 um trim switches, the function and settling runs at ff, 85 C and 3.0 V
stopped at Q1 69.6 ns into the ramp, inside the loose first phase, so the
careful phase of these benches also starts at 20 ns, as in the linearity
bench (entry 21).

24 Start-up over mismatch at slow, three attempts
=================================================

Four of five mismatch samples at slow stopped at Q1 65.9 to 69.7 us into
the 100 us ramp (entry 14). Three circuit changes were tried, each on the
same five samples.

1. An NMOS follower on the amplifier output held vbp near 0.25 V while the
   loop could not close. Two of five settled (3.33 and 3.15 us), and the
   others stopped at 69.7 to 70.9 us.
2. The clamp of attempt 1 and a slow injector gate (0.5/40 um inverter and a
   0.5 pF gate load). Three of five settled (3.23, 3.33 and 3.15 us).
   Sample 4 stopped at 26.5 us (VDD 0.80 V) and sample 5 at 69.7 us.
3. Attempt 2 and a 2.4 pF capacitor on va. One of five settled.

Traces of the failing samples put the cause elsewhere. The va dip near
VDD = 0.85 V comes 1.3 us after the injector gate falls, when vb, which
floats until the R0 tap switches conduct, drops from 0.24 V to 0 V. At ss
and -40 C all 19 level shifters power up in the wrong state and flip at
VDD 1.94 to 2.12 V while the reference starts, and three of five traced
stops fall at the start of such a flip, whose trim lines switch the 300 um
bypass switches of R1 and R2. The stops themselves look numerical: no node
moved faster than 0.3 V/us at the 26.5 us stop, and a change of the run's
stop time alone carried two failing samples through. The clamp of attempts
1 and 2 conducted at ff, 85 C and 3.0 V, where vbp sits at 0.66 V, which
dropped the loop gain to 34.5 dB and left full scale 0.58 mV low and
settling with a 2.2 us time constant, so neither attempt was kept. The
startup_mismatch row stays listed with the committed circuit (1 of 5
samples). A defined power-up state of the level shifters and a bias for vb
before the tap switches conduct are the next changes.

25 First drawing of okaref_core
===============================

The first drawing failed the kit's DRC deck in five places: the pSD of
neighbouring pmosHV PCells left gaps of 0.06 to 0.3 um (pSD.b), fixed by one
pSD over the source stack and the small PMOS row; two via pads over a 0.3 um
gate stub left a 0.19 um notch (M2.b); 0.29 by 0.31 um via pads were under
the minimum area (M1.d); a 5 by 6 Via3 array at 0.42 um pitch broke the
spacing of large arrays (V3.b1); and a landing bar sat 0.18 um from wide
metal (M1.e). In the extracted netlist 84 shorted dummy segments sat on
floating nets, so the dummies of the outer columns and row 0 are tied to
vss and those of the return row to their return. The first long links
between the two halves of each network, on one 3 um metal, measured 9.9 and
11.4 Ohm (+0.13 LSB at every carry); two stacked 4 um metals with 21- and
14-cut via arrays bring them to 2.8 and 3.3 Ohm. The group-current bench
first used eleven operating points, and at slow the first was still in
gmin stepping after 6 minutes, so it now starts from a supply ramp with
uic (80 s at slow).

26 The extracted core in the whole-circuit runs
===============================================

The CI run of commit 5139a1d was the first with the extracted okaref_core in
every bench, and it failed where the schematic had passed. Slow linearity
sample 26 stopped at Q1 1.69 us into its run, in the loose phase after the
knee, so dnl and inl lacked one of 90 samples. The careful phase of the
linearity runs now lasts to 2 us, and the sample then runs through (DNL
0.275 LSB, 43 s). The start-up runs of the 100 us ramp at tt and slow
stopped at Q1 51.1 and 65.9 us into the ramp, where the schematic had
settled in 3.36 and 3.26 us, and 3 of the 5 mismatch samples at slow
stopped at 65 to 70 us. On the two nominal runs a 50 ns step limit, reltol
1e-5 and a 1e11 node shunt were tried; only the shunt carried the tt run
through (3.35 us), and none carried the slow run, so the startup row is
listed at the 100 us ramp.

The same run took 188 CPU minutes of benches, against 120 on the
schematic, and the CI run of bd3f397 took 192.7, with 12.0 more for the
function fault and 6.7 for the core's checks. The linearity runs doubled (53.5 against 23.0 minutes), the trim
runs grew from 27 to 42 minutes even without the wiring capacitors in their
DC runs, the start-up runs from 24 to 44 minutes, and one function run took
12.1 minutes. The wiring capacitors make every transient of the core stiffer,
and the next step is to start the transients from a capacitor-free
start-up and the function bench at a coarser step where its error allows.

27 Bench CPU time over the CI budget
====================================

The CI run of commit bd3f397 took 211 CPU minutes against the 140 planned
for this stage. Reruns of single runs with ngspice's ``rusage`` showed
where it went. Device evaluation was most of every Newton iteration (about
8 ms in a transient of the reference and extracted core), and every resume,
new analysis or temperature point repeated about 0.35 s of set-up of the
1,800 OSDI devices (up to 1.5 s in the whole macro).

- Function and current benches. The 0.5 ns clock and code edges took
  165 time points a clock cycle at reltol 1e-4 and trtol 7. Once the clock
  runs, trtol is now 70, which loosens the step control tenfold while
  Newton keeps reltol 1e-4. Tight read windows at the end of every cycle
  were tried and dropped, since each stop and resume cost 1.5 s of set-up.
  At tt the function run took 6.6 minutes against 11.0 and read 0.0234 LSB
  against 0.0108 (the largest move, 0.023 LSB, at the 511 to 512 carry);
  slow and fast took 5.6 and 7.1 minutes. The current bench read the same
  0.6009 mA in 1.7 minutes against 2.7.
- Linearity bench. 13 of the 49 s of a tt run went into the 34 stop and
  resume pairs of the read windows. Newton-tight holds with trtol 2000 and
  no windows moved the held codes by 0.07 to 0.12 LSB, because the step
  grew to about 100 ns while a ringing output tail of about 25 ns was still
  there, so the loose holds of entry 22 came from the step as well as from
  Newton. The .tran line now has no maximum step, so ngspice limits the
  step to its 25 ns print step once the variable nostepsizelimit is
  cleared, which the deck does at 11.5 us; the holds run at reltol 1e-4
  and trtol 20000 with no stop. A 35 ns limit moved DNL by up to
  0.0038 LSB. The careful phase ends at 0.35 us with trtol 35, and the code
  edges take 5 ns. With trtol 200 in the careful phase slow sample 1
  stopped at Q1 at 0.28 us, with trtol 70 the trim-end run at
  trim_r0 = 8, trim_r12 = 31 (sample 2) at 58 ns, and with 20 ns edges fast
  sample 1 at 13.5 us. All 90 samples and the 18 trim-end runs were then
  measured, DNL and INL within 0.0013 LSB of the old figures, at 14 to 21 s
  a run.
- Trim bench. A DC Newton iteration cost 0.17 s against 8 ms in a
  transient, because ngspice scans every one of the 12,500 equations for
  each node guess in every iteration that holds the guesses, and the
  extracted core's net names had slipped past the guess filter (848
  guesses instead of 448). Nets that no transistor touches are now left
  out, the DC runs use KLU (1.0 s an operating point against 4 s), and the
  trim bits are select sources changed by alter, so no reset re-reads the
  netlist. The readings and the verification run in one ngspice process,
  which the bench drives through its pipes, and each supply's drift leg is
  one sweep from 85 down to -40 C in 14 steps of 8.9 C (10.4 C steps lost
  Newton in the cold in 4 of 30 samples). At reltol 1e-4 an operating point
  at 85 C ended 7 uV short of the value that a sweep reached, so the DC runs
  take reltol 1e-6. A floor() decoder of the trim codes cost six more
  Newton iterations an operating point and was not kept. The 30 runs took
  16.5 minutes against 39.4, with the same codes, full scale within
  0.0001 mV and drift within 0.044 ppm/C.
- Loop bench. At tt the Sparse solver fell through gmin and source
  stepping into a transient operating point (3 minutes). KLU converges
  directly: 0.3 minutes a corner, with the phase margin at tt 80.27 against
  80.38 degrees.

The start-up bench was left as it is, since its rows stay listed. On the
100 us ramp the Sparse solver carried the tt run through (3.35 us, but in
5.2 minutes against 2.8 for the stop with KLU) and stopped the slow run and
slow mismatch sample 1 at Q1 at 65.9 and 67.5 us, as KLU does.

The CI run of commit 80bff81 then took 116.0 CPU minutes (benches 106.7,
function fault 5.0, core checks 4.3) and 24.8 minutes on 8 cores, with no
run over 8.0 minutes.

28 Model bench readings fell into gmin stepping
===============================================

The first model bench read each group current with its bit alone, one DC
operating point a code from the started-up state at code 1023. In tt
mismatch sample 1, every step that switched a group back on sent Newton
into gmin stepping for about 30 s, and the sample took 1.45 minutes. The
cause was not traced further than the step that turns a group on. The
sweep now starts at code 1023 and turns the groups off one at a time (1023,
1022, 1020 and so on to 512, then 0), each current, network and weight is
read from the change at its step, and the unit select nets, which follow
the code, get no guess from the start-up state. The currents agree
with the bit-alone readings within 4 ppm, and no run since has needed gmin
stepping. The output resistance is read at code 1023 for the same reason.

29 Flow power grid on a small core
==================================

With the stock 25 % utilisation the register's core is 44 um wide, too
narrow for the platform's TopMetal1 straps, and the power grid step
stopped with PDN-0185. The core is filled to 10 % instead.

30 A co-simulation that could not start passed as a run
=======================================================

When d_cosim cannot open its compiled Icarus image, ngspice prints a
message, leaves the register's outputs idle and exits with status 0, and
one such run with an open standard input hung for 10 minutes. The logic
bench now gives every tool an empty standard input and fails on that
message as on any error.

31 CI time over its limit
=========================

With the model, logic and flow benches the CI run of commit 7d2b442 took
217.5 CPU minutes, and its longest run (a start-up mismatch sample at slow)
13.2 minutes, against 180 and 12. The run of commit 09605f4 an hour later,
with the same benches, took 186.7 and 10.8. The benches of the 80bff81 run
took 1.3 to 1.7 times as long as there on the same code, so most of the
rise is the host's speed, and the new benches and their faults add 18.4
minutes. The start-up bench is the largest part (53.6 minutes), with its
100 us ramps that stop in the simulator and two slow mismatch samples of
over 10 minutes each. No fix is made here, and the total stands in the
pending list. The power-up sequence that the start-up rows still need is
the next step to shorten those runs.

32 Output track beside a select line
====================================

In every unit row of the first drawn core the Metal3 tracks ran hi3, hi4,
outp, outn, botp, botn at 0.46 um pitch, so outp coupled 269 fF to hi4 and
each output about 290 fF to the next. At the 511 to 512 change hi4 kicked
outp by 122 mV and outn by 98 mV at tt, a glitch impulse of 1.51 nV s. A vss
shield now lies between the select tracks and the output tracks and between
every two output tracks, and vdd_low was narrowed to make room. The first
redraw coupled vbp to botn by 1.37 fF, because botn came to lie over the
lower source pair's gate, and the unit's Metal2 vdd shield was widened over
it. With the Metal3 tracks shielded, the four Metal4 output straps still
coupled 19 to 20 fF to each other over 180 um at 1 um pitch; they were
narrowed to 0.3 um with a vss line beside each. outp now couples 0.27 fF to
hi4, every output at most 0.33 fF to any select line and at most 2.7 fF to
another output.

33 Network links that could not match
=====================================

The long links between the two halves of each network crossed, so p ran on
Metal2 and Metal3 and n on Metal4 and Metal5, 2.78 against 3.32 Ohm, and
neither was matched on the RL side, whose return was a label on its own bar.
A return of the 0.1 Ohm that the short links would need cannot be drawn from
the RL bars to the core's edge, since the n return spreads from four
segments on Metal1 (0.21 Ohm) and the p return must cross the n tile. The p
link now runs around the n link, both on Metal2 and Metal3 with the same via
arrays, and both are narrowed to 6.5 Ohm so that each return (0.208 Ohm)
with its RL link carries a 31st of the RM side. A wide Metal2 and Metal3 band
of the p return first sat 0.35 um from the lower landings, under the 0.6 um
rule for wide metal, and was raised. The old top landing of row 33 would
have overlapped the new dummy row 34 and was cut back like the one of row
15.

34 Returns in the benches without their match
=============================================

The wrapper okaref_array places each computed return between its pin and
the join, but the RM links that match it are metal inside the core, which a
capacitance-only extraction leaves out. The benches therefore read each
network's ratio as 31.92 instead of 32 and every 32-code carry about
0.08 LSB low (tt, nominal linearity run: -0.080 LSB at 511 to 512; the
function error rose from 0.023 to 0.086 LSB). The drawn networks match to
0.002 Ohm, so these readings are pessimistic. No change is made, so that
every bench carries the return.

35 Level shifters that flipped while the reference started
==========================================================

On the 100 us ramp at slow, the 12 shifters with a high input resolved at
VDD = 1.98 V (VDDD about 0.71 V) and the other 7 at 2.10 V, while the
reference was already starting, so the code and both trims changed at once
and the runs stopped at Q1 (entries 24 and 26). A pull-down or a hold alone
only moves those changes, since a shifter cannot read a high input before
VDDD turns its input devices on. A VDDD-valid detector in okaref_startup (a
replica shifter with its input on VDDD and half the pull-down, started in
its not-valid state by two capacitors and a 0.3 uA leak) now holds every
shifter output low and vbc at VDD, and enables the injector 50 to 100 ns
after it releases them. The first enable delay of 0.3 us, with vbc left to
the bias's 0.5 uA leak, started the reference 1.3 us later than before at
slow, outside the start windows of the linearity, function, settling and
current benches; a smaller delay capacitor and a pull-down on vbc while the
injector runs put the knee back at 0.15 us. Backward Euler stays in the
start-up bench: with gear of order 2 the slow 1 us and 100 us ramps still
stopped at 0.30 and 22.7 us.

36 Leakage read as shifter changes
==================================

On the 1 us ramp at slow the shifter outputs sit near VDD/2 by leakage up
to about VDD = 0.95 V, so the first count of the start-up post took their
crossings for changes. A line is now taken as low below VDD = 1.0 V, and a
line that is already high there counts as a rising change, so a shifter
that powers up high is still caught.

37 Start-up bench runs of over three minutes
============================================

With the power-up sequence every start-up run went through, but each still
took 3.0 to 3.4 CPU minutes for about 3,000 time points. With trtol 50 in
place of the default 7, the nine 1 us ramp runs at tt, slow and fast (with
both supply orders) took 1.2 minutes a run and settle_us moved by +2 to +3 %,
but in the CI run of commit 43f65b2 slow mismatch samples 2 and 3 of the
100 us ramp stopped at Q1 at 78.8 us, where the bench's own options carry
them through (3.0 minutes each). The bench keeps the default trtol. Gear of
order 2 was tried first and stopped both slow ramps (entry 35).

38 Start of the reference after the enable
==========================================

In the same CI run 8 of the 90 linearity samples stopped at Q1. Seven
stopped 0.37 to 1.9 us into the run, after the careful window of the start
had closed at 0.35 us, because the reference now starts when the injector
is enabled, later than before in some samples. The window now runs to 3 us,
which took the seven through at 0.39 to 0.49 CPU minutes a run. Fast sample
17 stopped at 54 ns, inside the window, on the edge of the enable: en rose
within about a nanosecond, which released vbc, turned on the injector and
its vbc pull-down all at once while Q1 sat at 0.1 V. The pull-up of the en
inverter is now a slow 0.5/10 um device, and that sample runs through.

39 Glitch at the major carry after the shields
==============================================

With the output tracks shielded the glitch impulse at the 511 to 512 change
fell from 1,513 to about 300 pV s at tt, and the CI run of commit 86ee72a reads
267.4 to 353.9 pV s over the three corners, against the 50 pV s of the
glitch_impulse stretch row. Both outputs now rise together by about 70 mV
at that change, so the kick is common to both and no longer comes from one
select track. At the major carry 62 units switch at once, and each unit's
drivers raise the gate that turns on before the other one falls
(make-before-break), so the gate charge coupled through the switches'
overlap capacitance into outp and outn does not cancel in the first
nanoseconds. This cause is read from the waveforms and the unit's drivers
and has not been confirmed by a run that changes them. No fix is made here:
matched driver edges or dummy switches would change the unit cell and its
drawing. The row stays printed as missed.

40 Relaxation of the start-up injector
======================================

In the CI run of commit 86ee72a, 6 of the 90 linearity samples (tt samples
1, 4, 12 and 19, slow samples 3 and 17) stopped at Q1 1.29 to 1.86 us into
the run, inside the careful window. A trace of tt sample 1 shows the
injector cycling. Once the replica current lifts the release detector, the
injector and its vbc pull-down turn off together (0.39 us), vbc rises from
0.15 V towards 0.6 V, the replica current falls, the detector falls, and the
injector and the pull-down turn on again (0.83 us). The run stopped at the
second release (1.54 us). The vbc pull-down that entry 35 added made the
release part of a loop, and the release detector had no hysteresis: det sat
about 4 % above its threshold when vbc had risen.

A latch that holds the injector off once it has released after the enable
(two NMOS devices from the detector node to ground, gated by the injector
gate and by en) carried all six samples through. It was not kept, because tt
sample 1 read a complement spread of 0.88 LSB and slow sample 3 a code that
moved by 0.08 LSB at the end of its hold, which were taken for a full scale
still moving at 12 us. The first reading was wrong: the complement spread
is the spread of outp + outn over the codes, which the two networks'
mismatch sets, and the 84 samples of the CI run of f706b66 read up to
0.92 LSB. Every device added to a cell also draws the mismatch of the
devices after it in another order, so a sample with an added device is
another draw. The hold drift of slow sample 3 under the latch was not run
again.

Fix: the release detector now has hysteresis. Its load has a fifth segment,
shorted while the injector runs and opened by the release, so det steps up
by a quarter when the injector stops, and the injector comes back only if
the replica current falls below about 0.6 of its final value. With the
segment switched straight from the inverted injector gate, the four tt
samples ran through at the bench's options, but slow samples 3 and 17
still stopped at the first release. The segment's switch now lags the gate
by about 30 ns (entry 43), and all 90 samples run through in the CI run of
commit 76c022f.

41 A clocked start that stopped on a placeholder return
=======================================================

With placeholder returns of 0.1 and 0.08 Ohm in okaref_array, the settling
bench at tt stopped at Q1 4.99 ns into its 10 ns supply ramp, with vbp and
vbc following VDD and va at 0.41 V. Returns of 0.05, 0.09, 0.11 to 0.15 and
1 Ohm ran through, so the stop depends on the exact time steps of the ramp
rather than on the value. The drawn returns (0.208 Ohm) run through at every
corner and sample of the clocked benches in the CI runs of 86ee72a and
878905c. The fast supply-ramp start itself was not changed, so the same
kind of stop can come back with another netlist.

42 A detector check that measured itself
========================================

The first detector bench at the crossings read the VDDD at which a held
shifter with its input high changes and compared it with the release, but
that shifter can only change when it is released, so the margin was zero
by construction. A shifter held for good, read instead, only resolves
without regeneration and gave a false negative margin. The bench now reads
the margin between that change and the injector's enable, which is what
must stay positive.

43 A step across the release at slow
====================================

With the hysteresis of entry 40 switched straight from the injector's
inverted gate, slow samples 3 and 17 of the linearity bench still stopped
at Q1, at 1.75 us, on the step after the release of the injector had begun.
The knee window ran at trtol 35 with no step limit (nostepsizelimit set). A
trace of every node of slow sample 3 shows the last accepted point 150 ns
after the one before it, with inject falling by 0.43 V and no node moving
fast. A run of the same sample with a 0.5 ns step limit goes through the
release: the injector gate rises in about 6 ns and va falls by 15 mV within
10 ns. The step control, not the circuit, stops there, but how often it
does depends on the circuit. Every added device also draws the mismatch of
the devices after it in another order, so each variant below met other
samples; the counts are over the 30 slow samples, run to the end of the
knee window.

.. list-table::
   :header-rows: 1

   * - Start-up circuit
     - trtol 35, no step limit
     - trtol 7, 25 ns limit
   * - no hysteresis (before entry 40)
     - 2 stops
     - 0
   * - hysteresis switched from the inverted gate
     - 3
     - 1 (sample 26)
   * - the same, with the injector's gate faded over 200 ns
     - 6
     - 0
   * - hysteresis switched about 30 ns after the release
     - 8
     - 0

The faded gate was tried first and was in the CI run of commit 2dc38de. Its
weak pull-up left the gate low in the operating point's gmin stepping, so
the loop bench found no operating point at tt and fast, and trim slow
sample 3 stopped at Q1 on all three start ramps. The design keeps the
hysteresis switched from a node that follows the gate's fall at once and
its rise about 30 ns later (hs), with the injector on the gate itself. With
it the loop bench's operating point converges at tt, slow and fast, trim's
10 ns start ramp runs through on all 30 samples, and the linearity knee at
trtol 7 with the 25 ns limit runs through on the 30 samples of each corner,
with one injection in each tt and fast sample and no cycle (the slow runs
did not save the gate). The linearity bench therefore keeps
the default trtol of 7 and the 25 ns step limit over its knee window. The
tests above ran the linearity decks to the end of the knee window (3 us)
and the trim start and loop decks of the CI run of 2dc38de with the start-up
cell replaced.

44 CI time after the careful knee window
========================================

The CI run of commit 76c022f took 197.3 CPU minutes of benches, faults and
core checks against 180, with the longest run 8.9 minutes. The function
bench took 23.5 minutes against 23.3 in the run of 878905c (187.8 in all),
so the two hosts ran at about the same speed. The linearity bench grew from
45.1 to 57.1 minutes: all 90 samples now run to the end, where 6 stopped
early before, and the knee window runs at trtol 7 with the 25 ns step limit
of entry 43 instead of trtol 35 with none. The start-up bench took 48.8
minutes against 45.8. trtol 50 in the start-up bench was tried again with
the hysteresis: the 1 us ramp runs and both supply orders at slow went
through, but 3 of the 5 slow mismatch samples of the 100 us ramp stopped at
Q1 at 78.7 us, at the enable (``signoff sim`` at slow on the working tree of
48cfb7e), so the bench keeps the default trtol. Neither the knee window nor
the start-up bench's options can be loosened without the stops of entries
37 and 43, and no sample, corner or condition is cut, so ci_time stands in
the pending list with this figure. The run of f706b66, with the benches of 878905c, took
170.4 minutes on a faster host.

The CI run of commit 771fe11, whose change against 76c022f is documents
only, took 283.0 CPU minutes (benches 260.1, faults 15.9, core checks 7.0),
and its longest run, the function bench at fast, took 12.96 minutes against
12. Cause: the host's speed, since every bench took about 1.5 times as long
(function 34.8 minutes against 23.5, linearity 88.2 against 57.1, trim 32.2
against 21.2); the run of c95fc51 on the same machine an hour later took
187.8 (benches 163.6, faults 15.6, core checks 8.6), its longest run 7.66
minutes. No bench was changed for it, so the total stands in the ci_time row
of the pending list with both runs.
