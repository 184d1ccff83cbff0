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
  └─────────────────────────┘◀── CLK, RST_N, TRIM, STRAP1, STRAP2
  Comparators, sequencer and buffers are supplied from VOUT.
```

## 2. Results

The figures below come from `signoff run signoff/hosvane.toml` on the schematic of the leaf cells (hv_pair, hv_nsw, hv_cmp) with the SPICE core and top above them, simulated with junction areas and estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout, and the model is not written yet. Rows with samples give the worst of their fixed-seed mismatch samples, each trimmed by the sequencer at 27 C and 0.9 V.

| Row | Limit | tt | ss_cold | ff_hot | Samples |
|---|---|---|---|---|---|
| Power efficiency, IP = 150 uA, ILoad = 20 uA | ≥ 75 % | 96.2 % | 95.3 % | 90.5 % | 5 |
| Voltage efficiency | ≥ 90 % | 97.9 % | 95.6 % | 98.0 % | 5 |
| Mean VOUT (function) | ≥ 0.6 V | 0.919 V | 0.805 V | 1.023 V | 5 |
| Mean VOUT at typical, nominal devices (function_tt) | ≥ 0.8 V | 0.920 V | | | nominal |
| Extra gate edges (stability) | 0 | 0 | 0 | 0 | 5 |
| Comparator current, both | ≤ 2 uA | 0.49 uA | | | 5 |
| Offset after trim, held over 0.6 to 1.2 V and 0 to 70 C | ≤ 3 mV | 2.36 mV | 2.47 mV | 2.58 mV | 10 |
| Untrimmed offset sigma at mid code, comparator 1 and 2 | printed | 1.00 and 1.32 mV | | | 10 |
| Start-up to 0.8 V, ILoad = 2 uA | ≤ 100 ms | 17.2 ms | 26.8 ms | 14.2 ms | nominal |
| Comparators driving both gates from VOUT = 0 | ≤ 100 ms | 3.5 ms | 3.9 ms | 3.4 ms | nominal |
| Model against transistors | ≤ 3 pts | not built | not built | not built | |
| Stretch: power efficiency, IP = 110 uA, ILoad = 5 uA | ≥ 75 % | 92.7 % | 94.8 % | 79.1 % | nominal |

The forced supply draws 0.73 to 1.04 uA during the trim search over all corners and samples. The sequencer's bench, reset test and flow, the model, the drawn core and the planted faults are not built yet and stand in signoff/pending, which CI prints.

## 3. Tools

The project needs the following tools on the path. signoff is the sign-off tool, and only its verdict SIGNOFF PASS counts as signed off.

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Icarus Verilog | the sequencer, inside ngspice |
| Yosys with read_slang | synthesis check of the sequencer (`make rtl`), which fails on a latch |
| xschem | leaf netlists |
| SKY130 PDK at $PDK_ROOT | models and standard cells |
| signoff | sign-off |
| Python 3 with pytest and numpy | bench scripts and tests |

## 4. Use

On a fresh machine, install the Python packages and build everything from source:

```
python3 -m pip install pytest numpy
make all
```

The main job trims both comparators with the sequencer and then harvests at the typical corner:

```
signoff sim signoff/hosvane.toml harvest --corner tt
```

The tests run with one command, which ends with a line `tests: N passed, N failed`:

```
make test
```

Continuous integration runs `.ci/run`, which builds from source, runs `signoff run` on every configuration in signoff/ and then the tests.
