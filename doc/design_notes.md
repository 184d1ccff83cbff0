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

## 4. Budgets and limits

Every binding row of the specification is met on the schematic in the run of `signoff run signoff/hosvane.toml` that the README quotes, so no attempt at a missed limit is recorded yet. The following budgets of the architecture are missed, and none of them is a limit of the specification.

| Budget | Figure | Run |
|---|---|---|
| Switch on-resistance at least 80 Ohm at ff_hot | 42.5 Ohm with a 1.2 V gate, 58 Ohm at the 1.03 V it harvests at | bridge_ron.sp, ff, 70 C, nominal passives |
| Switch on-resistance at most 150 Ohm at ss_cold | 247 Ohm at the 0.81 V it harvests at | bridge_ron.sp, ss, 0 C |
| Switch drop at most 20 mV at ss_cold | 26 mV at 0.81 V | bridge_ron.sp, ss, 0 C |
| Held offset at most 2 mV at tt | 2.36 mV, worst of 10 samples | offset bench under signoff, tt |
| Untrimmed sigma at most 1.2 mV | 1.00 mV (comparator 1), 1.32 mV (comparator 2), 10 samples | offset bench under signoff, tt |
| Trim step sigma at most half an LSB | 0.45 and 0.55 LSB in two sets of 10 samples | cmp_offset_mm.sp, tt |

With nfet_01v8 the switch's on-resistance changes by 0.44 times from tt to ff_hot and rises steeply at ss_cold, so the three on-resistance budgets cannot all hold with one width. The width was set for 90 to 100 Ohm at tt. A held offset of +3 mV at ff_hot with this width still gave 86.8 % efficiency in a development run, a scratch copy of harvest_core.sp with a 3 mV source in series with REF and an earlier version of the comparator, which is not kept.
