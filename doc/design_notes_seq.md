## 12. Sequencer testbench and reset test

The sequencer is checked in Icarus by two command benches, which compile rtl/hv_trimseq.sv from the working tree at every run. Bench seqtb (benches/seqtb.py, tests/rtl/tb_trimseq.sv) runs hv_trimseq against two comparator models (tests/rtl/hv_cmp_model.sv) at the tester's 100 kHz. Each model holds a raw offset, a table of 31 trim steps and a decision noise, all drawn from fixed seeds. DEC is the sign of the offset at the present code plus the noise, and it follows T1 or T2 12 us after the code moves, inside the two settling clocks. The steps are PTAT about 27 C, with a mean of exactly 0.48 mV and a spread of 0.475 LSB rms over 200 tables. Every step is at least 0.151 LSB, so the sweep is monotonic as on transistors. The decision noise is 10 uV rms (0.02 LSB), so every vote at an exact balance is random, while a trial half the smallest step from balance stays 3.5 sigma away. A search passes when each code lies within one code of the ideal code, which minimises the magnitude of the offset at the code in the model's own table. It must also take 26 edges (a start edge and 25 clocks), with TM high exactly while searching and T1 and T2 equal to CODE1 and CODE2.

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
