# Hosvane design notes

Each design failure met while building the rectifier is kept here with its cause and its fix. Each recorded attempt at a missed limit is kept under the row that it tried to meet. Figures come from the schematic unless a note says otherwise, and name the deck or bench that made them.

## 1. Bridge and switches

| Failure | Cause | Fix |
|---|---|---|
| A 20 um switch had 164 to 178 Ohm at tt (bridge_ron.sp), not 90 to 100 Ohm | the width in the budget was a hand estimate | sized from simulated on-resistance, W = 34 um (nf = 4, L = 0.15 um), 97 Ohm at tt |
| A 1 mm pfet_01v8 at L = 0.15 um leaked 3.9 uA at ff (1.2 V, 70 C) with VSG = 0 | short-channel threshold roll-off | L = 0.17 um, which leaks 0.12 uA per 1 mm |
| 1.0 mm per side gave a 31.5 mV drop at ss_cold (bridge_pdrop.sp at the harvest VOUT of 0.81 V) | VSG close to the threshold at ss and 0 C | 1.2 mm per side (4 instances of 300 um), 26 mV |
| The harvest deck ignored its `.ic` on VOUT | an operating point that failed on a floating node falls back to a transient one, which drops the initial condition | the benches hold VOUT with a tester relay for 0.5 ms and then release it |
| Leaf netlists had their `.subckt` line commented out | xschem writes a top cell that way by default | `set top_is_subckt 1` in the netlisting rule |

## 2. Trim sequencer and its co-simulation

| Failure | Cause | Fix |
|---|---|---|
| A second analysis in the same ngspice process ran with the logic dead, and ngspice still exited 0 | libvvp, which d_cosim loads for Icarus, runs once per process | trim and measurement run as two ngspice processes on the same header and seed; the runner treats the two warnings as errors and compares every MOSFET's `delvto` draw between the processes |
| Output changes were lost when two Verilog output ports changed in the same step | the Icarus shim passes one port per time step | one packed output port in rtl/hv_trimseq_cosim.sv |
| Codes came back bit-reversed | d_cosim vectors run MSB first within a bus | vectors listed MSB first, confirmed by stand-in comparators with known balance codes |
| "output counts 22/21" and shifted bits | the packed port was declared one bit short | q[21:0], and the runner fails on that warning |
| Yosys synthesised only the wrapper | `read_slang` keeps top modules, and the wrapper was in the same file | the wrapper has a file of its own and Icarus is given `-s` |
| The first trim read 236 uA from the forced supply | the 1 uF output was still charging through the relay's 20 Ohm when the search began | the search starts 350 us after the supply ramp |
| A slow clock edge counted twice | the input bridge's unknown band between in_low and in_high | one threshold, in_low = in_high = 0.45 V |
| A `let` in `.control` wrote a file | `>` is an output redirect there | codes are decoded in Python from measured bit levels |
| `option temp` given before `reset` was lost | `reset` restores the deck's own temperature | set after `reset` or before the analysis, and the runner checks every "TEMP =" in the log |
| CODE1, CODE2 and DONE sat at 0.45 V in every measurement process and in the start-up deck, and the kit buffers driving them drew 0.61 to 1.07 uA from VOUT at ff_hot | RST_N was held low from time zero, which gives Icarus no falling edge, so the flops were never reset and the output bridge held their unknown state at out_undef | RST_N starts at the logic level and a reset driver pulls it low at 5 us, as a level reset in silicon would act once the logic runs, and a run fails where any logic output stays at the unknown level |
| With RST_N pulled low through 100 kOhm, ngspice stopped with "time reversal in Icarus Shim VPI" | the slow RC edge crossed the input threshold on a time step that was then rejected, and d_cosim cannot go back in time | the reset driver has 1 kOhm into 1 pF and a 100 ns edge, as the tester's pins |
| Two of 5 ff_hot harvest samples, and the nominal ff_hot run in a copy with the 2-unit late segment, stopped on "timestep too small" at 20 ns | the logic's first outputs come one co-simulation delay (20 ns) after time zero, and with no time point there they were scheduled in the past | the reset driver's waveform has a corner at 20 ns, so ngspice steps there, and every sample runs |

## 3. Comparator

| Failure | Cause | Fix |
|---|---|---|
| The trim step was a third smaller than planned | a common-gate pair driven at its sources has a gain of 1/Ut, so the step is Ut times the relative width, not n Ut | the base of each pair device went from 60 to 40 units |
| A 1 kOhm sense source in cmp_held.sp moved the harvest threshold 0.23 mV early against test mode, cancelling most of the harvest shift | the source resistance and the sense branch current drop a voltage that test mode does not see | the block benches drive the sense pin through 100 Ohm, about a switch's on-resistance |
| With output devices at L = 0.5 um against a pair and mirror at L = 2 um, the trip point moved near VDDC and the gate never fell at ff_hot | the output copies did not match the mirror | output devices copy the mirror's length |
| The held offset reached 5.8 mV at ff, 70 C (cmp_held.sp) | the mirror sat below 4 Ut of drain voltage and the sink was a plain bias mirror | the sink is referenced to a saturated PMOS copy of the mirror (MPK, MNK), which leaves about -1 mV of drift there |
| A 4-finger device did not track a 1-finger device at ss and ff | the kit model's corner shift depends on the total width | replica stages are repeated identical instances |
| The MSB step was 0.55 mV where the others were 0.47 mV | narrow-width effects of one wide finger | one unit a finger |
| The gate fell in 96 to 128 us at 0.45 V, ss, 0 C (cmp_gatefall.sp) | the mirrored sink alone was too weak there, and coupling from GATE disturbed it | a small low-threshold pull-down (MNX) gated by the sense drain, which cannot conduct while the switch must be on, and L = 1 um for pair and mirror |
| `pfet_01v8_lvt` was rejected at L = 0.25 um | the kit has no model below L = 0.35 um for that device | L of 0.35 um or more |
| The block benches loaded the comparator with a 20 um stand-in switch, so turn-off and gate fall were measured with about 60 % of the real gate load | the stand-in was written before the switch was sized to 34 um | every comparator block bench drives an hv_nsw instance. At ss, 0 C, 0.6 V the turn-off delay went from 49.7 to 52.5 us and the gate fall at 0.45 V from 62.9 to 64.1 us to half (68.3 to 69.4 us to a tenth, 88.4 to 89.4 us from the body-diode level), all inside 100 us |

## 4. Budgets and limits

Every binding row of the specification that is built is met on the extracted core in the run that the README quotes (section 10), so no attempt at a missed limit is recorded yet. The following budgets of the architecture are missed, and none of them is a limit of the specification.

| Budget | Figure | Run |
|---|---|---|
| Switch on-resistance at least 80 Ohm at ff_hot | 42.5 Ohm with a 1.2 V gate, 58 Ohm at the 1.03 V it harvests at | bridge_ron.sp, ff, 70 C, nominal passives |
| Switch on-resistance at most 150 Ohm at ss_cold | 247 Ohm at the 0.81 V it harvests at | bridge_ron.sp, ss, 0 C |
| Switch drop at most 20 mV at ss_cold | 26 mV at 0.81 V | bridge_ron.sp, ss, 0 C |
| Held offset at most 2 mV at tt | 2.36 mV, worst of 10 samples, late segment at 4 units | offset bench under signoff, tt |
| Untrimmed sigma at most 1.2 mV | 1.00 mV (comparator 1), 1.32 mV (comparator 2), 10 samples, late segment at 4 units | offset bench under signoff, tt |
| Current from VOUT other than load and comparators at most 0.01 uA at every corner | 0.053 to 0.055 uA at ff_hot over 5 samples and 0.037 uA at the light point, with the logic reset. The core alone draws 0.042 to 0.058 uA at ff, 70 C | harvest bench at ff_hot, harvest_core.sp at the crossings |
| Switch on-resistance at most 150 Ohm and drop at most 20 mV at ss_cold | 11.7 kOhm and 140 mV with a 0.6 V gate at ss, 0 C | bridge_ron.sp at the crossings |
| Held offset at most 2 mV at every corner, extracted | 2.15 mV at ss_cold, worst of 10 samples (1.58 mV at tt, 1.81 mV at ff_hot) | `.ci/run`, commit c2c3c16 |
| Trim step sigma at most half an LSB | 0.45 and 0.55 LSB in two sets of 10 samples | cmp_offset_mm.sp, tt |

With nfet_01v8 the switch's on-resistance changes by 0.44 times from tt to ff_hot and rises steeply at ss_cold, so the three on-resistance budgets cannot all hold with one width. The width was set for 90 to 100 Ohm at tt. A held offset of +3 mV at ff_hot with this width still gave 86.8 % efficiency in a development run, a scratch copy of harvest_core.sp with a 3 mV source in series with REF and an earlier version of the comparator, which is not kept.

With the late segment at 2 units, the 30-sample offset run of section 7 holds the offset within 1.54 mV and gives untrimmed sigmas of 0.92 and 0.97 mV, so the held-offset and untrimmed-sigma budgets at tt are met there.

The leakage budget was written for the kit buffers at an unknown logic level. What remains at ff_hot is the core's own off-state current at 70 C, which harvest_core.sp shows without any logic, and it costs no row of the specification.

## 5. Field reset and current drawn from VOUT

In every run that holds the trimmed codes (the harvest and offset measurement processes of benches/session.py, and benches/startup.sp), RST_N starts at the logic level and a reset driver pulls it low at 5 us through 1 kOhm into 1 pF with a 100 ns edge. Icarus then sees a falling edge, and every flop takes its reset value as a level reset would in silicon. The run fails if any of the 22 outputs of the output bridge (T1, T2, TM, CODE1, CODE2, DONE inside the hosvane instance) lies between 10 % and 90 % of the logic level at its lowest or highest point after 10 us. The check prints an error line that the session runner and signoff both treat as a failed run. With RST_N held low from time zero, the same check flags CODE1, CODE2 and DONE (11 outputs) in the start-up deck at tt and in a harvest deck at ff_hot.

The harvest bench prints leak_ua, the mean current drawn from VOUT by anything other than the load and the comparators. It comes from a charge balance over the measured window of cycles 10 to 14:

```
leak_ua = (Qforward - Qreverse - ILoad T - Qcmp - Cout (VOUT(end) - VOUT(start))) / T
```

Qforward and Qreverse are the charges of the transducer current in the intervals where the input power is positive and negative, Qcmp is the charge through the comparators' supply ammeter, and T is the window. The charge stored on the IP's own capacitance at VOUT and the current through the open tester relay (10 GOhm) are left out, and each is below 1 nA. The following table compares the harvest bench at ff_hot with and without the field reset, on the same schematic with the late segment at 4 units.

| Figure at ff_hot | RST_N low from time zero | RST_N driven low at 5 us |
|---|---|---|
| leak_ua, 5 mismatch samples | 0.61 to 1.07 uA | 0.059 to 0.060 uA |
| eta, worst of 5 samples (limit 75 %) | 90.5 % | 94.9 % |
| eta_light, nominal devices (stretch, 75 %) | 79.1 % | 86.9 % |
| leak_ua at the light point | 0.62 uA | 0.041 uA |

The schematic figures of the README (90.5 % and 79.1 %) were made with the flops never reset, so they are about 4 and 8 points pessimistic. With the late segment at 2 units and the reset in place, the harvest bench gives the figures below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| eta, worst of 5 samples | 96.9 % | 95.4 % | 94.9 % |
| eta_light, nominal devices | 93.3 % | 94.9 % | 87.0 % |
| leak_ua, 5 samples | 0.00015 to 0.00016 uA | 0.00003 to 0.00004 uA | 0.053 to 0.055 uA |
| Start-up to 0.8 V | 17.2 ms | 26.8 ms | 14.2 ms |

## 6. Block benches at the crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with `make -j 3 crossings` (mk/bridge.mk), on the schematic with the late segment at 2 units. The comparator benches drive an hv_nsw instance. The bridge benches take the corner's supply as the gate drive and output level. The core harvest deck holds the straps at code 10000, and its supply corner is the transducer current (IP = 135 uA at 0.6 V, 165 uA at 1.2 V), as in the sign-off. Two further core runs with a 38 uA load, which an ideal bridge would hold at 0.6 V, test the bottom of the supply range. The following table holds every figure with its deck and corner.

| Case | Corner | Deck | Figures | Status |
|---|---|---|---|---|
| ss, 0 C, 0.6 V | ss, 0 C, 0.6 V, high passives | cmp_turnoff.sp | threshold at code 16 +0.73 mV, delay 47.4 us | met (100 us) |
| | | cmp_offset.sp | +0.75 mV at code 16, LSB 0.41 mV, steps 0.29 to 0.56 mV, monotonic | met |
| | | bridge_ron.sp | Ron 11.7 kOhm, switch drop 140 mV at 135 uA | unmet (150 Ohm, 20 mV) |
| | | bridge_pdrop.sp | PMOS drop 162 mV at 135 uA, off-side leakage 0.013 nA | unmet (20 mV) |
| | | harvest_core.sp, 20 uA | eta 95.8 %, veff 95.6 %, VOUT 0.807 V, no extra edge, leak 0.004 uA | met |
| | | harvest_core.sp, 38 uA | VOUT 0.29 V and still falling at 70 ms, eta 44.0 %, veff 37.0 %, comparators 0.001 uA | unmet (VOUT under 0.6 V) |
| ss, 0 C, 1.2 V | ss, 0 C, 1.2 V, high passives | cmp_turnoff.sp | threshold +0.58 mV, delay 6.7 us | met |
| | | cmp_offset.sp | +0.59 mV at code 16, LSB 0.46 mV, steps 0.34 to 0.60 mV, monotonic | met |
| | | bridge_ron.sp | Ron 44 Ohm, switch drop 7.2 mV at 165 uA | met |
| | | bridge_pdrop.sp | PMOS drop 1.45 mV, off-side leakage 0.007 nA | met |
| | | harvest_core.sp, 20 uA | eta 97.2 %, veff 98.2 %, VOUT 1.042 V, no extra edge, leak 0.003 uA | met |
| ff, 70 C, 0.6 V | ff, 70 C, 0.6 V, low passives | cmp_turnoff.sp | threshold -0.27 mV, delay 4.1 us | met |
| | | cmp_offset.sp | -0.27 mV at code 16, LSB 0.56 mV, steps 0.42 to 0.76 mV, monotonic | met |
| | | bridge_ron.sp | Ron 1.58 kOhm, switch drop 85 mV at 135 uA | unmet (150 Ohm) |
| | | bridge_pdrop.sp | PMOS drop 18.2 mV, off-side leakage 21.8 nA | met |
| | | harvest_core.sp, 20 uA | eta 95.3 %, veff 97.2 %, VOUT 0.801 V, no extra edge, leak 0.042 uA | met |
| | | harvest_core.sp, 38 uA | eta 82.9 %, veff 82.0 %, VOUT 0.552 V, no extra edge, leak 0.025 uA | printed (VOUT under 0.6 V) |
| ss, low passives | ss, 0 C, 0.6 V, low passives | cmp_turnoff.sp | threshold +0.73 mV, delay 40.9 us | met |
| | | cmp_offset.sp | +0.74 mV at code 16, LSB 0.41 mV, steps 0.29 to 0.56 mV, monotonic | met |
| | | bridge_ron.sp | Ron 11.7 kOhm, switch drop 140 mV (no kit passive in the switch) | unmet (150 Ohm, 20 mV) |
| | | bridge_pdrop.sp | PMOS drop 162 mV, off-side leakage 0.013 nA | unmet (20 mV) |
| | | harvest_core.sp, 20 uA | eta 95.6 %, veff 95.5 %, VOUT 0.807 V, no extra edge, leak 0.004 uA | met |
| ff, high passives | ff, 70 C, 1.2 V, high passives | cmp_turnoff.sp | threshold -1.10 mV, delay 3.0 us | met |
| | | cmp_offset.sp | -1.10 mV at code 16, LSB 0.57 mV, steps 0.43 to 0.79 mV, monotonic | met |
| | | bridge_ron.sp | Ron 42.5 Ohm, switch drop 6.9 mV at 165 uA | unmet (80 Ohm at ff_hot, section 4) |
| | | bridge_pdrop.sp | PMOS drop 0.96 mV, off-side leakage 114 nA | met |
| | | harvest_core.sp, 20 uA | eta 95.4 %, veff 98.1 %, VOUT 1.036 V, no extra edge, leak 0.058 uA | met |

Every row of the specification that the core harvest run bears on (eta, veff, function and stability at IP = 150 uA within 10 % and ILoad = 20 uA) holds at every crossing. The comparator turns off within 47.4 us and stays monotonic over its 32 codes everywhere, and its untrimmed threshold at mid code stays inside -1.10 to +0.75 mV, well within the trim range.

The bottom of the supply range at ss, 0 C is not held. With a 0.6 V gate the nfet_01v8 switch is barely above threshold (11.7 kOhm) and the PMOS pair drops 162 mV, so a load that an ideal bridge would carry at 0.6 V pulls VOUT down to where the comparators stop (0.29 V), and the bridge rectifies through its body diodes. This case is unmet and stays listed. A scratch operating-point deck (build/work_repairs/scratch_lvt, not kept) put nfet_01v8_lvt of the same size at 3.6 kOhm and 97 mV there, at the price of 16 nA of off-state current per switch at ff, 70 C, 1.2 V, so a low-threshold switch alone does not mend it. A mend needs a gate drive above VOUT or a switch several times wider, and both change the architecture (DR1 sized the switch from the held offset), so they go to review first.

## 7. Offset over 30 samples

`make offset-mc` runs the offset bench at tt over 30 fixed-seed samples (`signoff sim signoff/hosvane.toml offset --corner tt --samples 30 -j 3`), with the late segment at 2 units, on the schematic. Each sample is trimmed by the sequencer at 27 C and 0.9 V and held over 0.6 to 1.2 V and 0 to 70 C. Its figures are given below, and no sample misses.

| Figure | Value |
|---|---|
| Worst held offset (limit 3 mV) | 1.54 mV (sample 18) |
| Held offset range over all samples and conditions | -0.22 to +1.54 mV |
| Untrimmed sigma at mid code, comparator 1 | 0.92 mV |
| Untrimmed sigma at mid code, comparator 2 | 0.97 mV |
| Codes found, comparator 1 and 2 | 11 to 20, 12 to 20 |
| Forced supply current during the search | 0.71 to 0.76 uA |

## 8. Late segment

The harvest-only late segment (MNSE with its switch MWE) was run at 4, 2 and 0 units with `signoff sim signoff/hosvane.toml harvest offset --corner tt,ff_hot --samples 5`, on the schematic with the earlier pair (nf = 30) and the field deck before the reset of section 5. Each size ran in its own copy of the project, in which only MNSE and MWE differed in the leaf netlist. The following table gives the worst of the 5 trimmed samples at each corner.

| Late segment | Held offset, tt | Held offset, ff_hot | eta, tt | eta, ff_hot | Extra edges | Returned charge per cycle, tt |
|---|---|---|---|---|---|---|
| 4 units (20 um) | 2.25 mV | 2.32 mV | 96.19 % | 90.49 % | 0 | 0.28 to 0.70 nC |
| 2 units (10 um) | 1.24 mV | 1.54 mV | 96.83 % | 90.52 % | 0 | 0.003 to 0.067 nC |
| 0 units | 1.56 mV | 2.83 mV | 96.89 % | 90.66 % | 0 | 0.002 to 0.003 nC |

With no segment the held offset runs early at ff_hot, by up to 2.83 mV, because the drift to 70 C is negative there. With 4 units every sample ends late. Two units centre the held offset at both corners, which gives the offset row the most margin, with no extra gate edge and no loss of efficiency, so the segment is 2 units (W = 10 um, nf = 2) and MWE is 1 um wide. In the 2-unit copy the nominal ff_hot harvest run stopped on "timestep too small" at 20 ns, which section 2 traces to the logic's first outputs and mends.

## 9. Layout and extraction

hv_core is drawn by layout/hv_core.tcl (`make layout`) with the kit's device generators. The comparator pair is one array of three rows with a dummy at each row end, in which every unit (W = 5 um, L = 1 um) is its own device with diffusions of its own. The map below gives the late segment at 2 units (B MNRB, F MNR16, D MNSB, H MNS16, 8 4 2 1 MNS8 to MNS1, E MNSE, x dummy).

```
xBDHBDFBDBDHBDFBDBDHBDBDFBDHBDBDFBDHBDBDFBDHBDx
xxxx8FDBH48FDBE28H4FDB818BDF4H82EBDF84HBDF8xxxx
xDBHDBFDBDBHDBFDBDBHDBFDBDBHDBDBFDBHDBDBFDBHDBx
```

The script prints each group's centroid, and every group (the nine drain groups and both sides) lies exactly on the centre unit, MNS1. The PMOS mirror is one row of 16 fingers in the order AABBBBAAAABBBBAA with a dummy at each end, so MPR and MPS share one centroid. The two resistor strings are interleaved bars. The generator's resistor extracts as res_high_po_0p35, so the schematic uses that device, which moved the offset at code 16 from 1.64150 to 1.64147 mV (cmp_offset.sp at tt). The bridge pair is one row of eight units, ABBAABBA, and each switch sits under its own comparator with REF as a Kelvin tap on its source and SENSE on its drain route.

| Item | Figure | Run |
|---|---|---|
| Core outline | 750.64 x 95.46 um, 71604 um2 | `signoff run signoff/hv_core.toml` |
| Comparator outline | 334.5 x 65.5 um, 22275 um2 | scratch configuration on hv_cmp alone |
| Extracted devices | 424 MOSFETs, 32 resistors | `signoff extract signoff/hv_core.toml` |
| Wiring capacitance | 4.0 pF | `signoff run signoff/hv_core.toml` |
| Comparator offset at code 16, tt | 0.674 mV extracted, 0.696 mV schematic | benches/blocks/cmp_offset.sp on each netlist |
| Trim LSB, tt | 0.494 mV extracted, 0.498 mV schematic | the same |

The following failures were met while drawing the core.

| Failure | Cause | Fix |
|---|---|---|
| All devices of a cell stacked at the origin (2090 DRC errors in the pair) | the kit's generators draw at the origin of the edit cell, whatever the box | each device is drawn at an empty origin and moved, and each pair unit is a cell of its own placed eight times |
| 2014 via.5a errors on the pair's strips | a via1 is wider than the generator's 0.23 um source and drain strips | metal1 is widened under each cut |
| 8 met3.2 errors | two metal3 drops ended short of their via3 | the drops run over the vias |
| 13 met1.2 errors in the comparator | the resistor ring's VSS tie crossed a jumper of RREF | the tie moved to the ring's lower-left corner |
| Magic crashed when DRC ran in the session that drew the comparator | not traced | DRC runs in a fresh session on the saved cell |
| LVS found a 20 um late segment against 10 um | the layout still drew 4 units after the schematic moved to 2 | the array takes the late segment's size as a parameter |
| An extracted core run took 75 to 86 s against 7 s on the schematic | the extraction gives every finger its own device, and the pair had 240 fingers of 10 um | pair fingers of 50 um (nf = 6): 424 MOSFETs instead of 616 and 53 s a run, with the pair's drop at tt going from 4.08 to 4.21 mV (bridge_pdrop.sp) |

## 10. Sign-off on the extracted core

The whole rectifier was signed off with every row simulated on the extracted layout of hv_core and on the kit's buffers extracted from the kit's layout, in `.ci/run` on a clean clone of commit c2c3c16 with an empty HOME (1637 s on 8 cores). `signoff run signoff/hosvane.toml` ended SIGNOFF OPEN, with every built row met and the trim-bus fault caught, and `signoff run signoff/hv_core.toml` ended SIGNOFF PASS. The following table compares the worst sample of each row with the schematic figures of the first sign-off run.

| Row | Schematic, first run | Extracted, tt | Extracted, ss_cold | Extracted, ff_hot |
|---|---|---|---|---|
| eta (limit 75 %) | 90.5 % at ff_hot | 96.7 % | 95.2 % | 94.9 % |
| veff (limit 90 %) | 95.6 % at ss_cold | 97.9 % | 95.5 % | 98.1 % |
| function (limit 0.6 V) | 0.805 V at ss_cold | 0.922 V | 0.805 V | 1.036 V |
| stability (limit 0) | 0 | 0 | 0 | 0 |
| icmp (limit 2 uA) | 0.49 uA | 0.50 uA | | |
| offset_trimmed (limit 3 mV) | 2.58 mV at ff_hot | 1.58 mV | 2.15 mV | 1.81 mV |
| Untrimmed sigma, comparator 1 and 2 | 1.00 and 1.32 mV | 0.87 and 1.03 mV | | |
| startup (limit 100 ms) | 26.8 ms at ss_cold | 17.2 ms | 26.8 ms | 14.2 ms |
| eta_light (stretch, 75 %) | 79.1 % at ff_hot | 93.3 % | 94.8 % | 87.0 % |
| leak_ua | 0.58 to 0.98 uA at ff_hot | 0.0002 uA | 0.0001 uA | 0.055 uA |

The gains at ff_hot come from the field reset of section 5, and the held offset from the 2-unit late segment of section 8. The trim-bus fault drove code 1 to 0 or 31 in every sample, with held offsets of 8.0 to 13.3 mV.

The first extracted harvest run, with the pair still at 240 fingers, took about 184 s a sample against 46 s on the schematic (`signoff sim signoff/hosvane.toml harvest --corner tt -j 5`, 7 runs in 357 s). With the pair at nf = 6, the spec check of the CI run took 968 s and the fault 570 s on 8 cores.

## 11. Runs

Sections 12 to 16 give their own runs. The figures of sections 3 and 5 to 8 come from the runs below, all on the schematic of the leaf cells with the SPICE core and top above them. Sections 9 and 10 give their own runs, on the extracted core where they say so. The runs with the late segment at 2 units were made with the pair at nf = 6 and with the kit generator's junction areas in hv_pair and hv_nsw.

| Run | Command | Schematic |
|---|---|---|
| Comparator load, before | `benches/blocks/run_cmp.sh turnoff ss_cold` and `gatefall ss_cold` with the 20 um stand-in | late segment at 4 units |
| Comparator load, after | the same with hv_nsw | late segment at 4 units, and at 2 units (47.4 us, gate fall 55.6 us to half, 59.8 us to a tenth, 79.4 us from the body-diode level) |
| Field reset, before and after | `signoff sim signoff/hosvane.toml harvest --corner ff_hot -j 3`, with the old and the new field of benches/session.py | late segment at 4 units |
| Harvest and start-up | `make harvest CORNER=tt`, `CORNER=ss_cold`, `CORNER=ff_hot`, and `make startup` at the three corners | late segment at 2 units |
| Crossings | `make -j 3 crossings`, and `make harvest-core CORNER=ss_cold HARVEST_ILOAD=38e-6 HARVEST_VSTART=0.6` (also at ff_hot_0v6) | late segment at 2 units |
| Offset over 30 samples | `make offset-mc` | late segment at 2 units |

## 12. Sequencer testbench and reset test

The sequencer is checked in Icarus by two command benches, which compile rtl/hv_trimseq.sv from the working tree at every run. Bench seqtb (benches/seqtb.py, tests/rtl/tb_trimseq.sv) runs hv_trimseq against two comparator models (tests/rtl/hv_cmp_model.sv) at the tester's clock, 20 kHz since section 20 (100 kHz before). Each model holds a raw offset, a table of 31 trim steps and a decision noise, all drawn from fixed seeds. DEC is the sign of the offset at the present code plus the noise, and it follows T1 or T2 37.3 us after the code moves, the slowest 0.5 LSB step of the settling bench (section 20; 12 us before), inside the two settling clocks of 100 us. The steps are PTAT about 27 C, with a mean of exactly 0.48 mV and a spread of 0.475 LSB rms over 200 tables. Every step is at least 0.151 LSB, so the sweep is monotonic as on transistors. The decision noise is 10 uV rms (0.02 LSB), so every vote at an exact balance is random, while a trial half the smallest step from balance stays 3.5 sigma away. A search passes when each code lies within one code of the ideal code, which minimises the magnitude of the offset at the code in the model's own table. It must also take 26 edges (a start edge and 25 clocks), with TM high exactly while searching and T1 and T2 equal to CODE1 and CODE2.

The cases of seqtb are listed below.

| Cases | Count | Condition |
|---|---|---|
| Random offsets | 300 | uniform over the trim range of the table, every fourth from a 1 mV sigma, at 27 C and every fifth at 0 C or 70 C |
| Balances | 65 | exact balance at each code 0 to 31, halfway between each pair of neighbours, and beyond both ends |
| Third vote inverted | 64 | at one or at every trial bit at least 3 codes from the ideal code, which the majority must reject |
| TRIM dropped | 26 | after each edge of a search, with T1 and T2 on the straps and TM low at once, then a new search |
| TRIM low from any flop state | 200 | random flop states forced, then a new search |
| Reset during a search | 26 | after each edge of a search, outputs at their reset values at once, then a new search |

Bench seqreset (benches/seqreset.py, tests/rtl/tb_trimseq_reset.sv) holds every input of one sequencer per case and counts outputs that are unknown or floating while RST_N is low and after it is released. Its 288 cases combine TRIM 0 and 1, the four DEC combinations, three strap values, a running clock or a clock stopped low or high, and four forms of reset (low from time zero as declared, low from time zero after an unknown start, a 35 us pulse and a 100 ns pulse).

### 12.1 Failures met

The following table gives each failure met while the benches were built.

| Failure | Cause | Fix |
|---|---|---|
| Icarus refused the Gaussian draw ("Function arguments must be input ports") | Icarus 13 allows only inputs on a function, and the seed must be written back | the draw is a task |
| Every search that ended one code from the ideal code was reported as a miss | a 5-bit code minus an int target was evaluated unsigned, so -1 read as 4294967295 | codes are compared as int |
| Icarus refused the table of straps ("unpacked array parameters are not supported yet") | unpacked array parameters are not in Icarus 13 | the straps are one packed vector |
| 11 of the 64 vote cases flipped one vote more than planned | the model counts clocks from the last move of the code, and with the flips armed before the reset the previous search's result reached its third clock | the flips are armed after the reset, just before TRIM rises |
| The step tables spread 0.42 LSB rms when drawn at 0.5 LSB | the redraw of steps under 0.2 LSB and the scaling to a mean of 0.48 mV narrow the spread | steps are drawn at 0.65 LSB, which leaves 0.475 LSB |

### 12.2 Figures

The benches printed the figures below, through `signoff sim signoff/hosvane.toml seqtb` and `seqreset` (`make seqtb`, `make seqreset`). The fault figure comes from tests/faults/majority_last_vote.patch applied to a copy of the project.

| Figure | Value |
|---|---|
| seqtb cases | 681 |
| seqtb failures | 0 |
| seqtb failures with the last vote in place of the majority | 64, exactly the third-vote cases |
| seqreset cases | 288 |
| seqreset unknown_outputs | 0 |
| seqreset listed misses | 48 |
| Decision noise sigma | 10 uV (0.02 LSB) |
| Step spread and least step, 200 tables (tests/rtl/tb_cmp_model.sv) | 0.475 LSB rms, 0.151 LSB |

### 12.3 Reset low from time zero

The 48 listed misses of seqreset are the cases with RST_N declared low from time zero and the clock stopped, low or high, at either TRIM. Icarus resets an edge-triggered flop only on the falling edge of RST_N, and such a reset has none, so the flops keep their unknown start. With TRIM low only CODE1, CODE2 and DONE are unknown, because TM, T1 and T2 are combinational on TRIM and the straps. With TRIM high all six outputs are unknown. Silicon resets on the level, so these cases are a simulation artefact. They are printed as "listed miss" lines and in listed_misses, and are not counted in unknown_outputs. The same reset with the clock running is resolved at the first rising edge, and a reset driven low at time zero from an unknown start is resolved at once, so neither shows an unknown output.

## 13. Sequencer through the stock flow

The trim sequencer (rtl/hv_trimseq.sv, top hv_trimseq) is synthesised, placed and routed by the stock OpenROAD flow for sky130hd, with flow/config.mk and flow/constraint.sdc. The bench seqflow (benches/seqflow.py, `make flow`) runs the flow into its own run folder with 3 threads and prints the figures that the rows seq_route, seq_setup and seq_hold judge. The constraints are listed in the following table.

| Item | Value |
|---|---|
| Clock on clk | 50 ns, uncertainty 0.2 ns setup and 0.05 ns hold |
| Derates | 0.95 early, 1.05 late, on cells and nets |
| Input delay | 10 ns max, 0 ns min, driven by sky130_fd_sc_hd__buf_1 |
| Output delay | 10 ns max, 0 ns min, 10 fF load |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v28 |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95 |
| Hold slack margin | 0.2 ns |
| Die and core | 70 x 70 um die, 60 x 60 um core |

The tester changes and strobes its pins within a fifth of the cycle, which gives the 10 ns budgets. The minimum delay of 0 ns assumes no hold time from the tester. The logic runs from VOUT, and the tester forces 0.9 V in trim mode at 20 kHz (100 kHz when this was written). The kit has no Liberty below 1.28 V, so the slow corner is timed at ss_n40C_1v28, above the real supply. The 50 ns period was one two-hundredth of the 10 us trim clock, and is one thousandth of the 50 us clock of section 20; that ratio covers the slower cells at 0.9 V.

The bench counts route_violations as the detailed router's DRC markers after its last iteration (detailedroute__route__drc_errors in 5_2_route.json, which must equal the markers in 5_route_drc.rpt), plus the nets that check_antennas flags after routing. The flow's KLayout DRC (`make drc`) is not run by the bench, and LVS is not a flow step here. Setup and hold slack at each corner come from `report_checks -scenes CORNER -format slack_only` in the flow's own final-report session (flow/corner_slack.tcl), over every path group including recovery and removal. Their worst must agree with the flow's metrics finish__timing__setup__ws and finish__timing__hold__ws within 1 ps.

### 13.1 Failures

The one failure met while building the flow is given below.

| Failure | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner slow` stopped with STA-0562 | this OpenROAD's timer knows scenes, and report_worst_slack takes no corner | per-corner slack from `report_checks -path_delay max/min -scenes CORNER -format slack_only`, written to 6_corner_slack.rpt by a POST_FINAL_REPORT_TCL hook |

A first floorplan of 90 x 90 um (core 70 x 70 um, utilisation 39 %) routed clean (22 markers after iteration 0, none after iteration 3), and the die was then shrunk to 70 x 70 um, which also routes clean. The only flow warning of note is RSZ-0104 in global routing, on a single-pin net, the unused SUM output of a half adder in the phase counter.

### 13.2 Figures

The figures of the bench run `signoff sim signoff/hosvane.toml seqflow --out build/flow` (`make flow`) are given below.

| Figure | Value |
|---|---|
| Routing DRC markers after detailed route | 0 (39 after iteration 0, none after iteration 3) |
| Antenna violations (nets) | 0, no diodes inserted |
| route_violations | 0 |
| Setup slack, slow corner | 16.73 ns (trim to t1[0], port to port) |
| Setup slack, fast corner | 28.73 ns |
| Hold slack, slow corner | 2.70 ns |
| Hold slack, fast corner | 0.249 ns (code2[4] to itself) |
| Die area (area_um2) | 4900 um2 |
| Core area | 3416 um2, utilisation 52.7 % |
| Cells (cell_count) | 208, of which 46 tap cells, 36 port buffers, 5 repair buffers and 4 hold buffers, fill cells excluded |
| Flow run time | 1.2 min with 3 threads (1.15 to 1.22 min in three runs) |

Setup and hold slack are positive at both corners with the derates applied. The worst register-to-register setup slack at the slow corner is 32.57 ns. After clock tree synthesis the flow found 27 endpoints under the 0.2 ns hold margin (worst -2.48 ns, the removal check of RST_N at done), because every input has a 0 ns minimum delay against the propagated clock. It repaired them with 4 hold buffers. Its port buffering placed sky130_fd_sc_hd__clkdlybuf4s50_1 at 35 of the 36 ports. The routed block is shown in doc/hv_trimseq_routed.png, drawn by flow/routed_png.py from the flow's 6_final.gds (`make flow-png`).

## 14. Rectifier model

rtl/hv_rect_model.sv solves the bridge's steady state by charge conservation over one transducer cycle, as equations (1) to (5) of section III of the reference paper do, and rtl/hv_rect_model_run.sv runs it at one point or over load. The bench model (benches/model.py, `make model`) trims the nominal core with the sequencer, runs block simulations of the extracted core at five forced VOUT levels from 0.6 V to 80 mV under the transducer's open-circuit peak, writes them as the model's parameter file, runs the model in Icarus and then its own transistor harvest at IP = 150 uA and ILoad = 20 uA. Each block simulation holds the whole IP with its logic, in its own ngspice process on the same header as the trim.

| Block simulation | Forced | Gives |
|---|---|---|
| drop | VOUT, a slow bridge current ramp from 2 to 180 uA | PMOS drop and switch VDS / I against current (tables), comparator current in conduction |
| cycle | VOUT, the transducer at IP for three cycles, two measured | returned charge per half-cycle Q, both comparators' mean current, current lost elsewhere (charge balance) |
| threshold | VOUT at the corner's vdd, a 1 mV/ms triangle on VN | comparator 2's threshold with TM low |

The model extends the paper's equations in four places. Equation (2) carries 4 f Q in the balance and the input power 2 f Q, as design review DR16 found. The switch drop is VDS / I from the drop table at the present current and VOUT, and the PMOS drop is a table of its own. Equation (2)'s VPE is the level at which CP is left when the current ends, because CP follows VP - VN through conduction. The 1 uF output rises by some 35 mV through each conduction, so conduction starts from VOUT's lowest point plus both drops, and CP's share of the current as it follows the drops is taken from the bridge current. The input power is the forward energy of the bridge current at VOUT(t) plus both drops, as the harvest bench measures it.

The following failures were met while the model and its bench were built.

| Failure | Cause | Fix |
|---|---|---|
| Icarus refused `solve` and `table` as names | both are SystemVerilog keywords | settle and which |
| A `case` on a string stopped vvp with operand width errors | Icarus compares the string with each literal's width | an if chain |
| A parameter line with "x" for an index was read | `%d` takes x and z as digits in Icarus | indices are checked with `$isunknown`, and a trailing field fails the line |
| The 1.2 V grid point at tt delivered no current | the open-circuit peak at IP = 150 uA is 1.19 V | the grid ends 80 mV under (2 IP / pi) / (4 CP f) |
| The drop ramp at ss_cold read 9.80 uA where 10 uA was driven | the 1 nF across VP and VN took the ramp's dV/dt on a weak switch | 10 pF |
| The forced cycle at ff_hot, 1.05 V stopped on "timestep too small" at 5.1 us, the field reset | seen only with signoff's ngspice settings and the output forced through 1 Ohm | 10 Ohm of tester wiring |
| A constant Ron put the drop too high at low current | at a 0.6 V gate VN sinks under VSS and the switch's own source drive rises (97 mV at 100 uA, 24 mV at 10 uA) | VDS / I as a table against current |
| At ss_cold the model read VOUT 0.721 V against 0.806 V (eta_err_pts 6.3) | the paper holds VOUT constant, so the peak's drops were taken from the mean VOUT, and at low VOUT the larger drops fed back | VOUT ripple, CP's level at the end of conduction for equation (2)'s VPE, and CP's share of the bridge current. VOUT then reads 0.805 V |
| The model found no steady state at 1 and 3 uA, IP = 99 uA, ss_cold | its first start of conduction, at 0.6 of the half-cycle, asked for more swing than the half-cycle gives | the first start from equation (3) without drops, and a late start held short of the zero crossing while it settles |

The model bench printed the figures below in the CI run of section 16, each term of the model beside the transistor figure that it stands for. The returned charge is per cycle, twice the model's Q.

| Figure | tt, model | tt, extracted | ss_cold, model | ss_cold, extracted | ff_hot, model | ff_hot, extracted |
|---|---|---|---|---|---|---|
| Mean VOUT | 0.922 V | 0.923 V | 0.805 V | 0.806 V | 1.033 V | 1.036 V |
| Peak of \|VP - VN\| | 0.941 V | 0.943 V | 0.844 V | 0.844 V | 1.053 V | 1.056 V |
| Comparator current | 0.486 uA | 0.490 uA | 0.192 uA | 0.193 uA | 0.965 uA | 0.971 uA |
| Returned charge per cycle | 0.063 nC | 0.069 nC | 0.083 nC | 0.087 nC | 0.00002 nC | 0.00002 nC |
| Current lost elsewhere | -0.005 uA | 0.0002 uA | -0.004 uA | 0.0001 uA | 0.049 uA | 0.054 uA |
| Forward input power | 19.10 uW | 19.04 uW | 16.99 uW | 16.90 uW | 21.85 uW | 21.81 uW |
| Power efficiency | 96.51 % | 96.99 % | 94.76 % | 95.36 % | 94.57 % | 95.01 % |
| eta_err_pts | 0.47 | | 0.60 | | 0.44 | |

The model reads 0.4 to 0.6 points low at every corner, because its forward input power is 0.2 to 0.5 % above the transistors'. Equation (5) as printed gives 95.9, 96.9 and 93.6 %, so it errs in both directions. The negative leakage at tt and ss_cold is the forced cycles' charge balance at the nA level, within the runs' numerical noise. The comparators' threshold on the nominal core was 0.69 mV late at tt, 0.73 mV late at ss_cold and 0.67 mV early at ff_hot.

`make model-sweep` (commit bfcb265) checked three loads per IP on the extracted core at tt. The model was 0.4 to 1.5 points under the transistors and within 5 mV of their VOUT, and the largest differences were at the lightest loads, where the comparators' current is a tenth of the load or more.

## 15. Switch-length fault

tests/faults/switch_length_15.patch writes the switch's length as 15 for 0.15 um in xschem/hv_nsw.sch and in layout/hv_core.tcl. The layout script reads the strip pitch and the guard ring from the drawn device, so the long switch is wired like the short one, and `signoff run signoff/hv_core.toml --only lvs,drc` in a patched copy passed both checks with the core's outline unchanged. The slip was run with `signoff sim signoff/hosvane.toml harvest --corner tt --samples 0` and `... model --corner tt` in patched copies, and it is a [[fault]] entry of signoff/hosvane.toml.

| Figure at tt, nominal devices | Without the slip | With the slip |
|---|---|---|
| Mean VOUT, extracted | 0.923 V | 0.839 V |
| Peak of \|VP - VN\|, extracted | 0.943 V | 1.086 V |
| veff, extracted | 97.9 % | 77.3 % |
| Power efficiency, extracted | 97.0 % | 80.2 % |
| Switch VDS / I at 100 uA and the corner's 0.857 V grid point, block simulation | 112 Ohm | 3106 Ohm |
| Power efficiency, model | 96.5 % | 81.6 % |
| Mean VOUT, model | 0.922 V | 0.910 V |

The plan expected VOUT near 0.4 V and a fail of function_tt, but the body diodes and the weakened switch carry the bridge current with about 0.25 V of drop, so VOUT holds at 0.839 V and function_tt (0.8 V) is still met. The fault is therefore aimed at veff, which it fails in every sample (69.9 to 79.7 % over the 15 samples of the CI run of section 16). The model follows the slip in efficiency, but not in VOUT: with a switch of 3 kOhm the time constant with CP is 0.3 ms, so CP is no longer held through conduction, which the model assumes.

## 16. Sign-off with the model, the sequencer and four faults

`.ci/run` on a clean clone of commit 7decdc3, with ../shared beside it, an empty HOME and CI=true, exited 0 in 3154 s on 8 cores. `signoff run signoff/hosvane.toml` ended SIGNOFF PASS, with the spec check (15 of 15 rows) in 1588 s and the faults (3 of 3 caught) in 1444 s, and `signoff run signoff/hv_core.toml` ended SIGNOFF PASS. The tests gave 61 passed, 0 failed. The figures of every row equal those of the README's table, and the values of an earlier run at commit 97d2f5f, interrupted in its fault check, were the same but for the fifth digit of model_eta.

The faults were caught as follows.

| Fault | Row | Figures under the fault |
|---|---|---|
| Inverted trim bus | offset_trimmed | code 1 at 31 in 28 samples and at 0 in 2, held offset 7.97 to 13.30 mV |
| Switch length 15 for 0.15 um | veff | 69.9 to 79.7 % over 15 samples |
| Last decision for the majority | seq_bench | 64 failures of 681 cases, the third-vote cases |
| Input-pair unit off its drain wire | hv_core lvs | LVS mismatch |

A second `.ci/run`, on a clean clone of commit 5b84479 (later commits change only documents and the plot script's labels), exited 0 in 2646 s (spec 1318 s, faults 1216 s) with both configurations at SIGNOFF PASS, 61 tests passed and every value equal to the first. A third, on a clean clone of commit 2d6466e after a last review of the change (names in the model bench and one task in the sequencer testbench), exited 0 in 2275 s (spec 1090 s, faults 1080 s), again with both configurations at SIGNOFF PASS, 61 tests passed and the same values. All three runs miss the 30-minute aim. Most of its time is CPU in two places: the offset bench's 30 samples, each a trim of 47 s at tt and four measurement processes of 20 to 60 s, and the trim-bus fault, which reruns all 30 samples while signoff gives each of the three faults two jobs. The offset bench runs its four measurement processes side by side, which keeps the cores busy in the fault check but does not cut its CPU time.

## 17. Drawn macro

layout/hosvane.tcl places the built hv_core, the routed sequencer from `make flow` and 24 kit buf_1 cells in two rows with taps, and wires them with straight metal2 and metal3 runs. The sequencer's pins are fixed by flow/pins.tcl, which the flow's IO constraints and the layout script both read, so each channel track lands on its pin. VOUT and VSS are metal5 straps from the left edge over the core's plate and VSS strap to the block's own stripes, and VDDC joins VOUT on metal4 between its line and the plate. VP and VN leave the pair's end bars on metal4 at the upper edge. `signoff run signoff/hosvane_top.toml --only drawn` at commit d401cdc passed DRC (Magic and the KLayout deck), LVS (2103 devices and 28 ports), the LEF check (831 x 138 um, 28 pins, no uncovered metal) and the extraction (5952 fF of wiring). The macro's area is 114678 um2.

With its pins placed, the flow at commit d401cdc gives 207 cells, 0 route violations, 16.42 ns of setup slack and 0.261 ns of hold slack, against 208 cells, 16.73 and 0.249 ns with the pins where the placer put them.

Failures met:
- The first pin plan set its variables at file level, and the flow sources the IO constraints inside a procedure, so floorplan.tcl stopped on an unknown variable. The plan now lives in a namespace.
- The first LEF carried an origin of (376, 72) um, because the script draws in the core's coordinates. The script now shifts every shape so that the lower left corner is the origin.

## 18. TRIM default and the macro's recorded runs

TRIM has a weak pull-down inside the macro, nfet_01v8 W = 0.42 um, L = 8 um with its gate on VOUT (spice/hosvane_macro.spice). A DC run of the device alone gave about 0.6 uA at 0.9 V and tt, and tens of nA at 0.6 V, ss, 0 C. The following runs were made on the macro's schematic with the sequencer as the flow's transistors (`signoff sim ... --schematic`), not on the extracted layout.

| Run | Target | Result |
|---|---|---|
| Start-up from VOUT = 0, TRIM open, IP = 150 uA, ILoad = 2 uA, tt | make top-startup | 0.8 V at 19.18 ms, TRIM at most 31.6 mV, TM at most 0.392 V |
| Straps followed at VOUT = 0.6 V, ss_cold, two patterns | make top-straps | 22 checks passed, 0 failed |

The same two runs on the extracted macro gave 0.8 V at 17.22 ms with TRIM at most 27 mV and TM at most 0.10 V, and 22 strap checks passed. On the schematic TM follows VOUT up to about 0.39 V while reset is held, because the logic cannot hold its levels at that supply, which is likely why its start is 2 ms slower. At ss_cold a strap change takes 1.9 ms to reach the core's trim inputs on the extracted macro, so each pattern is held 5 ms. A first version with 60 us holds failed every check.

The top bench (`make top`, `signoff sim signoff/hosvane_top.toml top --corner CORNER`) trims on the transistor sequencer and then harvests. It was run on the extracted macro at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| code1 / code2 | 16 / 16 | 16 / 16 | 16 / 16 |
| Search clocks | 25 | 25 | 25 |
| TRIM pin current while high | 0.670 uA | 0.525 uA | 0.839 uA |
| Mean VOUT (top_function) | 0.923 V | 0.806 V | 1.036 V |
| Power efficiency | 96.98 % | 95.36 % | 95.00 % |
| veff | 97.93 % | 95.54 % | 98.12 % |
| Current drawn by the macro from VOUT | 0.49 uA | 0.19 uA | 1.03 uA |
| Run time | 25m53s | 26m57s | 22m52s |

Failures met:
- With each 100 ns clock edge taken as one time step, ngspice stepped over the edge and the kit's flops also switched on falling edges, so DONE pulsed in mid-search. A single flop did the same, and did not with a 10 ns maximum step, so this is a simulation artefact. The clock edges now carry a time point every 5 ns.
- The first tt run used the default solver, spent 13 minutes on the trim and was stopped by the 30-minute limit in its harvest. The bench now uses KLU, which halved the time with the same trim figures and a mean VOUT within 0.7 mV, and its limit is 45 minutes.

## 19. CI time: configurations side by side, shorter offset transients

The `.ci/run` of commit ab76a53 did not end within CI's 120 minutes. On a clean clone of it on this machine, the spec check of hosvane.toml took 3158 s, and the CI record shows 3198 s for the spec check and 3072 s for the faults, run one configuration after another, before hosvane_top had finished. The same spec check took 1090 to 1318 s in the runs of section 16 with the same benches: one trim deck took 82 s alone here against 47 s then, and eight of them side by side took 145 s each, four 114 s each, so eight processes here do the work of about 4.5 processes alone.

Job minutes of the ab76a53 run, from `python3 benches/compare_runs.py OLD NEW --times`, are wall minutes of each job under the load of the run, not CPU time. The offset bench had 30 jobs and 227 job minutes, each a trim and then four ngspice processes side by side (mid code, and 0, 27 and 70 C). The harvest bench had 19 jobs and 119 job minutes, the model bench 3 jobs and 32 minutes, the start-up deck 3 runs of about 8 minutes, and the sequencer's flow 3.2 minutes. In the faults check the trim-bus fault reran all 30 offset samples, two jobs at a time, and the switch-length fault the 15 harvest samples, also two at a time.

What was changed:
- `.ci/run` starts the configurations together, each into a folder outside the project that is moved to build/signoff/NAME when it ends, so that a fault's copy of the project holds no other configuration's half-written run, and it prints each configuration's wall time. The tests run beside them.
- hosvane gets 12 jobs on 8 cores, so that each of its three faults gets four.
- hosvane_top starts when hosvane's spec check has ended, and the other configurations run at nice 10. In a first side-by-side run at equal shares, the macro's trim alone took 1720 to 1948 s a corner, and the top bench hit its 45-minute limit at every corner. Its limit is now 60 minutes.
- The offset bench's coarse ramps and holds took 0.5 and 0.3 ms around each 2.4 ms fine ramp, and now take 0.1 ms each. The fine ramp is unchanged at 5 mV/ms. The largest step is 20 us in place of 10 us, that is 0.1 mV of the fine ramp. A temperature deck simulates 35.9 ms in place of 50.3 ms.

Side by side on the same decks of the extracted core, with signoff's start-up file and the samples' headers from the ab76a53 run:

| Run | Old | New | Difference |
|---|---|---|---|
| Offset deck at 27 C, tt sample 2, three side by side | 83.0 s | 68.7 s with short ramps; 49.9 s with 20 us steps as well; 39.3 s with 40 us steps | crossings within 0.79 uV at 20 us, 1.69 uV at 40 us |
| Offset decks at 0 C, ss_cold sample 3, and at 70 C, ff_hot sample 4, short ramps, 10 against 20 us steps | 91.3 and 89.0 s | 67.1 and 65.5 s | crossings within 1.2 uV |
| Offset bench, tt sample 2, ss_cold sample 3, ff_hot sample 4, short ramps | trimmed 0.853291, 1.08779, 1.79415 mV | 0.853262, 1.08776, 1.79415 mV | codes equal; every printed figure within 0.05 uV |

The first side-by-side CI run, of commit 35dea99 (stopped in its faults check), held the trim transient's step to 1 us as well and ran every offset sample at every corner with both changes. Against the ab76a53 run, in the 28 samples whose codes were equal, the untrimmed offsets moved by at most 0.34 uV and the held ones by at most 0.6 uV.

The final `.ci/run`, on a clean clone of commit 2b2af5a with an empty HOME on 8 cores, exited 0 in 5610 s, and every configuration ended SIGNOFF PASS:

| Configuration | Wall time, side by side | Checks |
|---|---|---|
| hosvane | 5456 s | spec 2920 s, faults 2534 s |
| hosvane_top | 1649 s, from the end of hosvane's spec check | drawn checks under 30 s each, spec 1648 s: trim 608 to 667 s and harvest 844 to 993 s a corner |
| hv_core | 463 s | spec 397 s, faults 64 s |
| tests | 197 s, beside the sign-off | 109 passed, 0 failed |

`python3 benches/compare_runs.py` on the ab76a53 run (old) and this run (new), both on the extracted core and its kit buffers, found every code of the 19 harvest, 30 offset and 3 model runs equal. The harvest and model figures are equal to the last digit printed. Of the offsets, the held extremes moved by -0.75 to +0.50 uV and the untrimmed ones by at most -0.34 uV. The row's figure, the worst held |offset| of a sample, read lower in 25, higher in 3 and the same in 2 of the 30 samples, by -0.75 to +0.03 uV: the same at the 0.01 mV of the datasheet, but not the same or higher to the last digit. The job minutes in that comparison grew (offset 227 to 255, harvest 119 to 218), because twelve jobs shared the cores in place of eight; they measure no CPU time.

The run is still about three times the 30-minute aim. Most of its CPU time is in the trim-bus fault and the offset bench, 60 trims of 100 ns steps and 240 offset decks, and in the switch-length fault's 15 harvests.

Rejected on the way:
- The trim transient with its step allowed to grow to 1 us between the clock's edges, about 40 % faster. In 3 pilot samples it found the same codes, but in the CI run it found code 15 for comparator 1 of tt sample 1 and code 14 of ss_cold sample 9, where the 100 ns steps give 16 and 16; the same offset bench then held 0.97 and 0.84 mV against 1.58 and 1.89 mV. A search decision in those samples changes with the simulation's step, so the trim keeps its 100 ns steps, and that the search settles to a code 1 or 2 LSB away from the best one in 2 of 30 samples is a finding for the comparator's settling after a code change, still to be analysed.
- Time points every 100 ns through the search, from a source's corners, with 1 us steps before it: slower than the plain 100 ns steps, since each corner restarts the step.
- KLU took 87 s on the trim deck against 82 s with the default solver. It halves the macro's trim (section 18) but not the core's.
- A trim deck whose clock starts 35 us before TRIM was 30 % faster with the same codes. DONE is high before the first clock, so the measured end of the search moved, and the supply current moved by 0.7 %.
- 40 us offset steps read up to 1.7 uV lower than 10 us steps, twice the shift of 20 us steps, for 22 % less time.

## 20. The trim's timing, and CI inside its budget

### 20.1 Settling of the decision in test mode

At the tester's former 100 kHz clock the search did not settle at the slow corner. On the extracted core at ss_cold, sample 1, a trim deck of the offset bench (`signoff sim signoff/hosvane.toml offset --corner ss_cold --samples 2`, rerun by hand with DEC, TM, the trim bus and comparator 1's first stage saved) raised TM with code 16 at 405 us. The first stage (STAGE1, the drain of the 200/1 mirror output) left the rail at 0.90 V and DEC rose only at 447.8 us, 42.6 us later, after the three votes at 20, 30 and 40 us had read it low, so the search kept code 16 and then cleared every lower bit: codes 16 and 16 where 20 kHz finds 15 and 16. Near balance STAGE1 moves about 15 mV per LSB (0.466 V at code 24, 0.575 V at code 16 in that run) with a time constant of about 9 us, read from successive 10 us samples, and DEC's stage then slews its own node on the small current difference that this leaves.

The block bench benches/blocks/cmp_settle.sp (`make settle`, doc/data/cmp_settle.txt) measures this on the schematic comparator with the extracted core's wiring capacitance on its slow nodes (STAGE1 91 fF, MIRROR 107 fF, SENSE_DRAIN 202 fF, BIAS 298 fF, SENSE_INT 226 fF, REF_INT 180 fF, DEC 66 fF), the kit buffers on the trim inputs and on DEC, at 27 C and 0.9 V, at tt, ss and ff with the corner's passives, on nominal devices and on mismatch seeds 1 and 2. In test mode the shunt ties both inputs to REF, so no input voltage moves the balance; an ideal current sink on the summing node, swept in DC, gives each code's threshold in the trim's own units and places the balance midway between two codes (0.5 LSB either side) or on a code (1 and 2 LSB). The settling time is from the code step to DEC's last crossing of half the supply, after the kit buffer.

| Step | tt (3 samples) | ss (3 samples) | ff (3 samples) |
|---|---|---|---|
| 0.5 LSB across balance, TM held high | 9.6 to 13.6 us | 15.3 to 21.4 us | 1.4 to 9.7 us |
| 1 LSB either side | 5.0 to 12.7 us | 7.7 to 19.8 us | 3.2 to 8.1 us |
| 2 LSB either side | 5.5 to 9.8 us | 8.3 to 15.2 us | 3.4 to 6.3 us |
| TM rising, code held 0.5 LSB from balance, sense at REF | 0 to 2.3 us | 0 to 14.4 us | 0 to 2.0 us |
| The search's first trial: TM rising, sense 0.1 V above REF (first stage at the rail), code from 0 to 0.5 LSB from balance | 21.7 to 23.5 us | 34.4 to 37.3 us | 14.2 to 16.2 us |

The slowest 0.5 LSB step is the first trial at ss: 37.3 us on seed 1. It is slow because STAGE1 starts at the rail, where harvest mode leaves it, and must fall about 0.3 V to DEC's trip point, which a 0.5 LSB overdrive passes by only a few mV, with STAGE1's time constant at a current of a few nA (2.28 nA per LSB at ss, 3.13 at tt, 4.24 at ff). A balance code held while TM rises, and steps between codes, settle two to three times faster.

The tester clock is therefore 20 kHz (50 us). A bit's first vote is taken two clocks after the code moves, 100 us, 2.7 times the slowest 0.5 LSB settling; the second and third at 150 and 200 us. 25 kHz would give 80 us, 2.1 times the schematic figure but only 1.9 times the 42.6 us that the extracted core showed with an unknown overdrive, so it was not taken. The search takes 25 clocks, 1.25 ms, and the trim transient 1.7 ms. benches/session.py takes the clock, tests/rtl/tb_trimseq.sv runs at 50 us, and tests/rtl/hv_cmp_model.sv moves DEC 37.3 us after the code (12 us before).

### 20.2 The search at other clocks and steps

This section reads the sweep written at commit d6c8259, before the table was written again at bce8cda (section 21.7). `make trim-sweep` (doc/data/trim_sweep.txt, benches/trimsweep.py, extracted core) searched every sample of the offset row at every corner, 10 each, at 20 kHz with 1 us as the largest step (the benches' setting), at 20 kHz with 100 ns, at 10 kHz with 1 us, and at the former 100 kHz with 100 ns. All 60 codes are the same in the first three; no code moved, so the list of misses is empty. The trim transient runs with 1 us steps. The tables under doc/data name the commit at which each was written. The sweep's tt and first ss_cold samples read their offsets with one static process per temperature, the later ones with the single process of section 20.4, which read the same figures to six digits.

The former 100 kHz found a different code for 5 of 20 comparators at tt, 13 of 20 at ss_cold and 1 of 20 at ff_hot, and stopped at code 16 for 8, 14 and 5 of them; at ss_cold 5 of 10 samples have both codes at 16, as the CI run of 03cf26e showed. With the same static method, the held offset with the 20 kHz codes against the 100 kHz codes, sample by sample:

| Corner | Held at 20 kHz, samples 1 to 10 (mV) | Held at 100 kHz (mV) | Worst |
|---|---|---|---|
| tt | 0.97 0.85 0.98 1.21 0.71 0.85 0.73 0.81 0.64 1.06 | 1.58 0.85 0.98 1.21 1.37 0.85 1.03 0.87 0.64 1.19 | 1.21 against 1.58 |
| ss_cold | 1.02 0.94 1.09 1.15 0.79 1.01 0.82 0.67 0.69 1.10 | 1.69 2.15 1.09 0.63 1.52 1.95 1.60 0.95 1.89 1.86 | 1.15 against 2.15 |
| ff_hot | 1.03 1.29 0.83 1.72 0.92 1.01 1.81 1.31 1.58 1.09 | 1.03 1.29 0.83 1.79 0.92 1.01 1.81 1.31 1.58 1.09 | 1.81 against 1.81 |

The 100 kHz worst figures equal those of the CI run of 03cf26e (1.58, 2.15 and 1.81 mV), read there with the ramp decks. One sample holds less with the 100 kHz code (ss_cold sample 4, 0.63 against 1.15 mV), for the reason below.

### 20.3 Is the found code the best one?

The sweep also read the static offset at 27 C and 0.9 V for the found code and its two neighbours, in every sample of the sweep. In 56 of 60 comparators the code one below the found one has the smaller offset: the found code reads +0.09 to +1.02 mV, the one below −0.41 to +0.58 mV, and the one above +0.70 to +1.67 mV. The search balances the comparator in test mode, where the 2-unit late segment is off; in harvest it is on and moves the threshold late by about one LSB (0.69 mV at tt, datasheet section 6.3), by design, so that a switch turns off only after its current has reversed. The found code is thus the one just above the test-mode balance, as it should be, and the held offset carries the late segment's shift, as before.

### 20.4 CI time

Each bench's CPU time, unloaded, one ngspice process, on the extracted core of this machine:

| Deck | Before | After |
|---|---|---|
| Trim transient | 43.7 to 48 s (100 kHz, 0.7 ms, 100 ns steps) | 13.7 s (20 kHz, 1.7 ms, 1 us steps); 12.1 s with the clock from 355 us (CI runs below) |
| Offset at mid code | 5.4 s (ramp deck) | one static process for all 20 figures: 7.2 s |
| Held offset, one temperature | 14.8 s (ramp deck at 27 C) | (in the same process) |
| Harvest at tt | 58 s (70 ms, 5 us steps) | 19 to 24 s (35 ms, 10 us steps) |
| Top bench trim, extracted macro | 608 to 667 s under CI's load (100 kHz) | 390 s alone (20 kHz) |
| Top bench harvest, extracted macro | 844 to 993 s under CI's load | 162 s alone over 35 ms; 100 to 182 s under the final run's load over 20 ms |
| Start-up deck | 120 ms | ends at VOUT = 0.81 V, after its crossing |

An offset job is thus about 20 s of CPU alone against about 98 s, and a harvest job about 32 s against about 106 s.

**Offset: a static threshold.** The held offset is the sense voltage at which the switch gate crosses half of VOUT. An operating point finds it with the sense pin on a servo, V = 10 (VG − VOUT/2), the other sense pin at the supply (benches/offset.py). The gate then sits at VOUT/2 + V/10, off the threshold by V/10 over the comparator's gain of about 1000: under 2 uV for 25 mV of offset. A DC sweep of the sense pin read the same crossing within 0.2 uV but took about 0.1 s a point, each point near the threshold needing gmin steps; the servo's point takes 0.3 s. The sequencer cannot run in a DC analysis (d_cosim holds its outputs at zero), so the static deck takes spice/hosvane.spice with its A devices left out and the logic's outputs driven as with TRIM low: T1 and T2 from the strap pins, TM low. Every device is the IP's, in its order, so the mismatch draws are the trim's (the fingerprint check compares them), and the trim-bus fault's patch reaches it. One process reads all 20 figures of a sample, the temperature set with `option temp` before each group; on ss_cold sample 1 this read the same figures to six digits as one process per temperature.

`make offset-compare` (doc/data/offset_compare.txt, extracted core) read every sample of the offset row at every corner with both methods after the same trim. The 20 figures of each sample (untrimmed at mid code, held at three supplies and three temperatures, both comparators) agree within 3.74 uV: at most 3.24 uV at tt, 3.74 uV at ss_cold and 1.59 uV at ff_hot. The largest differences are at 0.6 V, where the ramp decks read lower, as their own 2 uV against 10 us steps (section 19) lets them. The stated tolerance is 5 uV, half of the datasheet's 0.01 mV; the static method holds no ramp rate or time step, so where they differ it is taken as the more accurate.

**Harvest: a start in steady state.** The former harvest started with the transducer capacitance empty. The source's current starts at zero phase, so the capacitance's voltage, the integral of a sine, has a positive mean, and the first cycles pumped VOUT about 60 mV above its steady state (0.984 V at tt against 0.922 V); 50 ms of settling then left it about 1 mV high, and the window's energy balance counted the capacitor's release (−1.41 nJ) as delivered power. The new start puts the transducer in its steady state: its capacitance at −VOUT (VN at VOUT, VP at ground, `.ic`), and VOUT at the level of the charge balance at the end of a conduction, 2 IP/π = 4 CP f V + ILOAD + ICMP, less what the load and the comparators take until the relay opens at 0.5 ms. ICMP is taken proportional to VOUT, 0.24 uA/V at 0 C and 0.94 uA/V at 70 C from the harvests at ss_cold and ff_hot, interpolated in temperature. At tt the output is then within 0.3 mV of its end after one cycle. The window is cycles 3 to 7 of a 35 ms run, with 10 us steps (5 us steps read eta within 0.005 points and veff within 0.0005 points in the same deck, for 71 s against 44 s over 70 ms). The balance misses where the switches' drops count: at ss_cold with the light load it starts 16 mV high, and the window was still settling. A run still settling is made once more, as long, from the level it approached: VOUT at the relay's phase in its last three cycles, extrapolated with the ratio of its last two changes (the output's time constant COUT / (4 CP f) = 12.5 ms stands in where the changes do not shrink); the figures are the second run's, and the bench prints how many starts it took. In a copy with the switch-length fault, run by hand at ss_cold, the output at the light point falls with a time constant of about 50 ms and no second start settled, at 35 or at 70 ms; the fault's check reruns only veff's samples, which settle after their second start.

`make harvest-compare` (doc/data/harvest_compare.txt, extracted core) ran the harvest row's 5 samples, the nominal run and the light point (IP = 110 uA, ILoad = 5 uA) at every corner with three methods after the same trim: the chosen one, the former one, and a reference that takes the new start and runs 70 ms with 5 us steps, read over cycles 10 to 14. Against the reference the chosen method reads eta within 0.17 points, veff within 0.06 points and VOUT within 0.5 mV everywhere but the light point at ss_cold, where it took its second start and reads 0.67 points below; there the reference itself is still settling (−0.56 nJ in its window, about 0.7 % of the input energy) and the chosen run is not (−0.06 nJ). The former method read eta up to 0.37 points high at the specification's point and 2.47 points high at the light point at ss_cold, the capacitor's release of 1.2 to 2.3 nJ counted as delivered power (DR21), and VOUT up to 2.4 mV high. The stated tolerance is 0.2 points of eta and veff and 1 mV of VOUT against a settled reference; where the two differ, the run whose window is settled is taken as the more accurate. The row figures therefore move: eta at tt reads about 96.7 % where it read 97.0 %, and the light point at ss_cold about 91.7 % where it read 94.8 %.

**Start-up.** The start-up deck stops when VOUT passes 0.81 V, after the 0.8 V crossing that it measures and after both gates are driven. At tt it read 17.22 ms and 3.54 ms, the figures of the full 120 ms deck.

**Top bench.** The top bench takes the clock from benches/session.py, so its trim simulates 1.67 ms in place of 0.67 ms: 390 s at tt alone with 2 us as the largest step; 5 us took 409 s, so the step stays. Its harvest takes the new start: 162 s at tt alone over 35 ms, and it is now read over cycles 2 to 4 of 20 ms (below). At tt it found codes 16 and 16 in 25 clocks and harvested 0.922 V at 96.68 % (0.923 V and 96.98 % with the former start and window).

**CI runs.** The first attempt, `.ci/run` on a clean clone of commit 927da40 with an empty HOME on 8 cores, was green in 1401 s, with hosvane at 115.7, hosvane_top at 32.3, hv_core at 4.6 and the tests at 0.6 core-minutes. The build's and the whole run's CPU time printed 0.0, because `$(child_cpu)` ran the builtin `times` in a command substitution, a subshell that had waited for nothing; .ci/run now writes both to a file from its own shell. With the build at about 2 core-minutes that run took about 155 core-minutes, over the budget of 120.

CPU time on this machine grows when every core is busy: eight copies of the same trim deck side by side took 15.7 to 24.9 s of CPU each (mean 20.2 s) against 13.7 s alone, and two side by side 14.6 and 16.8 s. More jobs than cores therefore only add CPU time. Changes for the second attempt:
- The trim's clock starts one period before TRIM, at 355 us, in place of 5 us: the edges before TRIM find the sequencer idle. RST_N is now pulled low at 5 us, as in the field decks, so that Icarus resets every flop; without that falling edge the flops stayed unknown until the first clock, and DONE read as risen at 43 us. On tt sample 1 the deck took 12.1 s alone against 13.7 s, with the same codes and a supply current within 0.001 %. The trim sweep of section 20.2 ran with the clock from 5 us.
- The harvest's second start has the chosen length, and extrapolates with the approach's own ratio of its last two cycle-to-cycle changes; in the switch-length fault every one of the 15 harvests takes it.
- The macro's harvest is read over cycles 2 to 4 of a 20 ms run. Its row is the mean VOUT, which the core's harvests of `make harvest-compare` read over those cycles within 0.9 mV of their 70 ms reference.
- hosvane gets as many jobs as there are cores in place of 1.5 times as many, and hv_core two.

The second attempt, `.ci/run` on a clean clone of commit fac5ee0 with an empty HOME on 8 cores, exited 0 in 1246 s and 117.5 core-minutes: hosvane 80.3 (spec 484 s, faults 608 s), hosvane_top 30.6, hv_core 4.1, the build 1.8 and the tests 0.6 core-minutes. That is inside both budgets but with 2 % of the CPU time's to spare, which the spread above can use up on a later run. For the third attempt hosvane gets three jobs for every four cores (six here), which leaves a core to the tests and to hosvane_top's late start; no bench changed.

The third attempt is the final run: `.ci/run` on a clean clone of commit 3ac4d9f with an empty HOME on 8 cores exited 0 in 1126 s, every configuration SIGNOFF PASS. Its spec/values.csv is the same file as that of the second run, to the last digit.

| Part | Wall time | CPU time | Result |
|---|---|---|---|
| hosvane | 1037 s: spec 419 s, faults 617 s | 76.3 core-min | SIGNOFF PASS |
| hosvane_top | 622 s from the end of hosvane's spec check: trim 429 to 467 s and harvest 83 to 146 s a corner | 28.9 core-min | SIGNOFF PASS |
| hv_core | 142 s | 3.7 core-min | SIGNOFF PASS |
| build | 84 s | 1.8 core-min | |
| tests | 35 s, beside the sign-off | 0.6 core-min | 123 passed, 0 failed |
| whole run | 1126 s | 111.4 core-min | exit 0 |

It is inside both budgets: 63 % of the 30 minutes and 93 % of the 120 core-minutes. Alone on this machine the same work would take about 111.4 / 1.45, or 77 core-minutes; on a 2-core machine 1.75 times slower that is about 135 core-minutes, or about 70 minutes of wall time. That is an estimate from these figures, not a run.

A confirmation run, `.ci/run` on a clean clone of commit 8552123 (the review's mends since 3ac4d9f: comments, documents, the macro's settling check calling harvest.settled, and one make function for the recorded runs' loops), exited 0 with the same spec/values.csv to the last digit, in 1273 s and 119.9 core-minutes: hosvane 1088 s and 80.2, hosvane_top 737 s and 34.1 (trim 499 to 552 s a corner), hv_core 124 s and 3.2, build 1.8 and tests 0.6 core-minutes. The same work took 111.4 and 119.9 core-minutes in two runs, so the CPU budget holds with little to spare; the next cut would be the macro's trim, whose 52 clock edges take about 140 time steps each on the transistor sequencer.

Against the CI run of 03cf26e: offset_trimmed 1.21, 1.15 and 1.81 mV at tt, ss_cold and ff_hot against 1.58, 2.15 and 1.81 mV; the untrimmed sigma 0.874 and 1.032 mV against 0.87 and 1.03 mV; eta 96.6, 95.1 and 94.6 % against 96.7, 95.2 and 94.9 %, which counted the capacitor's release; eta_light 92.2, 92.2 and 85.9 % against 93.3, 94.8 and 87.0 %; model_eta 0.17, 0.39 and 0.07 points against 0.47, 0.60 and 0.44. Every fault is still caught at every corner: the inverted trim bus on offset_trimmed (7.96 to 13.29 mV held in all 30 samples), the switch length on veff (69.0 to 79.6 % in all 15, each after its second start), the majority's last vote on seq_bench (64 failures), and the open drain wire on hv_core's LVS.

Rejected on the way:
- A DC sweep of the sense pin for the static threshold, coarse and then fine: 13 s for 101 points, each point near the threshold taking about 100 Newton iterations with gmin steps.
- A 5 us largest step in the top bench's trim: 409 s against 390 s.

## 21. The macro as delivered

### 21.1 Antennas

Magic's antenna check (`make antenna`, layout/antenna.tcl) extracts a built GDS and runs `antennacheck` with the kit's rules from its Magic technology file: the partial model, with side-wall ratios of 400 on metal1 to metal5 where no diffusion is connected and 2200 A + 400 where a diffusion of area A (um2) is. layout/antenna_log.py reads the log and fails on a violation, on a log without the check's start, end and feedback count, on an error line, and on any line between start and end that it does not know.

Before the repair it found 16 violations, all at metal3:

| Cell | Nets | Ratio | Limit | Cause |
|---|---|---|---|---|
| hv_core | T1_0, T1_1, T2_0, T2_1 | 1215 (T0), 613 (T1) | 400 | the trim lines' metal3 drops inside hv_cmp and down to the core's edge, with no diffusion in the core |
| hosvane | t1[0..4], t2[1..4], tm | 2807 to 3961 | 2802 to 2804 | 315 to 450 um of metal3 channel into one buf_1 input, with the sequencer's output diffusion |
| hosvane | dec1, dec2 | 4586, 5905 | 2740 | the same channel into the sequencer's dlygate4sd3 inputs, with the buffer's output diffusion |

The design review read a ratio near 1640 at metal2 on T0 from the GDS, where Magic reported none. Magic's reading holds: inside hv_cmp every gate climbs to a metal3 drop and reaches its metal2 track through via2, and the pin's drop leaves the track the same way, so while metal2 is etched the 175 um track touches no gate. In the macro the same lines met no limit, because the buffers' drains join them on metal3.

Each exposed gate now meets its long line through a 2 um metal4 bridge next to it: in hv_cmp on the drop of each trim gate T0 to T4 (layout/hv_core.tcl, jump_m3), and in the macro's channel beside each buffer input and beside the sequencer's decision pins (layout/hosvane.tcl, bridged). While metal3 is etched each such gate then sees under 1 um of metal3. The bridges add no device, so the schematics are unchanged, and hv_core's and the macro's LVS still pass. `make antenna` reports no violation on either cell; it takes about 50 s.

### 21.2 LEF, pin list and black box

One pin list, layout/hosvane.pins, gives each pin's name, direction and use in the order of the LVS netlist. layout/hosvane.tcl sets each port's class and use from it and stops on a pin that is in one and not the other. The pins keep their scalar names (STRAP1_4 and so on), which Magic, Netgen and ngspice read alike, and the datasheet now uses them.

Magic writes the abstract with `lef write -hide -pinonly`, so each pin is its labelled rectangle at the macro's edge and the rest of its net is obstruction. Magic obstructs only the extent of each layer's shapes, and layout/macro_views.py rewrites the OBS section: on li1 and met1 to met5 the whole macro is obstructed apart from each pin and a clearance around it, inside which Magic's own obstructions are kept. The clearance is the kit's spacing to metal 3 um or wider (0.28 um on met1 and met2, 0.4 um on met3 and met4, 1.6 um on met5). The same script checks the LEF's pins, directions and uses and the LVS netlist's ports against the list, checks that every routing layer is covered apart from that clearance, and writes the black box build/macro/hosvane.v, with VOUT and VSS under USE_POWER_PINS. `make macro` stops when any of this disagrees, and signoff's lef check passes on the result.

The following failures were met on the way.

| Failure | Cause | Fix |
|---|---|---|
| Magic's obstruction layers, painted over the whole macro before `lef write`, did not appear | the layers are locked in the kit's technology file until `tech unlock` | dropped: once unlocked they would also reach the GDS as fill blockage, and Magic then cut pins at tile edges and left the pin net's own metal beside a pin uncovered (VSS on met5, x = 754 to 757 um) |
| First recorded chip run stopped on DRT-0073, no access point for TRIM | the clearance was the minimum spacing, 0.14 um on met2, where the kit asks 0.28 um beside metal 3 um or wider, which the merged obstructions beside TRIM and DONE were | clearance at the wide-metal spacing |
| With that mended, global routing overflowed by 141 on vp and vn (a trial on an edited LEF) | Magic's pins held the whole of each net's shape on the pin's layer, so VP and VN were 41 um long on met4 and the router started them inside the macro | `-pinonly`: the pins are the labelled edge rectangles, 2 x 1 um for VP and VN |

Magic can also write ANTENNAGATEAREA and ANTENNADIFFAREA from an extraction, but in a trial it gave CLK only the pull-down's drain and no gate area, although CLK drives the sequencer's clkbuf_16. The LEF therefore carries no antenna figures.

### 21.3 The macro in a chip

`make chip-run` places the macro in a small chip, hv_chip (flow/chip), with the stock flow on sky130hd and three threads: the black box once, fixed at (40.40, 37.20) um, 14 dfrtp_1 flops driving CLK, RST_N, TRIM and the straps, 11 capturing CODE1, CODE2 and DONE, and VP and VN on top-level pins on met4 above the macro's. The chip's logic runs from VOUT, as in the product, so VOUT and VSS are the grid's nets. pdngen stops its straps one spacing short of every macro pin, its own net's too, so flow/chip/pdn.tcl draws a met5 piece of each net from the core's edge to the macro's VOUT and VSS pins. flow/chip/chip_results.py reads the flow's logs and reports and opens the final database; doc/data/chip_run.txt holds its table.

The recorded run at commit 9d2248d finished in 79 s of wall time and 96 s of CPU. Every one of the macro's pins had an access point (91 generated, none missing), global routing had no overflow, detailed routing left 0 DRC markers and check_antennas 0 violations, check_power_grid found VOUT and VSS connected, no grid shape lies inside the macro, and the only routing inside its outline is on its own 26 signal and analog pins. The flow reads every pin's USE and DIRECTION as written. It warns that the macro has no Liberty cell, so paths into and out of it are not timed, and that the LEF's NOWIREEXTENSIONATPIN line is obsolete.

The macro placer runs even with the macro fixed, and with the platform's 40 um halo it stopped on MPL-0006 (the macro does not fit in the core), so the chip's configuration sets a 5 um halo.

### 21.4 Logic pins in the field

CLK and RST_N now have the same pull-down as TRIM: an nfet_01v8 of W = 0.42 um and L = 8 um from the pin to VSS with its gate on VOUT (XMclk and XMrst in spice/hosvane_macro.spice, stacked under TRIM's in the macro and sharing its gate and source lines). An operating point of the schematic gives 0.67 uA from a tester at 0.9 V, tt, 27 C, and 14.6 nA at 0.6 V, ss, 0 C, which is far above a pin's leakage. RST_N low holds the sequencer in reset, and CLK low keeps its clkbuf_16 out of the crossover current that the design review found at mid-supply (0.75 uA at 1.2 V, tt). The simulation top spice/hosvane.spice carries the same three devices.

Every field deck now leaves CLK, RST_N and TRIM open apart from these pulls: the harvest, start-up and model decks of benches/session.py and benches/startup.sp, and the macro's harvest and start-up in benches/top.py, which stop if the netlist has no pull-down on one of the three pins. Only the trim tester drives them.

Icarus under d_cosim resets an edge-triggered flop only on a falling edge, and the shim sets every input to 0 before the processes start, so a pin held low from time zero never reset the logic; the start-up deck with the pins open flagged 11 outputs at the unknown level. rtl/hv_trimseq_cosim.sv, the co-simulation wrapper and not the product logic, holds the sequencer's reset high until its processes wait on it (a `#0`) and then passes RST_N, which gives a falling edge inside time zero. The reset driver's waveform had also put a time point at the co-simulation delay, where the logic's first outputs land; a source on a node of its own (Vcosim_mark) now keeps it, and no run stopped on "Timestep too small".

The field's figures did not move (`signoff sim signoff/hosvane.toml BENCH --corner C -j 1`, extracted core):

| Run | Before | After |
|---|---|---|
| harvest ff_hot, nominal: leak_ua | 0.053935 uA | 0.053922 uA |
| harvest ff_hot, nominal: eta, veff, VOUT | 94.642 %, 98.178 %, 1.0348 V | the same |
| harvest tt, nominal: eta, VOUT | 96.683 %, 0.92241 V | the same |
| startup tt | 17.22042 ms | 17.22042 ms |
| offset tt, 2 samples, trimmed | 0.970534 and 0.85457 mV | 0.970534 and 0.85458 mV |
| harvest ss_cold, 2 samples, eta | 95.1696 and 95.1564 % | 95.1714 and 95.1572 % |

### 21.5 Top bench

The design review found that the top bench could not tell a right search from a stuck one: with nominal devices both codes are 16, the search's first trial, the clock stopped after exactly 26 edges, and the start-up mode returned 0 whatever TRIM and TM did. benches/top.py now clocks the trim through 31 rising edges, five after DONE, and ends the transient on the last edge's high phase, because its falling edge would cost some 150 time steps and show nothing that the check reads. From 10 us after DONE to the end, every bit of CODE1 and CODE2 must keep the level it had in the low or high tenth of VOUT and DONE must stay high, and a code at 0 or 31, where a reversed trim bus ends, fails the bench. The first run stopped the transient before the last edge's crossing and counted four held edges, so the stop moved. The harvest after the trim starts from its own operating point with the pins open, and only the codes and the mismatch draws pass from the trim.

The hold edges cost CPU time: on one netlist the trim deck took 34204 Newton iterations against 30302 (12.9 % more), 10032 time points against 8526, and 359 s of analysis against 314 s. At tt the bench read the same figures as before, codes 16 and 16, VOUT 0.922548 V, eta 96.739 % and 0.4905 uA drawn by the macro, with five held edges.

`make top-search` (benches/topsearch.py, doc/data/top_search.txt) runs the top bench on mismatch samples 1 and 2 at tt and ss_cold on the extracted macro and then scans the same comparators statically on the same netlist and seed: with TM forced high, a DC sweep of codes 0 to 31 reads DEC after its buffer, and a copy of the RTL's search, checked against rtl/hv_trimseq.sv in Icarus at all 33 balance points, turns those decisions into the code a right search must find. All eight comparators found the expected code (14 to 18), and each also lies in the range that the harvest-mode threshold gives for the late segment's shift of 0.6 to 1.1 mV.

The start-up mode now exits non-zero when TRIM or TM rises above a tenth of VOUT, with the limit held at 10 mV below VOUT = 0.1 V so that it cannot shrink to nothing. `make top-startup` on the extracted macro at tt fails it, so it stands in signoff/pending as top_startup_levels. TRIM is above its limit from 1.11 to 2.12 ms, at most 32.8 mV while VOUT rises from 28 to 155 mV, and TM from 1.41 to 6.59 ms, up to 0.103 V at VOUT = 0.237 V. Section 18 recorded the same levels with the former pins (27 mV and 0.10 V), so the open pins did not cause them. Below a transistor's threshold the pull-downs, whose gates are on VOUT, and the kit's buffers cannot hold a level, so TRIM follows what the transducer's swing couples onto it and TM what the unpowered logic gives. VOUT still reaches 0.8 V at 17.22 ms, as before, because the bridge rectifies passively until the comparators start. A mend needs a pull that conducts at VOUT near zero, such as a native nfet_03v3_nvt with its gate on VOUT, or a power-on reset that holds the buffers' inputs low. It changes the macro and goes to review; it is not made here.

### 21.6 CI time

`make antenna` runs beside the sign-off in `.ci/run`, which prints its wall and CPU time with the tests'. The first run of the finished work, `.ci/run` on a clean clone of commit 422d7ca with an empty HOME on 8 cores, exited 0 with every configuration SIGNOFF PASS and 174 tests passed, in 1490 s and 145.5 core-minutes: hosvane 1399 s and 102.0, hosvane_top 735 s and 35.9, hv_core 146 s and 3.8, the build 1.9, the tests 0.7 and the antenna check 1.1 core-minutes. The CPU time is over the budget of 120 core-minutes, against 111.4 and 119.9 for the work of section 20.

The work of a bench did not grow by that much. Side by side on this machine, `signoff sim signoff/hosvane.toml harvest --corner tt --samples 0 -j 1` took 133 s of CPU at commit 82ad53f (before this section's changes, with its own core, wrapper and field decks) and 115 s at 422d7ca. On the same trim deck taken from that CI run, leaving out the three pull-downs, restoring the former RST_N waveform or the former wrapper, or the core extracted without the metal4 bridges each changed its CPU time by less than the spread between runs (21.6 to 24.5 s), and the start-up deck took 23.2 s with the pins open against 22.3 s with the former stand-ins. The top bench's trim does more work, 12.9 % more Newton iterations for its five held edges. The machine itself was slower than during section 20: the same trim deck alone took 21 s and, minutes later, 27 s, and hv_core's unchanged spec check took 129 s in that CI run and 180 s in the next, against 12 to 14 s alone and 124 s for those in section 20. The top bench's trim costs 460 s of CPU alone at tt, its harvest 100 s (section 21.7).

A later run, `.ci/run` on a clean clone of commit 1f42c47 (the same code, with the documents and the chip run's table), exited 0 in 1675 s and 162.4 core-minutes, every configuration SIGNOFF PASS and 174 tests passed.

| Part | Wall time | CPU time | Result |
|---|---|---|---|
| hosvane | 1581 s: spec 709 s, faults 871 s | 114.9 core-min | SIGNOFF PASS |
| hosvane_top | 813 s: trim 589 to 634 s and harvest 123 to 155 s a corner | 38.4 core-min | SIGNOFF PASS |
| hv_core | 201 s | 5.2 core-min | SIGNOFF PASS |
| build | 94 s | 2.0 core-min | |
| tests | 52 s, beside the sign-off | 0.8 core-min | 174 passed, 0 failed |
| antenna check | 77 s, beside the sign-off | 1.1 core-min | no violation |
| whole run | 1675 s | 162.4 core-min | exit 0 |

The wall time is inside its 30 minutes, and the CPU time is 35 % over its 120 core-minutes, so the budget stood in signoff/pending as ci_cpu_budget until the run of section 21.7. Every row's worst figure is the same as in the run of 3ac4d9f: offset_trimmed 1.21, 1.15 and 1.81 mV at tt, ss_cold and ff_hot, and top_function 0.923, 0.806 and 1.035 V with an efficiency of 96.74, 95.33 and 94.68 % and five held edges at each corner. Three ff_hot samples of offset_trimmed moved (sample 10 from 1.09 to 1.61 mV, sample 5 from 0.92 to 1.21 mV, sample 4 from 1.72 to 1.79 mV); the former run's codes were not kept, so the cause was not traced. The other figures moved by at most 0.014 points. Every fault is still caught.

A last run, `.ci/run` on a clean clone of commit 5f0cbcf (the sequencer's and the chip's flows reading one corners file, flow/corners.mk, and the LEF test input moved into its test), exited 0 in 1617 s and 157.4 core-minutes: hosvane 1518 s and 109.5, hosvane_top 813 s and 39.1, hv_core 186 s and 4.9, the build 2.1, the tests 0.7 and the antenna check 1.1 core-minutes. Every configuration ended SIGNOFF PASS, 174 tests passed, `make antenna` found no violation, every fault was caught, and every row's worst figure is the same as in the run of 1f42c47. The sequencer's own flow gave the same slacks with the shared corners file (16.42 ns setup, 0.261 ns hold), and `make chip-run` on it the same table as at 9d2248d.


### 21.7 CI time, second attempt

Every ngspice run of the benches now prints its wall and CPU time in the run's log (benches/session.py). All runs of this section simulate the extracted core or the extracted macro. `signoff run signoff/hosvane.toml --only spec -j 6` at commit 87283be with that print, with up to three other ngspice runs of this section beside it, took 2829 s of CPU in 515 s. The 52 trim transients took 1114 s of it (21.4 s each), the 22 harvests 634 s, one second start 30 s, the 30 offset processes 261 s, the model's block decks at most 794 s, and the sequencer's flow about 97 s. The model bench runs two block decks side by side, and the first form of the print, which read the CPU time of all children waited for, then also counted a neighbour that had ended; the prints add up to more than the check's whole CPU time. Each run's print now takes its own process's CPU time. The faults' runs, read from `signoff run signoff/hosvane.toml --only faults -j 6` (stopped in its own clean spec check once the three faults had ended), took 985 s for the trim-bus fault (30 trims and 30 offset processes) and 1253 s for the switch-length fault (15 trims, 15 harvests and 15 second starts). The trim transient was thus the largest part, 97 runs and about 2200 s of CPU in a CI run.

The trim transient now takes 5 us as its largest step in place of 1 us. On tt sample 1 alone this cut its time points from 3306 to 1920 and its Newton iterations from 8986 to 5897 (2 us gave 2524 and 7310), with the same codes. `signoff sim signoff/hosvane.toml offset --corner CORNER --samples 10 -j 5` at each corner with 5 us found the same 60 codes as the 1 us run above, every untrimmed and held figure the same, and the forced supply's current during the search within 0.24 nA. The spec check with 5 us (`--only spec -j 5`) wrote a spec/values.csv equal to that of the 1 us run to the last digit, in 1984 s of CPU against 2829 s.

The earlier estimate that parsing the extracted macro costs about 130 s before each of the top bench's transients was wrong. That figure came from running the deck by hand without signoff's .spiceinit (`set ngbehavior=hsa`), where the subcircuit expansion of 2447 kit devices took 134 s; with it, parsing and expansion take 7 s. The top bench's trim took 463 s alone at tt, 10048 time points and 35133 Newton iterations. Its power-up to 150 us takes 5033 of those iterations, about 25 a time point, and each 50 us clock period about 305 time points, 280 of them within 1 us of its two edges. Tried on that deck and rejected, with the trial bus T1, T2 and TM, DONE and the codes compared at mid-phase of all 30 clock periods:

| Variant | Iterations at tt | Result |
|---|---|---|
| 4 breakpoints a 100 ns edge, none after it | 24712 | same at tt; at ss_cold the search held trial 18 nine clocks longer and had not ended after 25 clocks, at ff_hot TM fell three times in mid-search and the first trial lasted to the 24th edge |
| 4 breakpoints, three after it (5, 20 and 80 ns) | 24535 | same at tt; differs at ss_cold and ff_hot |
| 8 breakpoints, three after it | 25188 | same at tt and ff_hot; differs at ss_cold |
| 20 breakpoints, none after it | 32866 | 5 % fewer iterations, not pursued |
| VOUT forced to 0.9 V from the operating point, 4 breakpoints | 20584 | the trials stopped at code 20 after the tenth edge and DONE never rose; the cause was not traced, and an operating point can leave a latch that RST_N does not reset at its balance point |
| power-up ramp of 10 or 200 us in place of 50 us | 6043 and 5310 to 404 us, against 6368 | not pursued |

The macro's trim therefore keeps its 100 ns edges with 20 breakpoints and 8 after each, which at every corner give the search that the RTL makes. Two steps were also rejected on accuracy. The model's block cycles at 10 us moved the returned charge per half-cycle by 7 to 11 % at tt, and the harvest at 20 us read eta within 0.011 points and VOUT within 21 uV over tt's seven runs but the returned charge per cycle 0.047 nC against 0.062 nC. Both keep their steps (5 and 10 us).

`make trim-sweep` at commit bce8cda (doc/data/trim_sweep.txt, 4513 s of CPU in 925 s with eight jobs) searched the offset row's 30 samples at every corner with the benches' 5 us, with 100 ns and at 10 kHz with 5 us, and all 60 codes are the same in the three. Against the sweep at d6c8259, six comparators found another code in all three variants alike: comparator 2 of ss_cold sample 6 (14 for 13), comparator 1 of ff_hot samples 4, 5, 7 and 10 (19 for 18, 16 for 17, 15 for 16 and 15 for 16) and comparator 2 of ff_hot sample 5 (16 for 15). Each comparator's static offset at every code that both sweeps scanned is the same, so the mismatch draws did not change, but the search's decision at one trial did, by one code. These include the ff_hot samples whose held offset moved in section 21.6 (sample 4 from 1.72 to 1.79 mV, sample 5 from 0.92 to 1.21 mV, sample 10 from 1.09 to 1.61 mV). The commits between them changed the trim deck (the clock from 355 us, RST_N pulled low at 5 us, the co-simulation's level reset) and the circuit (the pull-downs on CLK and RST_N, the metal4 bridges on the trim lines). These were not tried one at a time, so which of them moved the decisions is not known. In 54 of 60 comparators the code below the found one now has the smaller static offset at 27 C and 0.9 V, against 56 of 60 at d6c8259.

hosvane now gets five jobs for every eight cores in place of six, which leaves room for hosvane_top's three runs while hosvane's faults run.

`.ci/run` on a clean clone of commit 7cda624 with an empty HOME on 8 cores exited 0 in 1263 s and 84.5 core-minutes. Every configuration ended SIGNOFF PASS, 174 tests passed and `make antenna` found no violation.

| Part | Wall time | CPU time | Result |
|---|---|---|---|
| hosvane | 1193 s: spec 389 s, faults 802 s | 52.9 core-min | SIGNOFF PASS |
| hosvane_top | 529 s: trim 404 to 416 s and harvest 80 to 110 s a corner | 25.9 core-min | SIGNOFF PASS |
| hv_core | 108 s | 2.8 core-min | SIGNOFF PASS |
| build | 70 s | 1.5 core-min | |
| tests | 27 s, beside the sign-off | 0.5 core-min | 174 passed, 0 failed |
| antenna check | 52 s, beside the sign-off | 0.8 core-min | no violation |
| whole run | 1263 s | 84.5 core-min | exit 0 |

Its spec/values.csv equals that of the 1 us spec check above to the last digit, so every row's worst figure is the same as in the run of 5f0cbcf (offset_trimmed 1.21, 1.15 and 1.81 mV at tt, ss_cold and ff_hot). top_function read 0.923, 0.806 and 1.035 V with an efficiency of 96.74, 95.33 and 94.68 %, codes 16 and 16 and five held edges at each corner. Every fault was caught with the figures of earlier runs: the inverted trim bus at 7.96 to 13.29 mV, the switch length at 69.0 to 79.6 %, the majority's last vote with 64 failures.

Not all of the cut is the trim's step. hosvane_top's benches did not change, yet its CPU time fell from 39.1 to 25.9 core-minutes, and its trim took 404 to 416 s in this run against 463 s alone on the same machine earlier the same day. The machine's speed and the load beside each run account for that part, as in section 21.6. The step's own share is the spec check's 2829 against 1984 s of CPU, run one after the other.

A confirmation run, `.ci/run` on a clean clone of commit 3e63fe0 (the trim sweep's table header and these documents), exited 0 in 1297 s and 86.9 core-minutes: hosvane 1221 s and 56.7 (spec 454 s, faults 766 s), hosvane_top 487 s and 23.4, hv_core 128 s and 3.4, the build 1.7, the tests 0.7 and the antenna check 1.0 core-minutes. Every configuration ended SIGNOFF PASS with spec/values.csv and top_function the same to the last digit, 174 tests passed and `make antenna` found no violation.

The last run, `.ci/run` on a clean clone of commit aafac5e (each ngspice run's own CPU time in its print, the top bench calling the session runner directly), exited 0 in 1242 s and 83.5 core-minutes: hosvane 1161 s and 52.7, hosvane_top 500 s and 24.5, hv_core 116 s and 3.1, the build 1.7, the tests 0.6 and the antenna check 1.0 core-minutes. Every configuration ended SIGNOFF PASS with spec/values.csv and top_function the same to the last digit, 174 tests passed and `make antenna` found no violation.
