# The control logic through the stock OpenROAD flow

The control logic (`rtl/`, top `tilehop_ctrl`, described in the control logic) goes through the kit's stock
OpenROAD flow (ORFS in `$FLOW_HOME`, platform asap7) to a routed design by one short script, `flow/run.sh`. Bench
`flow` (`python3 -m tilehop.bench.flow`) runs it and prints the figures of rows flow_setup, flow_hold,
flow_violations and flow_derate, and the routed standard-cell area. The figures are at layout level: a routed,
extracted standard-cell design (OpenRCX parasitics), timed in OpenSTA with the asap7 Liberty corners. No SPICE is
involved.

## Flow

`flow/run.sh [FOLDER [TARGET]]` calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=FOLDER
finish` with 4 threads (NUM_CORES and OPENROAD_NUM_THREADS) at the normal priority. Where FLOW_HOME is not set it
takes /opt/orfs/flow. Nothing of ORFS is copied into the repository. The flow writes its logs, objects, reports and
results under FOLDER, which is the bench's folder (`$SIGNOFF_DIR` under the sign-off, else `build/flow`).

The stages are the stock ones: Yosys synthesis (read_slang), floorplan with taps and the platform's power grid,
global placement, resizing, detailed placement, clock trees and hold repair, global routing with antenna and timing
repair, detailed routing with antenna repair, fill cells, the GDS (KLayout) and the final report with OpenRCX
extraction. After the final report, in the same OpenROAD session, `flow/final_checks.tcl` (the flow's
POST_FINAL_REPORT_TCL hook) writes each corner's worst slack by path group, runs check_placement on the final,
filled design and writes the constraints as the timer holds them (write_sdc).

`make flow` runs the bench and rewrites the record of the routed area, `flow/routed_area.json`, which the area
estimate reads. Every run of the bench compares its area with that record (row flow_area_record, at most 0.5 %), so
that a changed logic shows until the record is rewritten.

## Settings (flow/config.mk)

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the logic is SystemVerilog, read by Yosys's built-in slang reader |
| CORNER | WC | synthesis maps to the slow library (SS, 0.63 V, 100 °C); the platform's default is the fast one |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; $(WC_NLDM_LIB_FILES); $(BC_NLDM_LIB_FILES) | every OpenROAD step reads both corners (read_liberty -corner), so repair and the final timing see both |
| HOLD_SLACK_MARGIN | 10 (ps) | hold is repaired to 10 ps at the worst corner, the fast one, so that routing leaves it positive |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.50 | a small core (about 31 µm square); of 35, 45 and 55 %, 35 % took the least CPU time |
| SKIP_LAST_GASP | 1 | no last-gasp repair iterations, because setup has over 100 ps of slack at slow |
| POST_FINAL_REPORT_TCL | flow/final_checks.tcl | the reports that the bench reads beside the flow's own |

## Constraints (flow/constraint.sdc, ps and fF)

Each number is explained beside it in the file.

| constraint | value | basis |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz |
| fb_clk | 1000 ps | the ring's highest reachable frequency plus the 5 % divider margin (the design review, R6), divided by the smallest N, 12; written for 11.3 GHz at fast |
| derate | `set_timing_derate -early 0.95`, `-late 1.05` | cell and net delays, clock and data, at both corners (the specification's 5 %) |
| p, code out | -max 250, -min -250 | they leave on the falling edge and must be at the DAC register and the counter 250 ps before the rising edge, and hold until 250 ps after it (hop alignment, R3) |
| band, trim, pre, hold, pd out | -max 250, -min 0 | 250 ps before the next rising edge, changing no earlier than the edge |
| early in | -max 250, -min 0, no hold check | changes up to 250 ps after the rising edge and enters two synchronising stages (R2) |
| bus and hop request (addr, wdata, we, hop_req, hop_ch in; rdata, locked, status out) | 2000 ps | the architecture sets no budget; half the period on each side |
| fb → ref_clk | max delay 1000 ps, no hold check | the Gray count, read on the falling edge through two stages (R8), within one fb period |
| rst_n | max delay 1000 ps to every flop, no removal check | asynchronous; synchronised in the reference domain and raw in the fb counter |
| output load, input drive | 2 fF on every output; BUFx2 | an allowance for the receiving gates and wire (not extracted) |

While the loop is locked, fb's and ld's edges lie within W = 200 ps of the rising reference edge: 180 ps of jitter in
the logic bench's jitter_at_lock case, and 25 to 30 ps of phase step after a hop. 50 ps is allowed for the
receiving transistor registers and the early latch, which are not measured. This gives the 250 ps above.

ORFS reads the design's SDC at each step's load (read_sdc of the step's SDC, which each step writes back with
write_sdc and which keeps the derate). The platform's own derate hook ($PLATFORM_DIR/derate.tcl) does not exist on
asap7.

Note that fb_clk's period was set for a highest reachable frequency of 11.3 GHz at fast. The CI run of commit
927a965 gives range_high 14.76 GHz at fast, which with the 5 % margin over N = 12 is a period of about 775 ps. The
constraint has not been changed to match.

## Figures and the reports they come from

| figure | row | read from |
|---|---|---|
| setup_slack_ns | flow_setup (≥ 0) | 6_tilehop.rpt: the worst of every path group (clocks, set_max_delay, recovery) at slow and at fast, checked against 6_report.json's finish__timing__setup__ws |
| hold_slack_ns | flow_hold (≥ 0) | the same for hold (removal included), checked against finish__timing__hold__ws |
| violations | flow_violations (0) | routing DRC (5_route_drc.rpt, one "violation type" entry each, checked against the last "Number of violations" of 5_2_route.log) + antenna nets (the last antenna check in 5_2_route.log) + placement (check_placement on the final design, its JSON report when it fails) + max slew, capacitance and fanout violations (6_report.json) |
| derate_pct | flow_derate (≥ 5) | 6_tilehop.sdc, the final session's write_sdc: the least of (1 - early) and (late - 1) over cell and net delays on clock and data paths; a kind with no derate counts as 0 % |
| logic_area_um2 | flow_area_record (≤ 0.5 % from the record); the area estimate (row area) | 6_report.json, finish__design__instance__area__stdcell: every placed cell but fill |

A missing report, a line that cannot be read, a missing corner, a cross-check that disagrees or a failed flow run
ends the bench with a non-zero exit and no figure.

LVS is not run. The flow's `make lvs` fails as installed, because the asap7 platform defines no CDL_FILE and no
KLayout LVS deck (`Error: cdl.tcl, 5 can't read "::env(CDL_FILE)"`, seen on a finished run). The routed design is
judged by the rows above only.

## Results

CI run of commit 927a965 (2026-12-24):

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.0926 (the worst of slow and fast) | flow_setup: met |
| hold_slack_ns | 0.01871 (the worst of slow and fast) | flow_hold: met |
| violations | 0 | flow_violations: met |
| derate_pct | 5 | flow_derate: met |
| logic_area_um2 | 402.8, 0 % from the record | flow_area_record: met |
| bench CPU, wall | 12.7 CPU-minutes, 13.1 minutes | |

The record, `flow/routed_area.json`, holds 402.831 µm² from `make flow` on commit 42731b7 (2026-12-24 01:31 UTC).

The detailed reports below come from the bench run of 2026-12-21 10:36 (`build/flow/final`, commit 3bc3445 with
the flow files not yet committed, ORFS in /opt/orfs/flow, OpenROAD 26Q2, Yosys 0.69, 2 threads, on a shared 8-core
machine at a load of 7 to 12). That logic was before band search's reach and load, and the run was not repeated for
this table.

| figure | value |
|---|---|
| setup_slack_ns | 0.15836, at slow: u_lock.g_s2[7] (the falling-edge Gray read) to u_lock.n_equal[2], a half-cycle path |
| hold_slack_ns | 0.01896, at fast, ref_clk |
| violations | 0: routing DRC 0, antenna nets 0, placement 0, max slew 0, max capacitance 0, max fanout 0 |
| derate_pct | 5 (early 0.95, late 1.05, as write_sdc gave them back) |
| logic_area_um2 | 374.487: 3,240 cells (362 flip-flops, 366 tie cells, 230 repair buffers); core 949 µm², 39 % used |

| corner | setup slack, ps: ref_clk, fb_clk, max delay, recovery | hold slack, ps: ref_clk, fb_clk, removal |
|---|---|---|
| slow | 158.4, 469.5, 832.0, 1690.0 | 49.0, 65.6, 97.7 |
| fast | 1054.1, 755.1, 927.0, 1862.9 | 19.0, 26.9, 45.0 |

In that run hold was repaired at clock-tree synthesis (41 endpoints, 145 hold buffers, mostly on registers fed by
the bus inputs with their -min 0 budget: settle, margin, rdata), and detailed routing reached 0 violations after 4
iterations (543, 73, 16, 0). Detailed routing is most of every run: 4 to 6.5 minutes of wall time and about 8
CPU-minutes on 2 threads. The run took 556 s of wall time and 870 s of CPU time.

With band search's reach and load (the design review, L19 and L20), `make flow` on commit beb1bce
(2026-12-24 00:16 UTC, a shared machine, 346 s wall, 674 s CPU) gave 117.2 ps of setup slack at slow (ref_clk),
20.0 ps of hold slack at fast (ref_clk), 0 violations, a derate of 5 % and 402.466 µm².

The settings were chosen from runs on 2026-12-21 (each about 10 minutes of wall time):

| settings | result |
|---|---|
| utilization 45 %, density 0.60, rst_n in the bus budget (2000 ps) | setup -1015 ps: rst_n's 2000 ps input delay against the 1000 ps bound into the fb counter, so rst_n has its own bound |
| 35 %, 0.50 | setup 158 ps, hold 19 ps; adopted |
| 55 %, 0.70 | setup 155.7 ps, hold 19.3 ps, 0 violations, 370.172 µm², more CPU |
| 45 %, 0.60, area mapping (ABC_AREA), routing to M5 | setup 107.0 ps, hold 19.7 ps, 0 violations, 368.364 µm², no faster |

## Fault

The planted fault `tests/faults/flow_derate_left_at_default.patch` takes the derate lines out of the constraints.
Applied with `patch -p1` to a copy of the tree and benched (2026-12-21 10:48, 578 s wall, 918 s CPU), it gave
derate_pct = 0, so flow_derate (≥ 5) fails. The other figures were setup_slack_ns 0.24915 (91 ps more than with the
derate), hold_slack_ns 0.01819, violations 0 and logic_area_um2 372.679.

## Layout plot

![routed layout](plots/flow_layout.png)

`doc/plots/flow_layout.png` shows metal 2 to 6 of the routed GDS of the run of 2026-12-21 10:36 (M2 blue, M3 red,
M4 green, M5 orange, M6 grey; power stripes on M5 and M6). It is drawn by `$PYTHON_EXE flow/plot_layout.py
build/flow/final` with KLayout in batch. The GDS stays in the run folder.

## Notes

- OpenSTA warns (STA-1111, 28 warnings at each step) that timing groups of the fast library's XOR2, XNOR2 and
  half-adder cells (the platform's newer FF SIMPLE library, dated 250407) have no counterpart in the slow one. The
  routed design uses 172 such cells. report_dcalc on one XOR2x2 of a routed run showed the fast corner's own tables
  in use (0.77 V, 21 ps against 45 ps at slow). Not every arc of those cells was checked.
- Every flop is the platform's DFFASRHQNx1 (asynchronous set and reset), so each takes a TIEHI cell on its set pin
  (366 tie cells in the run of 2026-12-21).
