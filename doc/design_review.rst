=========================
Okaref design review
=========================

1 Scope
=======

The architecture was reviewed by reading, before any circuit was drawn, against
the specification and its locked limits. Each finding below was worked as a
concrete case at the worst corner. The plan was changed where the case held,
and no limit was eased. A second review of the plan added cases S1 and S2.
Later reviews of the first landing, the layout plan and the drawn core
follow in sections 3 to 5.

2 Findings
==========

The following table lists each failing case, its severity, the change or the
reason for none, and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The zero-TC ratio assumed dVBE/dT = -1.8 mV/K. The kit's npn13G2 gives
       about -1.2 mV/K, so R1/R0 = 10 leaves about +480 ppm/C before trim.
     - serious
     - R0 and R1 set on the kit. At the middle codes R0 is 16.0 segments
       and R1 104.5 (R1/R0 = 6.5).
     - drift row at every corner and sample; the trim bench prints the
       untrimmed 27 to 85 C slope
   * - R2
     - One Q1 against eight Q2 gives sigma(dVBE) of 2.8 mV, a 5 % PTAT error,
       beyond the trim range.
     - serious
     - Q1 and Q2 are 8 and 64 separate npn13G2 instances. trim_r0 spans
       -18 % to +16 % of R0.
     - full_scale, full_scale_untrimmed and drift rows over 10 samples
   * - R3
     - Full scale is linear in the conductances, not in the codes. A fit of
       local slopes misses by up to 3.3 mV at the trim ends.
     - serious
     - The procedure fits full scale in the conductances from the segment
       counts, with the terms that S2 adds.
     - known-answer tests at both ends of both trims; trim_ends row
   * - R4
     - Holding full scale within 0.74 mV leaves up to 12.5 ppm/C of slope.
     - minor
     - Code pairs within 1.2 mV are kept and the slope nearest the target is
       taken.
     - procedure tests; drift row
   * - R5
     - Below the diode knee the amplifier sees only its offset, so with one
       sign the zero-current state holds up to 40 to 50 % of IBG.
     - serious
     - The injector feeds va alone and is released when a replica stack
       carries 64 to 86 % of its final current over the corners.
     - startup row; startup_mismatch row over 5 samples at slow
   * - R6
     - A dead reference printed 0 us and 0 LSB.
     - serious
     - The function figure adds the span's excess over the 5 % window. The
       start-up figure is the run length when the final full scale lies
       outside that window.
     - measurement tests with a flat trace and a half span
   * - R7
     - The trim was verified at the corner's supply only, and the model at the
       bench temperature.
     - serious
     - The trim bench sweeps temperature at 3.0 and 3.6 V and VDD at 27 C.
       The model bench fits its temperature and supply terms at 27 C and
       3.3 V and compares the model with the whole macro at the corner's
       own temperature and supply (-40 C and 3.0 V at slow, 85 C and 3.6 V
       at fast).
     - trim bench; model_full_scale row at tt, slow and fast
   * - R8
     - A series injection at the amplifier output, the loop's high-impedance
       node, overstates the phase margin.
     - serious
     - Middlebrook's double injection at that node, with both arrays on vbp.
     - loop row; the closed-loop step check is not run yet
   * - R9
     - A 10 um unit source gives sigma(I)/I of 0.24 %, so sigma(DNL) at the
       511 to 512 carry is 0.5 LSB.
     - serious
     - Each unit source is two series 10 um devices. A 150-sample run of one
       unit gave 0.119 %.
     - dnl row over 30 samples at every corner
   * - R10
     - CI ran over its time aim.
     - serious
     - Linearity at the middle trim codes, faults aimed at short rows,
       selft = 0.
     - measured CPU time of each bench in the datasheet
   * - R11
     - A switch crossing just above threshold lets a unit's drain float.
     - minor
     - Skewed drivers make both edges make-before-break. The crossing is
       2.36 V at ss, -40 C and 3.0 V, against 1.09 V needed.
     - function bench prints a unit's drain excursion at 511 to 512
   * - R12
     - The level shifter's worst case (3.6 V, VDDD 1.08 V, ss, -40 C) was in
       no corner.
     - minor
     - Sized at that point. Its delays there are 1.10 and 0.83 ns.
     - crossing runs outside CI, not yet repeated as a listed case
   * - R13
     - Q2 runs below the stated VBE range of the npn card (0.54 V at 85 C).
     - minor
     - None. The card's Gummel data start at 0.3 V.
     - datasheet operating conditions
   * - S1
     - Capacitance-only extraction drops the wire resistance in RL. About
       2.6 Ohm of wire makes the 31 to 32 step RL - 30 r, near zero.
     - serious
     - Not built yet. The layout must compute the resistance of the RL links,
       the network returns and the array supply from drawn squares and vias
       and add it to the extracted netlist of the linearity bench.
     - pending row of the layout
   * - S2
     - A + B alone misses the shift of VBE with R0, so a code accepted at
       -1.2 mV can lie at -2.2 mV.
     - serious
     - Held on transistors: C + A/R0 + B/R1 still missed by 2.17 mV at the
       trim ends (tt). The fit now follows the circuit: Q2's current through
       the R0 segments above the tap, VBE1's shift with Q1's current, and
       the bypass switches' on resistance, with C. It lies within 0.20 mV of
       transistors at all four end pairs at 27 and 85 C. The 0.98 mV once
       seen at (0, 0) and 85 C was a wrong operating point (Design failures,
       entry 20).
     - procedure tests; trim_ends row at tt; full_scale row

3 Review of the first landing
=============================

The landed circuit was read netlist by netlist and its clean-clone CI run
was repeated. The following table lists each failing case in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Four of 30 linearity samples at tt found no operating point, so dnl
       and inl were not measured.
     - serious
     - Every sample starts with uic from a 10 ns supply ramp and holds its
       codes in the same transient. The post refuses a run whose full scale
       moves by more than 0.05 LSB between the end of the start-up and the
       last hold (Design failures, entry 19).
     - dnl and inl rows, 30 samples at tt, slow and fast
   * - L2
     - CI took 254 CPU minutes, over two hours on 2 cores.
     - serious
     - Node guesses without the code-dependent nodes, the trim readings and
       the verification in one ngspice run each, coarser sweeps that keep
       their end points, and a linearity run of 17 holds after a ramp start
       (Design failures, entries 19 and 20).
     - CPU time of each bench from scripts/cputime.py on the CI run, in the
       datasheet
   * - L3
     - Four of five start-up samples at slow stop in the simulator 65.7 us
       into the 100 us ramp.
     - serious
     - Not fixed. Three circuit attempts carried at best three of five
       samples, and the clamp that did so conducts at ff, 85 C and 3.0 V,
       so none was kept. The traces point at the level shifters' power-up
       state and the floating R0 tap (Design failures, entry 24).
     - startup_mismatch row, listed in the pending list
   * - L4
     - The whole circuit finds no operating point at fast, 85 C and 3.0 V.
     - serious
     - The function, settling and current benches start with uic from a
       10 ns supply ramp and solve no operating point (Design failures,
       entry 23).
     - function, settling and current rows; the crossing runs of the
       crossings record
   * - L5
     - Five R1/R2 bypass switches in series are 0.57 % of R1, against the
       0.1 % rule.
     - minor
     - The switches are 300u/0.45u, so five in series stay under 0.1 % of
       R1 at ss, 85 C and 3.0 V (Design failures, entry 21).
     - trim_ends row; supply_sensitivity row
   * - L6
     - The review table gave 13.7 segments for R0 at the middle codes, where
       the netlist has 16.0.
     - minor
     - Corrected in R1 above.
     - this table
   * - L7
     - DNL and INL were shown only at the middle trim codes.
     - minor
     - A record run outside CI at both ends of both trims (make
       linearity-ends), given in the datasheet.
     - the record run
   * - L8
     - supply_sensitivity is a DC figure, but VDD ripple near the loop's
       crossover reaches outp and outn.
     - minor
     - The datasheet's operating conditions say so, and the results tables
       mark the row static.
     - datasheet, section 3; tests/test_results.py

4 Review of the layout plan
===========================

The plan for drawing okaref_core was read before it was handed out. The
following table lists each failing case in the same form.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The function bench probed one of 16 identical unit drains, which the
       extracted core does not name, so both function rows and the
       function fault would lose their probe.
     - serious
     - The bench probes the drain of the one-unit group, labelled in the
       layout's top cell, as xcore.xhi0_0_drain (the name checked with
       signoff extract). The model bench reads group currents, not unit
       currents, from 0 V sources in the network returns agndp and agndn
       while the groups are switched off one at a time.
     - function rows; the swapped_msb_lines fault; model_full_scale row
   * - P2
     - A resistance in the shared return moves both outputs alike, while
       each network's own return r sets every carry, and capacitance-only
       extraction does not show it.
     - serious
     - The returns are two ports, agndp and agndn, joined in okaref.spice.
       Each RL link is drawn exactly like one RM link, so the layout script
       computes an unmatched remainder of 0 Ohm for both networks. The
       long link between the two halves of each network (2.8 and 3.3 Ohm)
       adds to RM alone, about +0.04 LSB at every carry, which the datasheet
       states.
     - figures printed by make layout; the datasheet
   * - P3
     - The planted model fault would touch no block run.
     - serious
     - The model bench takes transistor full scale from a whole-macro run
       (okaref.spice with the register and the 19 level shifters), while
       its block runs drive the trim lines directly. The fault
       swapped_trim_r0_bits swaps the level shifters of trim_r0 bits 3 and
       0, which differ at the middle code 8, so the macro runs at code 1.
       On a patched copy at tt the macro read 552.60 mV against the
       model's 512.15 mV, a difference of 40.45 mV (signoff sim of the
       model bench).
     - the fault run of okaref.toml
   * - P4
     - The CPU split could not hold with the supply-ramp starts and the
       extracted core.
     - serious
     - Met after entry 27 of Design failures (looser step control once
       the clock runs, linearity holds without stops, one ngspice process
       for the trim readings and verification). The CI run of 80bff81 took
       116.0 CPU minutes with the fault and the core's checks, its longest
       run 8.0 minutes, against 211 and 12.0 in the run of bd3f397. With
       the model, logic and flow benches and their faults (21.6 minutes)
       the CI run of 09605f4 took 186.7 minutes, its longest run 10.8, on a
       host on which every bench ran 1.3 to 1.5 times as long, so the limit
       stands in the pending list again. With the power-up sequence, the
       supply-order runs and the major-carry steps the CI run of 878905c
       took 187.8 minutes, its longest run 8.7, and with all 90 linearity
       samples run through a careful knee window the CI run of 76c022f
       took 197.3, its longest run 8.9 (Design failures, entry 44). The
       limit stands in the pending list.
     - scripts/cputime.py on the CI run, in the datasheet
   * - P5
     - A layout fault in okaref.toml cannot be caught, since that
       configuration has no LVS.
     - minor
     - The fault unit_select_neighbour (one hi3 unit's select taken from
       the hi4 line) is declared in okaref_core.toml with fails = "lvs".
     - the fault run of okaref_core.toml

5 Review of the drawn core and the start-up
===========================================

The drawn core, its extracted netlist and the start-up runs were read after
okaref_core landed (D1 to D6), and the repair plan was read before it was
handed out (Q1 to Q3). The following table lists each failing case in the
same form. Figures named CI are from the CI run of commit 76c022f.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - outp ran beside the hi4 select track in every unit row (269 fF)
       and each output beside the next (about 290 fF), so the 511 to 512
       change kicked outp by 122 mV at tt.
     - serious
     - A vss shield between the select and output tracks and between every
       two output tracks, and shielded Metal4 output straps. outp couples
       0.27 fF to hi4, every output at most 0.33 fF to a select line and
       at most 2.7 fF to another output. The glitch at the major carry
       fell from 1,513 to 304.9 pV s at tt, and stays over the 50 pV s of
       the glitch_impulse stretch row at every corner (267.4 to
       353.9 pV s, Design failures, entry 39).
     - the coupling bench with the rows output_select_coupling and
       output_coupling; glitch_impulse and the settling bench's 511 to 512
       steps at every corner (CI)
   * - D2
     - The computed wire resistances reached no bench, the return check
       was 0 Ohm by construction, and the long links (2.78 and 3.32 Ohm)
       added to RM alone.
     - serious
     - Both returns are drawn to their own pins at the core's edge and
       computed along the drawn metal (0.208 Ohm). The long links were
       narrowed to 6.5 Ohm so that RL's link and return carry a 31st of
       the RM side, leaving 0.002 Ohm. okaref_array places each return in
       every bench (Design failures, entries 33 and 34).
     - tests/test_layout_networks.py and tests/test_returns.py; settling
       at every corner, and dnl and inl on all 90 samples (CI)
   * - D3
     - The two long links differed by 0.54 Ohm, from the n link's extra
       Via3 and Via4 levels.
     - minor
     - Both run on Metal2 and Metal3 with the same via arrays, 6.506 and
       6.504 Ohm.
     - the layout script's print, tested in tests/test_layout_networks.py
   * - D4
     - Network row 33 had no dummy above it.
     - minor
     - Row 34 is a dummy row tied to vss like rows 0 and 16.
     - LVS of okaref_core (CI)
   * - D5
     - The netlist and datasheet gave 16 dummy stacks where 38 are drawn,
       and the placement comment gave both groups of 16 the array's mean
       square distance.
     - minor
     - The netlist lists the 38 dummy stacks and the 94 dummy segments,
       and the layout script prints every group's mean square distance
       (5.41 for the array, 5.25 for both groups of 16, 6.25 and 4.25 for
       hi3 and lo3), which the datasheet gives.
     - LVS of okaref_core (CI); datasheet, section 7
   * - D6
     - The level shifters powered up in the wrong state and flipped while
       the reference started, and the 100 us ramps stopped at Q1.
     - serious
     - A VDDD-valid detector holds every shifter low and the reference
       off, and enables the injector after the release (Design failures,
       entries 35 and 38). startup and startup_mismatch are met: the 1 us
       and 100 us ramps settle in 6.54 and 3.35 us at tt, 5.66 and 3.26 us
       at slow and 5.96 and 3.23 us at fast, and the five slow samples in
       3.18 to 3.31 us (CI). The injector's vbc pull-down added here made
       the release cycle in 6 of the 90 linearity samples; the release
       detector now has hysteresis, and all 90 run through (entries 40
       and 43).
     - startup at every corner on both ramps, startup_mismatch over 5
       samples at slow, and the change counts (CI); make crossings
   * - Q1
     - A pull-down or a hold alone cannot stop the shifters from changing
       after the reference starts, since a shifter cannot read a high
       input before VDDD turns its input devices on.
     - serious
     - The detector enables the injector. The start-up bench counts, from
       the crossing of v(vdd)/2, the changes after the enable (0 at every
       corner, sample, supply order and crossing) and the changes of any
       shifter (at most 1, towards its input), and the project row
       startup_supply_order runs VDDD 50 us before and after VDD at slow
       (5.80 and 4.32 us).
     - startup_changes_after_enable, startup_changes_max,
       startup_changes_wrong_way, startup_supply_order and its changes row
       (CI); the detector bench at the crossings, shifter_worst included
   * - Q2
     - A return resistor in okaref.spice would reach only three benches,
       and a join inside the core would break LVS.
     - serious
     - agndp and agndn stay pins at the core's edge, and every deck and
       command bench instantiates okaref_array, whose returns a test ties
       to the layout script's figures.
     - tests/test_returns.py; LVS of okaref_core (CI)
   * - Q3
     - Interleaving the networks row by row would move RL to the end of
       its string, a gradient error that no random mismatch shows.
     - serious
     - The swapped halves stay, with RL in row 17 at the centroid of its
       RM, and the long links are matched on the RL side.
     - the layout script's print
