# Hosvane

Hosvane is an active full-bridge rectifier hard macro on SKY130 for a 200 Hz piezoelectric transducer in an implant. It supplies itself from its own output VOUT (0.6 to 1.2 V, 0 to 70 C) and is judged by power efficiency with its comparators' current counted. Two bias-free comparators drive the NMOS switches as active diodes, and their offset is trimmed in production by an on-chip successive-approximation sequencer.

## 1. Block diagram

The bridge, the comparators and the sequencer are arranged as follows.

```
  VP ──┬──────────── MP1 (gate VN) ─────┐
       ├── CMP1 ── MN1 ── VSS           │
       │    ▲ T1[4:0], TM               ├── VOUT ── 1 uF, load
  VN ──┼──────────── MP2 (gate VP) ─────┘
       ├── CMP2 ── MN2 ── VSS
       │    ▲ T2[4:0], TM
  ┌────┴────────────────────┐◀── DEC1, DEC2
  │ hv_trimseq              │──▶ T1, T2, TM
  │ 5-bit search, 3 votes   │──▶ CODE1, CODE2, DONE
  │ routed, 70 x 70 um      │
  └─────────────────────────┘◀── CLK, RST_N, TRIM, STRAP1, STRAP2
  Comparators, sequencer and buffers are supplied from VOUT.

  hv_rect_model (real-number SystemVerilog)
    ◀── Ron, PMOS drop, Icmp, returned charge and leakage from block runs of hv_core
    ──▶ VPE, conduction time, switch VDS, VOUT and efficiency against load
```

The real-number model rtl/hv_rect_model.sv takes its parameters from block simulations of the extracted core at each corner and is compared with the transistors on power efficiency. The sequencer goes through the kit's stock OpenROAD flow (doc/hv_trimseq_routed.png). `.ci/run` on a clean clone of commit 7cda624, with this work's macro views, field pins and top bench and the trim transient at 5 us steps, exited 0 with every configuration SIGNOFF PASS and the same worst figure for every row, in 1263 s and 84.5 core-minutes on 8 cores, inside the budgets of 30 minutes and 120 core-minutes (doc/design_notes.md section 21.7). The datasheet is doc/datasheet.rst.

## 2. Results

The figures below come from `signoff run signoff/hosvane.toml` in `.ci/run` on a clean clone of commit 3ac4d9f. Every transistor row is simulated on the extracted layout of hv_core, drawn by layout/hv_core.tcl, with the kit's buffers extracted from the kit's own layout and the sequencer in Icarus. Rows with samples give the worst of their fixed-seed mismatch samples, each trimmed by the sequencer at 27 C and 0.9 V. The model row compares the real-number model with a transistor harvest of the extracted core, and the sequencer rows come from its RTL in Icarus and from the stock OpenROAD flow.

| Row | Limit | tt | ss_cold | ff_hot | Samples |
|---|---|---|---|---|---|
| Power efficiency, IP = 150 uA, ILoad = 20 uA (eta) | ≥ 75 % | 96.6 % | 95.1 % | 94.6 % | 5 |
| Voltage efficiency (veff) | ≥ 90 % | 98.0 % | 95.5 % | 98.1 % | 5 |
| Mean VOUT (function) | ≥ 0.6 V | 0.922 V | 0.805 V | 1.035 V | 5 |
| Mean VOUT at typical, nominal devices (function_tt) | ≥ 0.8 V | 0.922 V | | | nominal |
| Extra gate edges (stability) | 0 | 0 | 0 | 0 | 5 |
| Comparator current, both (icmp) | ≤ 2 uA | 0.49 uA | | | 5 |
| Offset after trim, held over 0.6 to 1.2 V and 0 to 70 C (offset_trimmed) | ≤ 3 mV | 1.21 mV | 1.15 mV | 1.81 mV | 10 |
| Untrimmed offset sigma at mid code, comparator 1 and 2 | printed | 0.87 and 1.03 mV | | | 10 |
| Start-up to 0.8 V, ILoad = 2 uA (startup) | ≤ 100 ms | 17.2 ms | 26.8 ms | 14.2 ms | nominal |
| Comparators driving both gates from VOUT = 0 (selfbias_start) | ≤ 100 ms | 3.5 ms | 3.9 ms | 3.4 ms | nominal |
| Model against transistors (model_eta) | ≤ 3 pts | 0.17 pts | 0.39 pts | 0.07 pts | nominal |
| Sequencer testbench misses (seq_bench) | 0 | 0 of 681 | | | RTL |
| Sequencer outputs unknown after reset (seq_reset) | 0 | 0 of 288 | | | RTL |
| Sequencer routing violations (seq_route) | 0 | 0 | | | flow |
| Sequencer setup and hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 16.42 and 0.261 ns | | | flow |
| Stretch: power efficiency, IP = 110 uA, ILoad = 5 uA (eta_light) | ≥ 75 % | 92.2 % | 92.2 % | 85.9 % | nominal |

The core is 750.64 x 95.46 um (hv_core.area_um2 = 71604 um2), with 424 extracted MOSFETs and 4.0 pF of wiring capacitance, and the routed sequencer 70 x 70 um with 207 cells, its pins placed for the macro. The current drawn from VOUT other than the load and the comparators (leak_ua) is at most 0.0002 uA at tt, 0.0001 uA at ss_cold and 0.055 uA at ff_hot, where the core's own off-state current at 70 C remains. `signoff run signoff/hv_core.toml` ends SIGNOFF PASS: zero DRC errors in Magic's full rules and the kit's KLayout deck, an LVS match, and core_function on the extracted core alone. All four planted faults are caught: the inverted trim bus on offset_trimmed (code 1 at 0 or 31, 7.96 to 13.29 mV held in all 30 samples), the switch length of 15 for 0.15 um on veff (69.0 to 79.6 %), the last decision for the majority on seq_bench (64 failures), and one unit of the layout's input pair off its drain wire on LVS. signoff/pending holds one unmet crossing outside the locked rows (VOUT at 0.6 V at ss, 0 C under a heavy load), the voltage doubler, the review findings still to build (DR17, DR18 and DR21), the tool row antenna_rules, and the macro's start-up levels of TRIM and TM (top_startup_levels). 

The trim runs at a tester clock of 20 kHz, chosen from the comparator's test-mode settling (`make settle`: the slowest 0.5 LSB step is 37.3 us, the search's first trial at ss, on the schematic comparator with the core's wiring); the former 100 kHz left 5 of the 10 ss_cold samples at code 16 on both comparators. In `make trim-sweep` (at commit bce8cda) every code of the offset row's 30 samples is the same at 20 kHz with the benches' 5 us and with 100 ns steps and at 10 kHz (doc/design_notes.md section 21.7). The held offset is read as a static threshold on operating points (benches/offset.py), within 3.74 uV of the former ramp decks on the same samples (`make offset-compare`), and the harvest starts in the transducer's steady state and runs 35 ms (`make harvest-compare`, doc/design_notes.md section 20). That `.ci/run` took 1126 s of wall time and 111.4 core-minutes of CPU on 8 cores (hosvane 76.3, hosvane_top 28.9, hv_core 3.7, the build 1.8 and the tests 0.6 core-minutes), against 2864 s and about 315 core-minutes for commit 03cf26e. `.ci/run` on a clean clone of commit 8552123, whose changes since are comments, documents and a refactor of the macro's settling check, gave the same values to the last digit in 1273 s and 119.9 core-minutes (hosvane 80.2, hosvane_top 34.1, hv_core 3.2): the same work takes up to 8 % more CPU time from one run to the next here, so the CPU budget is met with little to spare. The datasheet is doc/datasheet.rst.

## 3. Layout

hv_core places the bridge pair between the two comparators, each switch under its own comparator with REF as a Kelvin tap on the switch's source. Each comparator's input pair is one common-centroid array of 5 x 1 um units with dummies, in which every trim segment is centred on the array's middle unit, and the PMOS mirror is interdigitated with dummies. The picture doc/hv_core_layout.png is made by `make layout-png` from the built GDS.

![hv_core](doc/hv_core_layout.png)

### 3.1 The macro

The drawn macro hosvane (layout/hosvane.tcl, `make macro`) places hv_core, the sequencer routed by the stock flow and the 24 kit buffers, wired by straight metal2 and metal3 runs, with a 2 um metal4 bridge beside every gate at the end of a long run so that Magic's antenna check finds no violation (`make antenna`). It is 831 x 138 um. VOUT and VSS enter from the left edge on metal5, VP and VN leave the upper edge on metal4, and the logic pins sit on metal2 at the lower edge below the sequencer. TRIM, RST_N and CLK have weak pull-downs inside, so in the field they can be left open, while the straps must be tied.

An integrator receives the GDS, a LEF abstract, a black-box Verilog module and the LVS netlist, all built by `make macro` from one pin list, layout/hosvane.pins, and stopped if they disagree with it. The LEF gives every pin its DIRECTION and USE and obstructs li1 and metal1 to metal5 over the whole macro apart from each pin and a clearance around it. `make chip-run` placed and routed the macro in a small chip with the stock flow, the black box's logic pins wired to flops (doc/data/chip_run.txt): every pin had an access point, with no overflow, DRC marker or antenna violation. `.ci/run` on a clean clone of commit 7cda624 ended SIGNOFF PASS for the macro (DRC in Magic and KLayout, LVS of the whole macro, the LEF check and the extraction), `make antenna` found no violation, and on the extracted macro, with the sequencer as its own transistors, the top bench found codes 16 and 16 in 25 clocks at each corner, held them and DONE through five more clock edges, and harvested a mean VOUT of 0.923 V at tt, 0.806 V at ss_cold and 1.035 V at ff_hot (top_function, at least 0.6 V), with a power efficiency of 96.74, 95.33 and 94.68 %. `make top-search` compares the search with a static scan of the same comparators on two mismatch samples at tt and ss_cold, and all eight found the expected code (doc/data/top_search.txt). With the logic pins open, TRIM and TM rise above a tenth of VOUT while VOUT is below a transistor's threshold (`make top-startup`, signoff/pending top_startup_levels).

![hosvane](doc/hosvane_layout.png)

## 4. Tools

The project needs the following tools on the path. signoff is the sign-off tool, and only its verdict SIGNOFF PASS counts as signed off. signoff's DRC runs no antenna rules, so the project's own check `make antenna` (Magic's antenna check of hv_core and the macro) stands in for them in `.ci/run`, and signoff/pending says so in its row antenna_rules.

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Icarus Verilog | the sequencer, inside ngspice |
| Yosys with read_slang | synthesis check of the sequencer (`make rtl`), which fails on a latch |
| xschem | leaf netlists |
| Magic | the drawn core and macro (`make layout`, `make macro`), their extraction, and the antenna check (`make antenna`) |
| Netgen | LVS, inside signoff |
| KLayout | DRC, inside signoff, and the layout picture |
| SKY130 PDK at $PDK_ROOT | models, device generators and standard cells |
| signoff | sign-off |
| OpenROAD and OpenROAD-flow-scripts at $FLOW_HOME | the sequencer's stock flow (`make flow`) and the chip-level run (`make chip-run`) |
| Python 3 with pytest and numpy (from PyPI) | bench scripts and tests |
| matplotlib (from PyPI) | the datasheet's plots only, outside CI |

## 5. Use

On a fresh clone, the main job builds the netlists, the sequencer and the drawn core from source, trims both comparators with the sequencer and harvests at the typical corner:

```
make harvest
```

The tests run with one command, which ends with a line `tests: N passed, N failed`:

```
make test
```

Each bench has a target at CORNER (tt, ss_cold or ff_hot, default tt), run through `signoff sim`, as listed below.

| Target | Runs |
|---|---|
| `make harvest` | trim, then harvest at IP = 150 uA, ILoad = 20 uA, and the light point |
| `make offset` | trim, then the held offset over 0.6 to 1.2 V and 0 to 70 C |
| `make startup` | start-up from VOUT = 0 |
| `make model` | block simulations, the real-number model and its own transistor harvest |
| `make model-sweep` | the model's load sweep at IP = 110 and 150 uA at every corner, with three loads per IP at tt on the extracted core, into doc/data/model_sweep.csv (outside CI) |
| `make seqtb` | the sequencer's self-checking testbench in Icarus |
| `make seqreset` | the sequencer's reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow, and `make flow-png` its picture |
| `make core` | the drawn core alone (signoff/hv_core.toml) |
| `make offset-mc` | the offset bench at tt over 30 samples, too long for CI |
| `make layout` | the drawn core, in build/layout |
| `make crossings` | the block benches at the crossings of the corner ranges, outside CI |
| `make datasheet-plots` | the datasheet's plots from doc/data (needs matplotlib) |
| `make macro` | the drawn macro hosvane with its LEF, black box and LVS netlist, in build/macro |
| `make antenna` | Magic's antenna check of hv_core and the macro from the built GDS, which signoff does not run |
| `make chip-run` | the macro placed and routed in a small chip by the stock flow, into doc/data/chip_run.txt (outside CI) |
| `make macro-png` | the macro's picture, doc/hosvane_layout.png |
| `make top` | the drawn macro's bench: trim on the transistor sequencer, then harvest (signoff/hosvane_top.toml) |
| `make top-startup` | start-up of the macro with its logic pins open, at tt, failing when TRIM or TM passes a tenth of VOUT (outside CI) |
| `make top-straps` | the trim inputs following the straps at 0.6 V, ss_cold, outside CI |
| `make top-search` | the top bench on two mismatch samples at tt and ss_cold against a static scan of the same comparators, into doc/data/top_search.txt (outside CI) |
| `make settle` | the comparator's test-mode settling after trim code steps of 0.5, 1 and 2 LSB, at tt, ss and ff on three samples, into doc/data/cmp_settle.txt (outside CI); the tester clock comes from it |
| `make trim-sweep` | the search of every offset sample at every corner at 20 kHz with the benches' 5 us and with 100 ns steps, at 10 kHz and at the former 100 kHz, with the static offset of each found code's neighbours, into doc/data/trim_sweep.txt (outside CI) |
| `make offset-compare` | the offset samples read by the static method and by the former ramp decks, into doc/data/offset_compare.txt (outside CI) |
| `make harvest-compare` | the harvest samples, nominal runs and light point by the chosen method, the former one and a 70 ms reference, into doc/data/harvest_compare.txt (outside CI) |
| `make compare-runs OLD=DIR` | each figure of two sign-off runs of the same samples side by side, and each bench's job minutes with `python3 benches/compare_runs.py --times`, after a change to a bench's method |

Continuous integration runs `.ci/run`, which builds from source, runs `signoff run` on every configuration in signoff/ side by side, each into a folder outside the project that is moved to build/signoff/NAME when it ends, prints each configuration's log, verdict, wall time and CPU time, and then runs the tests; its last lines give the whole run's wall time and CPU time in core-minutes (user and system time of every process it ran).
