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
set full scale against MOS devices of the other extreme. VDDD follows VDD,
at 1.08 V with 3.0 V, 1.2 V with 3.3 V and 1.32 V with 3.6 V, except at
shifter_worst, which pairs 1.08 V with 3.6 V at ss and -40 C, where the
level shifters' pull-ups are strongest against their weakest pull-downs.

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
   * - shifter_worst
     - ss
     - wcs
     - wcs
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

which runs the project's function, settling, current, startup (1 us ramp),
loop and detector benches once at each crossing, one ngspice thread a run
and two runs at once (``JOBS=N`` sets another number, and
``CROSSING_BENCHES`` a subset of the benches), and writes the table of
section 2 to build/crossings/table.txt. The detector bench holds VDD, ramps
VDDD from 0 to 1.32 V in 100 us, and reads the VDDD at which okaref_startup
releases the level shifters, the VDDD at which a held shifter with its input
high changes and the VDDD of the injector's enable, and the highest output
of a held shifter whose input is low. The rows of crossings/okaref.toml hold each
figure to the specification's limit, so build/crossings/spec/table.md marks
every miss.

The function, settling and current benches start with uic from a 10 ns ramp
of VDD, VDDD, the trim pins and the code lines, with the register in reset and
the clock still for 12 us, and solve no operating point. Their posts refuse a
run in which full scale (outn at code 0) still moves by more than 0.01 LSB
over the last microsecond before the clock starts.

2 Results
=========

The function, start-up and detector benches were rerun for the power-up
sequence with the release hysteresis (Design failures, entries 40 and 43),
the shielded output tracks and the networks' returns, with the drawn and
extracted okaref_core in the okaref_array wrapper and the other blocks as
schematics. The figures are from ``make crossings
CROSSING_BENCHES="function startup detector" JOBS=4`` on the circuit of
commit 76c022f on 2026-12-25 (71.8 CPU minutes: function 50.4, start-up
21.2, detector 0.1; the longest run 9.3 minutes, with a start-up bench run
sharing the host for its first minutes).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Function (LSB)
     - Full scale (mV)
     - Start-up (us)
     - Changes after enable
     - Release (V)
     - Enable margin (mV)
   * - slow_cold_high
     - 0.0866
     - 513.5
     - 2.29
     - 0
     - 0.908
     - 0.59
   * - slow_cold_low
     - 0.0876
     - 513.4
     - 5.66
     - 0
     - 0.887
     - 0.75
   * - fast_hot_low
     - 0.0889
     - 510.3
     - 6.89
     - 0
     - 0.708
     - 0.84
   * - fast_cold
     - 0.0892
     - 510.0
     - 2.55
     - 0
     - 0.779
     - 0.45
   * - shifter_worst
     - 0.0881
     - 513.5
     - 5.39
     - 0
     - 0.908
     - 0.59
   * - passives_high
     - 0.0855
     - 508.1
     - 5.79
     - 0
     - 0.751
     - 0.72
   * - passives_low
     - 0.0902
     - 517.6
     - 5.75
     - 0
     - 0.882
     - 0.73

Full scale is the final value of the start-up run, and the function error
includes the 0.08 LSB that the benches read at every 32-code carry from the
returns without the RM links that match them (Design failures, entry 34).
Every shifter changed once, towards its input, at every crossing. The
release is the VDDD at which the detector frees the shifters with VDD held
at the crossing's value, and the enable margin is the rise of VDDD between
the change of a held shifter with its input high and the injector's enable,
on a 100 us VDDD ramp. The detector bench sets VDDD itself, so
slow_cold_high and shifter_worst give the same detector figures. A held
shifter whose input is low stayed below 8 uV at every crossing.

The settling, current and loop benches were not rerun. Their figures below
are from the earlier run of ``make crossings`` (``JOBS=5``) on the working
tree of commit 5139a1d, before the power-up sequence, the redrawn tracks
and the returns, and shifter_worst has none.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Settling (ns)
     - IDD (mA)
     - Phase margin (deg)
     - DC loop gain (dB)
   * - slow_cold_high
     - 66.99
     - 0.558
     - 79.6
     - 101.0
   * - slow_cold_low
     - 68.71
     - 0.541
     - 79.6
     - 97.7
   * - fast_hot_low
     - 57.87
     - 0.655
     - 80.3
     - 84.4
   * - fast_cold
     - 55.47
     - 0.662
     - 77.3
     - 99.6
   * - passives_high
     - 67.57
     - 0.551
     - 80.5
     - 96.4
   * - passives_low
     - 57.38
     - 0.663
     - 80.1
     - 91.9

3 Findings
==========

No block stopped working or missed a row at the crossings. The detector
releases the shifters at 0.708 to 0.908 V of VDDD, below the 1.08 V
minimum, and at shifter_worst every shifter still changed once, towards its
input, before the injector's enable. The start-up is slowest at
fast_hot_low (6.89 us after a 1 us ramp). The loop's DC
gain is lowest at fast_hot_low (84.4 dB) and its phase margin lowest at
fast_cold (77.3 deg). Settling is slowest at slow_cold_low (68.7 ns, with the
extracted core), 11 ns inside the limit. An earlier run with an output clamp
in okaref_erramp, tried for the start-up over mismatch and since removed,
found that clamp conducting at fast_hot_low: the loop gain fell to 34.5 dB
and full scale settled with a 2.2 us time constant (Design failures,
entry 24).
