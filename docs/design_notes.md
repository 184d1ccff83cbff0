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

## 4. Attempts at missed limits
