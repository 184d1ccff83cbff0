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
could show. A second reading added one case (DR10). Each finding below
keeps its failing case, its severity, the fix and the run that covers it.
The status column says what that run showed on the schematic, or that it
has not been run yet.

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
       which is not built yet.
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
       and net powers differ: passes. model_eta is pending.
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
       miss. startup with straps at 10000: met. seq_reset and seq_bench are
       pending.
   * - DR8
     - Three planted faults of the first plan could not fail their rows.
     - serious
     - Reversed trim bus, switch width 0.2 for 20, and a flipped vote in the
       sequencer bench.
     - Not built yet. All four faults stand on the pending list.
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


3. Runs named above
===================

The rows above come from ``signoff run signoff/hosvane.toml`` on the
schematic of the leaf cells, with the SPICE core and top above them.
The block cases were run once outside CI with ``benches/blocks/run_cmp.sh``
(comparator) and ``make harvest-core`` (core at one corner) on the schematic.
The corner files of those block runs put the kit's process section and the
passive corner together. The harvest_core.sp cases of DR10 used the plain ff
section with nominal passives.

