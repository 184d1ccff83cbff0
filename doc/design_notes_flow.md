## 12. Sequencer through the stock flow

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

The tester changes and strobes its pins within a fifth of the cycle, which gives the 10 ns budgets. The minimum delay of 0 ns assumes no hold time from the tester. The logic runs from VOUT, and the tester forces 0.9 V in trim mode at 100 kHz. The kit has no Liberty below 1.28 V, so the slow corner is timed at ss_n40C_1v28, above the real supply. The 50 ns period is one two-hundredth of the 10 us trim clock, and that ratio covers the slower cells at 0.9 V.

The bench counts route_violations as the detailed router's DRC markers after its last iteration (detailedroute__route__drc_errors in 5_2_route.json, which must equal the markers in 5_route_drc.rpt), plus the nets that check_antennas flags after routing. The flow's KLayout DRC (`make drc`) is not run by the bench, and LVS is not a flow step here. Setup and hold slack at each corner come from `report_checks -scenes CORNER -format slack_only` in the flow's own final-report session (flow/corner_slack.tcl), over every path group including recovery and removal. Their worst must agree with the flow's metrics finish__timing__setup__ws and finish__timing__hold__ws within 1 ps.

### 12.1 Failures

The one failure met while building the flow is given below.

| Failure | Cause | Fix |
|---|---|---|
| `report_worst_slack -corner slow` stopped with STA-0562 | this OpenROAD's timer knows scenes, and report_worst_slack takes no corner | per-corner slack from `report_checks -path_delay max/min -scenes CORNER -format slack_only`, written to 6_corner_slack.rpt by a POST_FINAL_REPORT_TCL hook |

A first floorplan of 90 x 90 um (core 70 x 70 um, utilisation 39 %) routed clean (22 markers after iteration 0, none after iteration 3), and the die was then shrunk to 70 x 70 um, which also routes clean. The only flow warning of note is RSZ-0104 in global routing, on a single-pin net, the unused SUM output of a half adder in the phase counter.

### 12.2 Figures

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
