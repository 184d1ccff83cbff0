.. ============================================================================
.. datasheet.rst  Hosvane active full-bridge rectifier, datasheet
.. ============================================================================

==============================================
Hosvane active full-bridge rectifier, SKY130
==============================================

1. Description
==============

Hosvane is an active full-bridge rectifier hard macro for a 200 Hz
piezoelectric transducer in an implant. A cross-coupled pfet_01v8 pair forms
the upper half of the bridge, and two nfet_01v8 switches to ground act as
active diodes, each driven by a bias-free common-gate comparator with a
common-source output stage. The macro supplies itself from its own output
VOUT, from 0.6 to 1.2 V, and its power efficiency counts the comparators'
current.

A late turn-off of a switch lets VOUT discharge back into the transducer, so
the comparators' offset carries the efficiency. Each comparator has a 5-bit
binary-weighted trim of its sense-side input width. An on-chip
successive-approximation sequencer finds both codes in production, with a
majority of three decisions per bit, and the codes are then held on static
strap pins.

The figures of this datasheet come from the runs named in section 9. Every
figure says whether it comes from the extracted layout, the real-number
model or the sequencer's RTL and flow.

2. Block diagram
================

The core (hv_core) is drawn in Magic and simulated after extraction. The
sequencer (hv_trimseq) is synthesisable SystemVerilog, placed and routed by
the kit's stock OpenROAD flow, and reaches the core through kit buffers
supplied from VOUT.

.. code-block:: text

     VP ──┬──────────── MP1 (gate VN) ─────┐
          ├── CMP1 ── MN1 ── VSS           │
          │    ▲ T1[4:0], TM               ├── VOUT ── 1 uF, load
     VN ──┼──────────── MP2 (gate VP) ─────┘
          ├── CMP2 ── MN2 ── VSS
          │    ▲ T2[4:0], TM
     ┌────┴────────────────────┐◀── DEC1, DEC2
     │ hv_trimseq              │──▶ T1, T2, TM
     │ 5-bit search, 3 votes   │──▶ CODE1, CODE2, DONE
     └─────────────────────────┘◀── CLK, RST_N, TRIM, STRAP1, STRAP2

3. Pins
=======

The macro's pins are listed below in the order of its LEF, its LVS netlist
and its black-box Verilog, which share one pin list (layout/hosvane.pins).
Logic pins are referred to VOUT and VSS, and bit 4 of each code is its most
significant.

The drawn macro is 831 x 138 um (114678 um2, from `signoff run
signoff/hosvane_top.toml --only drawn` at commit d401cdc), with its lower left
corner at the origin. Positions are pin centres in um from that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 8 18 14 30

   * - Pin
     - Direction
     - Use
     - Metal
     - Position
     - In the field
     - Function
   * - VP, VN
     - inout
     - analog
     - met4
     - x = 348.4, 403.6; upper edge
     - transducer
     - Transducer terminals, 2 um wide
   * - VOUT
     - inout
     - power
     - met5
     - y = 75.85; left edge
     - 1 uF to VSS
     - Rectified output and the macro's only supply, 8.3 um wide
   * - VSS
     - inout
     - ground
     - met5
     - y = 50.5; left edge
     - ground
     - Ground, 7 um wide
   * - TRIM
     - input
     - signal
     - met2
     - x = 780.47; lower edge
     - open or low
     - Trim mode when high, harvest mode when low
   * - RST_N
     - input
     - signal
     - met2
     - x = 781.85; lower edge
     - open or low
     - Sequencer reset, active low
   * - CLK
     - input
     - signal
     - met2
     - x = 783.23; lower edge
     - open or low
     - Tester clock, 20 kHz during the trim
   * - STRAP1_4, STRAP1_3, STRAP1_2, STRAP1_1, STRAP1_0, STRAP2_4, STRAP2_3,
       STRAP2_2, STRAP2_1, STRAP2_0
     - input
     - signal
     - met2
     - x = 784.61 to 797.03, 1.38 um pitch; lower edge
     - tied to VOUT or VSS
     - Held trim codes of comparators 1 and 2, in that order
   * - CODE1_4, CODE1_3, CODE1_2, CODE1_1, CODE1_0, CODE2_4, CODE2_3,
       CODE2_2, CODE2_1, CODE2_0, DONE
     - output
     - signal
     - met2
     - x = 799.755 to 818.155, 1.84 um pitch; lower edge
     - low
     - Codes found by the search, and DONE high at its end

TRIM, RST_N and CLK each have a pull-down inside, an nfet_01v8 of W = 0.42 um
and L = 8 um with its gate on VOUT. It draws 0.67 uA from a tester at 0.9 V,
and 14.6 nA at 0.6 V, ss, 0 C (operating points of the schematic). In the field they may be left open, so the macro is in harvest mode
with the sequencer held in reset, and CODE1, CODE2 and DONE are low once VOUT
is above the transistors' threshold (section 6.2). The
straps have no pull and must be tied to VOUT or VSS, because they set the
trim codes in harvest mode.

The simulation top of the models configuration has a separate comparator
supply VDDC, which the drawn macro ties to VOUT inside.

3.1 Views
---------

An integrator receives the views below. `make macro` builds all of them
from source and stops if the LEF's pins or the LVS netlist's ports differ
from the pin list.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - View
     - File
     - Content and how it is made
   * - Layout
     - build/macro/hosvane.gds
     - The drawn macro, written by Magic from layout/hosvane.tcl
   * - Abstract
     - build/macro/hosvane.lef
     - CLASS BLOCK, size, every pin with its DIRECTION and USE, and
       obstructions on li1 and met1 to met5 over the whole macro apart
       from the pins. Each pin keeps a clearance of its layer's minimum
       spacing. Magic writes the abstract, and layout/macro_views.py widens
       its obstructions from the extent of the drawn shapes to the whole
       macro.
   * - Black box
     - build/macro/hosvane.v
     - Verilog module hosvane written from the pin list, with VOUT and VSS
       declared under USE_POWER_PINS
   * - LVS netlist
     - build/hosvane_schematic.spice
     - The core's leaf netlists, the flow's powered sequencer netlist and
       spice/hosvane_macro.spice
   * - Model
     - rtl/hv_rect_model.sv
     - The real-number model of section 8

The layout passes signoff's DRC, LVS and LEF checks (signoff/hosvane_top.toml)
and Magic's antenna check (`make antenna`), which signoff does not run.

4. Operating conditions
=======================

The following conditions hold for every figure of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Parameter
     - Value
     - Note
   * - VOUT
     - 0.6 to 1.2 V
     - supplied by the macro itself
   * - Temperature
     - 0 to 70 C
     -
   * - Transducer
     - IP = 110 or 150 uA peak, CP = 100 nF, RP = 100 MOhm, 200 Hz
     - IP within 10 % at the corners
   * - Output capacitor
     - 1 uF
     -
   * - Load
     - constant current
     -
   * - Trim
     - VOUT forced to 0.9 V, 27 C, CLK 20 kHz
     - section 7

The corners are tt (0.9 V, 27 C, IP nominal), ss_cold (slow devices, high
resistance and capacitance, 0.6 V, 0 C, IP - 10 %) and ff_hot (fast devices,
low resistance and capacitance, 1.2 V, 70 C, IP + 10 %).

5. Electrical characteristics
=============================

The table below gives every row of the specification with its limit and
figure at each corner. Rows with samples give the worst of their fixed-seed
mismatch samples, each trimmed by the sequencer at 27 C and 0.9 V. Every
transistor figure was simulated on the extracted layout of hv_core, with the
kit's buffers extracted from the kit's own layout and the sequencer in
Icarus.

.. list-table::
   :header-rows: 1
   :widths: 34 10 12 12 12 10 10

   * - Parameter (row)
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Samples
     - Source
   * - Power efficiency, IP = 150 uA, ILoad = 20 uA (eta)
     - ≥ 75 %
     - 96.6 %
     - 95.1 %
     - 94.6 %
     - 5
     - extracted
   * - Voltage efficiency, VOUT over the peak of \|VP - VN\| (veff)
     - ≥ 90 %
     - 98.0 %
     - 95.5 %
     - 98.1 %
     - 5
     - extracted
   * - Mean VOUT, IP = 150 uA, ILoad = 20 uA (function)
     - ≥ 0.6 V
     - 0.922 V
     - 0.805 V
     - 1.035 V
     - 5
     - extracted
   * - Mean VOUT at typical, nominal devices (function_tt)
     - ≥ 0.8 V
     - 0.922 V
     -
     -
     - nominal
     - extracted
   * - Extra gate edges per cycle (stability)
     - 0
     - 0
     - 0
     - 0
     - 5
     - extracted
   * - Comparator current, both, cycle mean (icmp)
     - ≤ 2 uA
     - 0.49 uA
     - 0.20 uA
     - 0.98 uA
     - 5
     - extracted
   * - Offset after trim, held over 0.6 to 1.2 V and 0 to 70 C (offset_trimmed)
     - ≤ 3 mV
     - 1.21 mV
     - 1.15 mV
     - 1.81 mV
     - 10
     - extracted
   * - Untrimmed offset sigma at mid code, comparators 1 and 2
     - printed
     - 0.87, 1.03 mV
     -
     -
     - 10
     - extracted
   * - Start-up from VOUT = 0 to 0.8 V, ILoad = 2 uA (startup)
     - ≤ 100 ms
     - 17.2 ms
     - 26.8 ms
     - 14.2 ms
     - nominal
     - extracted
   * - Comparators driving both gates, from VOUT = 0 (selfbias_start)
     - ≤ 100 ms
     - 3.5 ms
     - 3.9 ms
     - 3.4 ms
     - nominal
     - extracted
   * - Model against transistors, power efficiency (model_eta)
     - ≤ 3 pts
     - 0.17 pts
     - 0.39 pts
     - 0.07 pts
     - nominal
     - model and extracted
   * - Stretch: power efficiency, IP = 110 uA, ILoad = 5 uA (eta_light)
     - ≥ 75 %
     - 92.2 %
     - 92.2 %
     - 85.9 %
     - nominal
     - extracted
   * - Sequencer testbench, trims that miss one LSB (seq_bench)
     - 0
     - 0 of 681 cases
     -
     -
     -
     - RTL
   * - Sequencer outputs unknown after reset (seq_reset)
     - 0
     - 0 of 288 cases
     -
     -
     -
     - RTL
   * - Sequencer routing and antenna violations (seq_route)
     - 0
     - 0
     -
     -
     -
     - flow
   * - Sequencer worst setup slack, slow and fast corners, 5 % derate (seq_setup)
     - ≥ 0
     - 16.42 ns
     -
     -
     -
     - flow
   * - Sequencer worst hold slack, slow and fast corners, 5 % derate (seq_hold)
     - ≥ 0
     - 0.261 ns
     -
     -
     -
     - flow

The comparator current at ss_cold and ff_hot is printed by the same harvest
runs and is not a row of the specification. The current drawn from VOUT other
than the load and the comparators is 0.0002 uA at tt, 0.0001 uA at ss_cold
and 0.055 uA at ff_hot, where the core's own off-state current at 70 C
remains. The sequencer's slow corner is timed with the ss_n40C_1v28 Liberty,
the nearest to its 0.6 to 1.2 V supply that the kit has, and the fast corner
with ff_n40C_1v95. The 50 ns clock of the flow is one thousandth of the
trim clock's period, which covers the slower cells at 0.9 V.

Of the seqreset cases, 48 hold RST_N low from time zero with the clock
stopped. Icarus resets an edge-triggered flop only on a falling edge, so
their flops stay unknown. Silicon resets on the level, and these cases are
printed as listed misses, apart from the count.

6. Typical characteristics
==========================

6.1 Efficiency against load
---------------------------

The plot below gives power efficiency and mean VOUT against load at both IP
values. Lines are the real-number model at each corner, down to VOUT = 0.6 V.
Near their heavy ends at ss_cold and tt the extracted core falls below 0.6 V.
Points are transistor harvests of the extracted core at tt. The model
takes its parameters from block simulations of the extracted core at each
corner (section 8).

.. image:: eta_vs_load.png

The following table compares the model with the extracted core at the six
loads of the plot.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - IP
     - ILoad
     - Efficiency, extracted
     - Efficiency, model
     - VOUT, extracted
     - VOUT, model
   * - 110 uA
     - 4 uA
     - 92.1 %
     - 90.8 %
     - 0.817 V
     - 0.816 V
   * - 110 uA
     - 10 uA
     - 94.6 %
     - 93.8 %
     - 0.737 V
     - 0.736 V
   * - 110 uA
     - 16 uA
     - 90.6 %
     - 90.2 %
     - 0.652 V
     - 0.656 V
   * - 150 uA
     - 5 uA
     - 89.8 %
     - 88.3 %
     - 1.119 V
     - 1.117 V
   * - 150 uA
     - 20 uA
     - 97.0 %
     - 96.5 %
     - 0.923 V
     - 0.922 V
   * - 150 uA
     - 35 uA
     - 93.6 %
     - 93.0 %
     - 0.730 V
     - 0.729 V

The highest load that keeps VOUT at 0.6 V or more is, by the model, 20 uA
at tt, 12 uA at ss_cold and 26 uA at ff_hot for IP = 110 uA, and 44, 34 and
53 uA for IP = 150 uA. The extracted core does not hold these loads at
ss_cold and at tt, where VOUT falls below 0.6 V. At light load the
comparators' current takes a growing share, and at heavy load the drops of
the switch and the pair grow as VOUT, which drives their gates, falls.

6.2 Start-up
------------

From VOUT = 0 at IP = 150 uA and ILoad = 2 uA, the PMOS pair and the
switches' body diodes rectify passively until the comparators start. Both
comparators drive their gates above VOUT / 2 after 3.5 ms at tt, 3.9 ms at
ss_cold and 3.4 ms at ff_hot, and VOUT reaches 0.8 V after 17.2, 26.8 and
14.2 ms. The straps were at 10000 in these runs, and the sequencer was reset.

While VOUT is below a transistor's threshold the logic pins are not held. On
the extracted macro at tt with CLK, RST_N and TRIM open (`make top-startup`),
TRIM reached 32.8 mV while VOUT rose from 28 to 155 mV, and TM 0.103 V at
VOUT = 0.237 V, both above a tenth of VOUT. VOUT still reached 0.8 V at
17.22 ms. At ff_hot TM and DONE rose to VOUT during start-up while VOUT was
below the transistors' threshold, and TM then held both switch gates low.

6.3 Offset before and after trim
--------------------------------

The histogram gives the worst held offset of both comparators after trim,
for the 10 mismatch samples of each corner. The curves give the untrimmed
offset's spread at mid code, from the sigma over the 10 samples at tt.

.. image:: offset_trim.png

The sense side of each comparator carries a 2-unit segment that is on only
outside test mode, so that a switch turns off after its current has reversed
rather than before. On the nominal extracted core the model bench measured
the threshold 0.69 mV late at tt and 0.73 mV late at ss_cold, and 0.67 mV
early at ff_hot, where the drift to 70 C is negative. The held offset
therefore includes that shift together with the drift over supply and
temperature from the trim point.

7. Trim procedure
=================

The trim is made once per part, on the tester, with the transducer idle.
Both codes are searched at the same time.

1. Force VOUT to 0.9 V at 27 C, with TRIM and CLK low.
2. Hold RST_N low, then release it.
3. Wait until the 1 uF output has settled, then raise TRIM between two
   clock edges.
4. Clock 25 cycles at 20 kHz. TM is high while the search runs, which
   clamps both switch gates low and shorts each comparator's inputs.
5. Read CODE1, CODE2 and DONE after DONE has risen. They hold while the
   clock runs on.
6. Tie the straps STRAP1_4 to STRAP2_0 to the codes, and leave TRIM, RST_N
   and CLK open or low in the field.

The clock comes from the comparator's settling in trim mode (make settle,
benches/blocks/cmp_settle.sp, schematic comparator with the extracted
core's wiring on its slow nodes, 27 C, 0.9 V). The slowest step of 0.5 LSB
across balance is the search's first trial at ss, where TM rises with the
comparator's first stage at the rail: 37.3 us in the worst of three samples.
The first of the three decisions of a bit is taken two clocks after the code
moves, 100 us at 20 kHz, 2.7 times that. A faster clock is not supported.

The timing below is the one that the sign-off benches apply.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - Time
     - Note
   * - VOUT forced, ramp 0 to 0.9 V
     - 0 to 50 us
     - through 20 Ohm
   * - RST_N released (100 ns edge)
     - 100 us
     -
   * - RST_N pulled low (100 ns edge)
     - 5 us
     - high from the start
   * - First rising edge of CLK
     - 355 us
     - period 50 us, 100 ns edges
   * - TRIM raised (100 ns edge)
     - 400 us
     - between two rising edges
   * - DONE high
     - about 1655 us
     - 25 clocks after the first edge with TRIM high
   * - CODE1, CODE2, DONE read
     - 1695 us
     -

Each bit takes five clocks: two to settle and three decisions, of which the
majority decides. The forced supply draws 0.74 to 0.77 uA at tt, 0.53 to
0.56 uA at ss_cold and 1.03 to 1.08 uA at ff_hot during the search. The pins
are driven through 1 kOhm into 1 pF in the benches.

8. Real-number model
====================

rtl/hv_rect_model.sv computes the bridge's steady state by charge
conservation, after section III of the conference paper that compares active
full-bridge and voltage-doubler rectifiers for microwatt piezoelectric
harvesters. It solves equations (1) to (5) for VPE, the conduction time, the
switch VDS at peak current, VOUT and power efficiency, with these extensions:

- the balance carries the comparators' current, the current lost elsewhere
  from VOUT and 4 f Q for the charge Q returned per half-cycle, and the input
  power 2 f Q,
- the switch drop is VDS / I and the PMOS drop a table, both against
  current and VOUT,
- CP is left at equation (2)'s VPE when conduction ends, the 1 uF output
  ripples through each conduction, and CP's share of the current is taken
  from the bridge,
- the input power is the forward energy, as the harvest bench measures it.

Its parameters come from block simulations of the extracted core at each
corner, at five forced VOUT levels. The model bench then compares it with its
own transistor harvest at IP = 150 uA and ILoad = 20 uA. The table below
gives each term beside the transistor figure that it stands for.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, model
     - tt, extracted
     - ss_cold, model
     - ss_cold, extracted
     - ff_hot, model
     - ff_hot, extracted
   * - Mean VOUT
     - 0.922 V
     - 0.922 V
     - 0.805 V
     - 0.805 V
     - 1.033 V
     - 1.035 V
   * - Peak of \|VP - VN\|
     - 0.941 V
     - 0.941 V
     - 0.844 V
     - 0.843 V
     - 1.053 V
     - 1.054 V
   * - Comparator current
     - 0.486 uA
     - 0.490 uA
     - 0.192 uA
     - 0.193 uA
     - 0.965 uA
     - 0.970 uA
   * - Returned charge per cycle
     - 0.063 nC
     - 0.062 nC
     - 0.083 nC
     - 0.081 nC
     - 0.00002 nC
     - 0.00001 nC
   * - Forward input current
     - 20.49 uA
     - 20.49 uA
     - 20.20 uA
     - 20.18 uA
     - 21.01 uA
     - 21.02 uA
   * - Forward input power
     - 19.10 uW
     - 19.08 uW
     - 16.99 uW
     - 16.93 uW
     - 21.85 uW
     - 21.87 uW
   * - Power efficiency
     - 96.5 %
     - 96.7 %
     - 94.8 %
     - 95.2 %
     - 94.6 %
     - 94.6 %

The model's conduction time is 0.78, 0.79 and 0.76 ms per half-cycle at tt,
ss_cold and ff_hot, with a switch drop at peak current of 11.6, 29.4 and
8.5 mV. Equation (5) as printed, with VPE for the whole conduction, gives
95.9, 96.9 and 93.6 %.

9. Area and runs
================

The core and the sequencer have the following areas.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Note
   * - hv_core, drawn
     - 750.64 x 95.46 um, 71604 um2
     - 424 extracted MOSFETs, 4.0 pF of wiring
   * - hv_trimseq, routed
     - 70 x 70 um die, 4900 um2
     - core 3416 um2 at 52.7 % utilisation, 207 cells

.. image:: hv_core_layout.png

.. image:: hv_trimseq_routed.png

The figures of sections 5, 6.2, 6.3, 7 and 8 come from ``signoff run
signoff/hosvane.toml`` in ``.ci/run`` on a clean clone of commit 3ac4d9f,
with the trim at the 20 kHz clock, the held offset read as a static
threshold and the harvest started in the transducer's steady state
(doc/design_notes.md section 20). The run of commit 5f0cbcf, with the
pull-downs on CLK and RST_N and the logic pins open in every field deck,
gave the same worst figure for every row (doc/design_notes.md section 21),
and the run of commit 7cda624, with the trim transient at 5 us steps, the
same values to the last digit (section 21.7).
Their transistor figures were simulated on the extracted core, and the
model's figures are marked as such.
Section 6.1 and its table come from ``make model-sweep`` at commit bfcb265,
which doc/data/model_sweep.csv holds. The plots are drawn by
doc/datasheet_plots.py (``make datasheet-plots``) from that table and from
doc/data/signoff_values.csv, the sign-off run's values.
