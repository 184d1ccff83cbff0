.. ============================================================================
.. design_review.rst  Review findings of the Hosvane plan
.. ============================================================================

=======================
Hosvane design review
=======================

1. Scope
========

The plan of the rectifier was read against the specification by reviewers
who had no part in it. They worked concrete cases through it by hand
arithmetic and small behavioural models, and reported only faults that they
could show. A second reading added one case (DR10), and a reading of the
schematic as built and of the plan for the drawn core added DR11 to DR16.
Each finding below keeps its failing case, its severity, the fix and the
run that covers it. The status column says what that run showed, on the
schematic or on the extracted core as section 3 gives, or that it has not
been run yet.

2. Findings
===========

The table lists every finding with its current status.

.. list-table::
   :header-rows: 1
   :widths: 6 24 9 28 33

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - A switch of 100 to 200 um has 7 to 18 Ohm, so a held offset of a few
       millivolts never lets it turn off and VOUT collapses.
     - blocking
     - The switch is sized from the offset. bridge_ron.sp gave 164 to 178 Ohm
       for 20 um, so it is 34 um (97 Ohm at tt, 42.5 Ohm at ff with a 1.2 V gate,
       247 Ohm at ss, 0 C with the 0.81 V that it harvests at). The search ends
       on the early side, and a harvest-only segment moves the held threshold
       late (DR10).
     - Harvest rows eta, veff, function and stability, 5 trimmed samples at
       every corner: met (worst eta 90.5 %, worst mean VOUT 0.805 V, no extra
       edges). The reverse charge in the charge balance belongs to the model,
       which carries it as DR16 found (model_eta met at every corner).
   * - DR2
     - The bias-free stack carries about 2600 times more current at ff_hot
       than at ss_cold, so sizing for one corner breaks the other.
     - blocking
     - A 2.4 MOhm res_high_po string in the reference stack and a matched one
       in the sense branch set the ff_hot current. Pair and mirror are
       low-threshold devices sized from the ss_cold end.
     - icmp at tt: met (0.49 uA for both). eta at ff_hot: met (90.5 %).
       Turn-off on a 5 mV/ms ramp (cmp_turnoff.sp): 6.8 us at tt and 49.7 us
       at ss, 0 C, 0.6 V, against budgets of 20 and 100 us.
   * - DR3
     - With a plain stack the pair leaves weak inversion at 1.2 V and 70 C,
       and the trim correction overshoots to -3.5 mV.
     - serious
     - The resistor keeps the pair in weak inversion. Pair and mirror devices
       are 200 um2 each.
     - offset_trimmed, 10 samples at each process corner, code held over 0.6
       to 1.2 V and 0 to 70 C: met, worst 2.58 mV at ff_hot (limit 3 mV). The
       held range is 0.91 to 2.36 mV at tt, over the 2 mV budget there.
   * - DR4
     - Small units make the mid-code step non-monotonic in a quarter of the
       parts.
     - serious
     - Units of 5 um2 (W = 5 um, L = 1 um), one a finger, each segment its own
       instance.
     - cmp_offset.sp at tt: monotonic over codes 0 to 31, LSB 0.48 mV.
       cmp_offset_mm.sp, 20 samples: step 15 to 16 has a sigma of 0.45 to
       0.55 LSB, on the half-LSB budget. Recorded outside CI.
   * - DR5
     - Net input power hides the energy that reverse current returns, so the
       bench and the model disagree by 4.5 points.
     - serious
     - Input power counts forward energy only. The harvest bench prints the
       returned charge per cycle.
     - tests/test_measure_harvest.py, a known reverse current whose forward
       and net powers differ: passes. The model takes forward power too, and
       model_eta on the extracted core: met, 0.47, 0.60 and 0.44 points at
       tt, ss_cold and ff_hot.
   * - DR6
     - At start-up at ss_cold the stack carries picoamperes, the switch gates
       stay high, and VOUT stalls near 0.5 V.
     - blocking
     - Low-threshold stack devices, and a small pull-down gated by the sense
       drain, which is off while the switch must conduct.
     - startup and selfbias_start at ss_cold: met (26.8 ms and 3.9 ms).
       cmp_gatefall.sp at 0.45 V, ss, 0 C: the gate falls to half in 62.9 us
       and to 10 % in 68.3 us (88.4 us from the body-diode level), against
       100 us. Recorded outside CI.
   * - DR7
     - Codes and TM in flops are lost with VOUT, so an unknown TM could hold
       both gates low at the next start-up.
     - serious
     - TM is TRIM and searching, combinationally. T1 and T2 follow the straps
       whenever TRIM is low, and CODE1 and CODE2 hold the result.
     - tests/rtl/tb_trim_low.sv, 4000 random flop states with TRIM low: no
       miss. startup with straps at 10000: met. seq_bench (200 forced flop
       states with TRIM low among 681 cases): 0 failures. seq_reset: 0
       unknown outputs in 288 cases, with 48 listed misses where RST_N is
       low from time zero and the clock is stopped, which Icarus cannot
       reset on an edge.
   * - DR8
     - Three planted faults of the first plan could not fail their rows.
     - serious
     - Reversed trim bus, switch width 0.2 for 20, and a flipped vote in the
       sequencer bench.
     - Four [[fault]] entries. Inverted trim bus on offset_trimmed and the
       layout fault on LVS: caught. The switch-width slip became a length
       slip (DR15). The last decision for the majority, against 64 cases
       whose comparator model flips the third vote at a bit at least 3 codes
       from balance: seq_bench fails with exactly those 64, and balances at
       codes 0 and 31 and on every boundary are in the bench.
   * - DR9
     - In test mode the shorted sense pins turn on the PMOS pair and the
       switches, and several mA in the VSS wiring move the offset being
       trimmed.
     - serious
     - TM clamps both gates and cuts the pull-up. A series switch and a shunt
       of the same size isolate and short each sense input. Decisions leave on
       DEC1 and DEC2. REF is wired Kelvin to its switch's source.
     - harvest and offset print itrim_ua: 0.73 to 0.75 uA at tt, 0.51 to 0.54
       uA at ss_cold and 1.00 to 1.04 uA at ff_hot.
   * - DR10
     - The search ends on the early side. At ff_hot an early threshold would
       turn the switch off while forward current flows, and with no hysteresis
       the comparator could turn it on again and chatter.
     - serious
     - A 4-unit sense segment that is on only while TM is low moves the held
       threshold about 1.7 mV late at 27 C.
     - harvest_core.sp at ff, 70 C, 1.2 V, nominal devices, with straps at 6,
       9, 12 and 16 (thresholds of about -3.1, -1.6, +0.3 and +1.6 mV): no
       extra gate edge in any. The switch regulates its drain at the early
       threshold instead of turning off, because the loop has finite gain and
       no positive feedback. stability at every corner: met. The held offset
       still reaches -0.47 mV at ff_hot, so the shift does not keep every
       sample late.
   * - DR11
     - The 4-unit harvest-only segment holds the threshold 1.7 to 1.9 mV
       late and uses most of the offset row's margin (2.58 mV against 3 mV),
       and a late threshold returns charge.
     - serious
     - Harvest and offset were run at tt and ff_hot over 5 samples with the
       segment at 4, 2 and 0 units. Two units give the most margin with no
       extra gate edge and no loss of efficiency, so the segment is 2 units.
     - The recorded runs (design notes, section 8): worst held offset 2.32,
       1.54 and 2.83 mV for 4, 2 and 0 units. offset_trimmed on the extracted core,
       10 samples a corner: met, worst 2.15 mV at ss_cold. stability: 0 extra
       edges at every corner and sample.
   * - DR12
     - The comparator's block benches drove a 20 um stand-in switch, about
       60 % of the real gate load.
     - serious
     - Every comparator block bench drives an hv_nsw instance.
     - cmp_turnoff.sp and cmp_gatefall.sp at ss_cold with the 2-unit segment:
       turn-off 47.4 us, gate fall 55.6 us to half and 79.4 us to a tenth
       from the body-diode level, against 100 us. The crossings are in the
       design notes, section 6. Recorded outside CI.
   * - DR13
     - A reversed trim bus ends on 7 or 15 units and fails no sample at tt
       or ss_cold, so the planted fault could escape.
     - serious
     - The fault is an inverted bus: the five T1 drivers in hosvane.spice
       written as kit inverters.
     - The [[fault]] entry of signoff/hosvane.toml on offset_trimmed: caught at every corner. Code 1 ends at 0 or 31
       and the held offset is 8.0 to 13.3 mV in all 30 samples.
   * - DR14
     - The sequencer's flops were never reset in the measurement process, so
       its outputs sat at 0.45 V and the kit buffers drew 0.58 to 0.98 uA
       from VOUT at ff_hot.
     - serious
     - RST_N is driven low at 5 us in every run that holds the logic, a run
       fails where a logic output sits at the unknown level, and the harvest
       bench prints leak_ua.
     - harvest at ff_hot on the schematic: leak_ua from 0.61 to 1.07 uA down
       to 0.059 uA, worst eta from 90.5 to 94.9 %, eta_light from 79.1 to
       86.9 %. What is left is the core's own off-state current at 70 C
       (0.046 to 0.063 uA in harvest_core.sp, with no logic), over the
       0.01 uA budget and of no consequence to any row. On the extracted core: 0.0002 uA at tt,
       0.0001 uA at ss_cold, 0.055 uA at ff_hot, worst eta 94.9 % and
       eta_light 87.0 % at ff_hot.
   * - DR15
     - The planted switch-width slip gives fingers below the kit's smallest
       width, so ngspice stops, and a crash is no catch.
     - blocking
     - A length slip (15 for 0.15 um) in hv_nsw and its layout, with the
       model's figure recorded. The layout script takes the switch's pitch
       from the drawn device, so the slip stays DRC-clean and LVS matches.
     - Under the slip VOUT only falls to 0.839 V at tt, nominal devices,
       because the body diodes and the 3 to 4.5 kOhm switch carry the
       current with about 0.25 V of drop, so function_tt (0.8 V) still holds.
       veff falls to 77.3 %, and the [[fault]] entry is on veff: caught. The
       model reads 81.6 % against 80.2 % on transistors under the slip, and
       96.5 % against 97.0 % without it (design notes, section 15).
   * - DR16
     - The planned model loads the balance with 8 fP Q from a formula that
       overstates Q 2.5 to 3.3 times, which puts it 3.1 to 4.9 points under
       the transistors.
     - blocking
     - 4 fP Q in the balance and 2 fP Q in the input power, with Q from a
       turn-off simulation, and Ron and Icmp at the solved VOUT.
     - The model bench takes Q from forced-VOUT cycles of the extracted core
       and prints it beside the harvest's qrev_nc (0.063 against 0.069 nC a
       cycle at tt, 0.083 against 0.087 nC at ss_cold). model_eta: met, 0.47,
       0.60 and 0.44 points at tt, ss_cold and ff_hot.

3. Runs named above
===================

The status of DR1 to DR10 comes from ``signoff run signoff/hosvane.toml`` on
the schematic of the leaf cells, with the SPICE core and top above them, as
it stood before the core was drawn. The status of DR11 to DR14 comes from
``.ci/run`` on a clean clone of commit c2c3c16, in which every row is
simulated on the extracted layout of hv_core, and from the block and
schematic runs that doc/design_notes.md names. The block cases were run once
outside CI with ``benches/blocks/run_cmp.sh`` (comparator) and
``make harvest-core`` (core at one corner) on the schematic. The corner files
of those block runs put the kit's process section and the passive corner
together. The harvest_core.sp cases of DR10 used the plain ff section with
nominal passives. The status of DR1, DR5, DR7, DR8, DR15 and DR16 was
brought up to date from ``.ci/run`` on a clean clone of commit 7decdc3, and
the fault figures of DR15 from ``signoff sim`` in a copy with the patch
applied, which doc/design_notes.md names.

Review of the signed-off core
-----------------------------

The findings below come from a review of the signed-off core. DR19 and DR20
are answered by the drawn macro, with the runs that doc/design_notes.md
sections 17 and 18 name. DR17, DR18 and DR21 are still open.

.. list-table::
   :header-rows: 1

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status
   * - DR17
     - serious
     - At ss, 0 C the highest loads for VOUT of 0.6 V come from the model
       alone, and the transistors collapse there.
     - Model grid down to 0.3 V, transistor points at every corner.
     - Open.
   * - DR18
     - serious
     - VOUT reaches 1.27 V at ff_hot with light load, where nothing is
       characterised.
     - Characterise the highest VOUT and state it in the datasheet.
     - Open.
   * - DR19
     - blocking for a hard macro
     - No drawn macro, LEF or logic pins in a layout.
     - layout/hosvane.tcl draws the macro, with its LEF and LVS netlist.
     - Resolved: ``signoff run signoff/hosvane_top.toml`` in ``.ci/run``
       on a clean clone of commit 2b2af5a ended SIGNOFF PASS, with DRC,
       LVS, the LEF check and extraction passed, and top_function met on
       the extracted macro at every corner (0.923, 0.806 and 1.036 V,
       doc/design_notes.md sections 18 and 19).
   * - DR20
     - serious
     - TRIM has no defined level inside the macro.
     - Weak NMOS pull-down to harvest mode, gate on VOUT.
     - Resolved: start-up with TRIM open reaches 0.8 V in 17.22 ms at tt on
       the extracted macro, with TRIM at most 27 mV.
   * - DR21
     - serious
     - Efficiency counts the output capacitor's energy, and the offset row
       hides a turn-off-only shift.
     - Signed capacitor energy, held turn-off crossing printed.
     - Open.

Review of the drawn macro
-------------------------

The findings below come from a review of the drawn macro as it stood at
commit 03cf26e. DR22 and DR23 are answered with the runs that
doc/design_notes.md section 20 names, and DR24 to DR27 with those of
section 21.

.. list-table::
   :header-rows: 1
   :widths: 6 10 28 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Status
   * - DR22
     - blocking
     - At the tester's 100 kHz the search does not settle at the slow
       corner: at ss_cold 5 of 10 samples end with both codes at 16, the
       search's first trial, and the codes change with the time step.
     - Measure the decision's settling in trim mode, choose the clock from
       the slowest 0.5 LSB step with margin, and show the codes unchanged at
       half the clock and at 100 ns and 1 us steps.
     - Resolved. ``make settle`` (schematic comparator with the core's
       wiring): slowest 0.5 LSB step 37.3 us, the first trial at ss; the
       clock is 20 kHz, first vote at 100 us. ``make trim-sweep`` (extracted
       core): all 60 codes of the offset row's samples equal at 20 kHz with
       1 us and 100 ns steps and at 10 kHz. In ``.ci/run`` on a clean
       clone of commit 3ac4d9f, offset_trimmed: met, 1.21, 1.15 and
       1.81 mV at tt, ss_cold and ff_hot (1.58, 2.15 and 1.81 mV at
       100 kHz), and every configuration ended SIGNOFF PASS. In 56 of 60
       comparators the code below the found one holds less offset at 27 C
       and 0.9 V, by the late segment's designed shift
       (doc/design_notes.md section 20.3). ``make trim-sweep`` at commit
       bce8cda, with the benches' 5 us steps: all 60 codes equal at 5 us,
       100 ns and 10 kHz, and in 54 of 60 the code below the found one
       holds less (section 21.7).
   * - DR23
     - serious
     - CI took 2864 s and about 315 core-minutes on 8 cores, beyond a
       2-core machine's 120 minutes.
     - A budget of 30 minutes of wall time and 120 core-minutes, printed
       by ``.ci/run``; faster methods compared with the old ones on the
       same samples.
     - Resolved. ``.ci/run`` on a clean clone of commit 3ac4d9f with an
       empty HOME on 8 cores: exit 0 in 1126 s and 111.4 core-minutes as
       it prints them (hosvane 76.3, hosvane_top 28.9, hv_core 3.7); on
       commit 8552123, with no bench changed, 1273 s and 119.9
       core-minutes, so the CPU budget holds with little to spare. The
       static offset reads within 3.74 uV of the ramp decks on all 30
       samples (``make offset-compare``), and the harvest within 0.17
       points of eta of a settled 70 ms reference, 0.67 points at the one
       point whose reference was still settling (``make harvest-compare``).
       Reopened by the run of commit 5f0cbcf: 1617 s and 157.4
       core-minutes. Resolved again by the run of commit 7cda624, with the
       trim transient at 5 us steps (the same 60 codes and the same
       values.csv to the last digit as at 1 us) and hosvane at five jobs
       for every eight cores: exit 0 in 1263 s and 84.5 core-minutes
       (hosvane 52.9, hosvane_top 25.9, hv_core 2.8), of which the
       machine's own speed accounts for part (doc/design_notes.md
       section 21.7).
   * - DR24
     - serious
     - Magic's antenna check of the macro finds 12 violations on the
       channel nets, and a trim line inside hv_cmp may exceed the kit's
       ratio; signoff runs no antenna check.
     - Antenna diodes or metal jumps, and Magic's antenna check of hv_core
       and the macro in make and CI.
     - Resolved. A 2 um metal4 bridge beside each exposed gate: on every
       trim gate's drop in hv_cmp and at the receiving end of every channel
       net in the macro; no device added, LVS still matches. Before, 4
       violations in hv_core (T0 and T1 at metal3, ratio 1215 and 613
       against 400) and 12 in the macro (2807 to 5905 against 2740 to
       2804). The metal2 reading of T0 does not hold: the track meets the
       gate only through metal3. ``make antenna`` (Magic, built GDS) finds
       no violation on either cell and runs in ``.ci/run`` (clean clone of commit 5f0cbcf).
       signoff/pending antenna_rules records that signoff runs no antenna
       rules.
   * - DR25
     - serious
     - The LEF has no DIRECTION or USE, its obstructions leave metal4 open
       over comparator 1, and there is no black-box view.
     - Whole-macro obstructions, pin directions and uses, one pin naming,
       a black-box Verilog view.
     - Resolved. One pin list (layout/hosvane.pins) for the LEF, the LVS
       netlist, the black box build/macro/hosvane.v and the datasheet;
       DIRECTION and USE on every pin; pins at their edge rectangles;
       obstructions on li1 and met1 to met5 over the whole macro apart
       from each pin and its wide-metal clearance. signoff's lef check
       passes. ``make chip-run`` (doc/data/chip_run.txt): every pin
       accessed, no global-route overflow, 0 DRC markers, 0 antenna
       violations, the grid joined to VOUT and VSS, and no shape of the
       chip inside the macro but on its own pins.
   * - DR26
     - serious
     - CLK and RST_N float in the field; a floating CLK draws 0.75 uA in
       its clock buffer at 1.2 V and can toggle the flops.
     - Weak pull-downs on CLK and RST_N, field decks with the logic pins
       open, field levels in the datasheet.
     - Resolved. Pull-downs like TRIM's on CLK and RST_N in the macro and
       the simulation top; every field deck leaves the three pins open, and
       the co-simulation wrapper resets the logic on a low RST_N from time
       zero. leak_ua at ff_hot 0.053935 uA before and 0.053922 uA after;
       the top bench's figures unchanged. The datasheet gives each pin's
       field level, the straps tied. ``.ci/run`` on a clean clone of
       commit 5f0cbcf: every configuration SIGNOFF PASS with the same worst
       figure for every row.
   * - DR27
     - serious
     - The top bench cannot tell a right search from a wrong one: nominal
       devices settle at code 16, the clock stops after 26 edges, and the
       start-up mode never fails.
     - A clock running on after DONE, a start-up mode that fails on TRIM
       or TM, a recorded top run on two mismatch samples against a static
       scan.
     - Resolved for the trim: five held edges after DONE, codes at 0 or 31
       refused; ``make top-search``: all 8 comparators of two samples at
       tt and ss_cold found the code that a static scan of the same
       comparators expects (14 to 18). The start-up mode now fails on the
       built macro (TRIM 32.8 mV at VOUT 28 to 155 mV, TM 0.103 V at
       0.237 V), which stands in signoff/pending as top_startup_levels.
   * - DR28
     - The extracted core misses the datasheet's model loads at ss_cold and
       tt; DONE, given low with pins open, rises in start-up at ff_hot.
     - serious
     - Datasheet 3, 6.1, 6.2 say so.
     - Open in signoff/pending; no make target runs either case.
