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

The table lists each row of the specification at its corners. Every figure says whether it comes from the schematic, the extracted layout or the model.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Power efficiency, IP = 150 uA, ILoad = 20 uA | ≥ 75 % | not yet run | not yet run | not yet run | |
| Voltage efficiency | ≥ 90 % | not yet run | not yet run | not yet run | |
| Offset after trim, held over supply and temperature | ≤ 3 mV | not yet run | not yet run | not yet run | |
| Start-up to 0.8 V, ILoad = 2 uA | ≤ 100 ms | not yet run | not yet run | not yet run | |
| Comparator current, both | ≤ 2 uA | not yet run | | | |
| Model against transistors | ≤ 3 pts | not yet run | not yet run | not yet run | |
| Stretch: power efficiency, IP = 110 uA, ILoad = 5 uA | ≥ 75 % | not yet run | not yet run | not yet run | |

## 3. Tools

The project needs the following tools on the path. signoff is the sign-off tool, and only its verdict SIGNOFF PASS counts as signed off.

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every simulation |
| Icarus Verilog | the sequencer, inside ngspice |
| Yosys with read_slang | synthesis check of the sequencer |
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
