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
at once (``JOBS=N`` sets another number), and writes the table of section 2
to build/crossings/table.txt. The rows of crossings/okaref.toml hold each
figure to the specification's limit, so build/crossings/spec/table.md marks
every miss.

The function, settling and current benches start with uic from a 10 ns ramp
of VDD, VDDD, the trim pins and the code lines, with the register in reset and
the clock still for 12 us, and solve no operating point. Their posts refuse a
run in which full scale (outn at code 0) still moves by more than 0.01 LSB
over the last microsecond before the clock starts.

2 Results
=========

The figures below are from one run of ``make crossings`` (``JOBS=5``) on the
working tree of commit 5139a1d on 2026-12-24, with the drawn and extracted
okaref_core and the other blocks as schematics. The limits are those of the
specification: the function error at most 1 LSB, settling at most 80 ns, the
start-up at most 50 us after a 1 us ramp and the loop phase margin at least
60 degrees. The supply current is specified at tt alone (at most 1 mA) and
is given here for reference.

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
     - 0.0158
     - 66.99
     - 0.558
     - 4.50
     - 513.4
     - 79.6
     - 101.0
   * - slow_cold_low
     - 0.0159
     - 68.71
     - 0.541
     - 5.77
     - 513.4
     - 79.6
     - 97.7
   * - fast_hot_low
     - 0.0090
     - 57.87
     - 0.655
     - 6.91
     - 510.2
     - 80.3
     - 84.4
   * - fast_cold
     - 0.0086
     - 55.47
     - 0.662
     - 2.30
     - 509.9
     - 77.3
     - 99.6
   * - passives_high
     - 0.0139
     - 67.57
     - 0.551
     - 6.28
     - 508.0
     - 80.5
     - 96.4
   * - passives_low
     - 0.0087
     - 57.38
     - 0.663
     - 5.73
     - 517.5
     - 80.1
     - 91.9

Full scale is the final value of the start-up run. Every figure meets its
limit. In that run the function, settling and current benches at
fast_hot_low stopped at Q1 with a time step too small 69.6 ns into the
supply ramp, inside the loose first phase of the start, which then ended at
100 ns. The careful phase now starts at 20 ns (Design failures, entry 23),
and the three figures of fast_hot_low above are from a rerun of those
benches with it (``signoff sim crossings/okaref.toml function settling
--corner fast_hot_low`` and the same for current). The other five crossings
of these three benches were not rerun, so they ran with the careful phase
from 100 ns. The 30 runs took 100.4 CPU minutes and the three reruns 14.7,
the function runs 10.1 to 11.4 minutes each on a loaded machine.

3 Findings
==========

No block stopped working or missed a row at the crossings. The loop's DC
gain is lowest at fast_hot_low (84.4 dB) and its phase margin lowest at
fast_cold (77.3 deg). Settling is slowest at slow_cold_low (68.7 ns, with the
extracted core), 11 ns inside the limit. An earlier run with an output clamp
in okaref_erramp, tried for the start-up over mismatch and since removed,
found that clamp conducting at fast_hot_low: the loop gain fell to 34.5 dB
and full scale settled with a 2.2 us time constant (Design failures,
entry 24).
