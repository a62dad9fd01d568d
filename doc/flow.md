# The control logic through the stock OpenROAD flow

The control logic (`rtl/`, top `tilehop_ctrl`, described in the control logic's page) goes through the kit's
stock OpenROAD flow (ORFS in `$FLOW_HOME`, platform asap7) to a routed design with one short script,
`flow/run.sh`. Bench `flow` (`python3 -m tilehop.flow`) runs it and prints the figures of rows flow_setup,
flow_hold, flow_violations and flow_derate, and the routed standard-cell area. Layout level: a routed,
extracted standard-cell design (OpenRCX parasitics), timed in OpenSTA with the asap7 Liberty corners; no SPICE.

## What runs

`flow/run.sh [FOLDER]` calls `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=FOLDER finish`
with 2 cores (NUM_CORES and OPENROAD_NUM_THREADS). Nothing of ORFS is copied into the repository: the flow writes
its logs, objects, reports and results under FOLDER (the bench's folder: `$SIGNOFF_DIR` under the sign-off, else
`build/flow`). The stages are the stock ones: Yosys synthesis (read_slang), floorplan with taps and the
platform's power grid, global placement, resizing, detailed placement, clock trees and hold repair, global
routing with antenna and timing repair, detailed routing with antenna repair, fill cells, the GDS (KLayout) and
the final report with OpenRCX extraction. After the final report, in the same OpenROAD session,
`flow/final_checks.tcl` (the flow's POST_FINAL_REPORT_TCL hook) writes each corner's worst slack by path group,
runs check_placement on the final, filled design and writes the constraints as the timer holds them
(write_sdc).

## Settings (flow/config.mk)

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the logic is SystemVerilog; Yosys's built-in slang reader, as the control logic's page reads it |
| CORNER | WC | synthesis maps to the slow library (SS, 0.63 V, 100 °C); the platform's default is the fast one |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; $(WC_NLDM_LIB_FILES); $(BC_NLDM_LIB_FILES) | every OpenROAD step reads both corners (read_liberty -corner), so repair and the final timing see both |
| HOLD_SLACK_MARGIN | 10 (ps) | hold is repaired to 10 ps at the worst corner, the fast one, so routing leaves it positive |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.50 | a small core (about 31 µm square); of 35, 45 and 55 %, 35 % took the least CPU time |
| SKIP_LAST_GASP | 1 | no last-gasp repair iterations: setup has over 100 ps of slack at slow |
| POST_FINAL_REPORT_TCL | flow/final_checks.tcl | the reports the bench reads beside the flow's own |

## Constraints (flow/constraint.sdc, ps and fF)

Every number is explained beside it in the file; in short:

- ref_clk 4000 ps (250 MHz). fb_clk 1000 ps: the ring's highest reachable frequency (11.3 GHz at fast) plus the
  5 % divider margin of review R6, divided by the smallest N, 12.
- `set_timing_derate -early 0.95` and `-late 1.05`: cell and net delays, clock and data, at both corners. ORFS
  reads the design's SDC at every step's load (read_sdc of the step's SDC, which each step writes back with
  write_sdc and which keeps the derate); the platform's own derate hook ($PLATFORM_DIR/derate.tcl) does not
  exist on asap7.
- The analog top's pins. While the loop is locked fb's and ld's edges lie within W = 200 ps of the rising
  reference edge (180 ps of jitter in the logic bench's jitter_at_lock case, 25 to 30 ps of phase step after a
  hop); 50 ps is allowed for the receiving transistor registers and the early latch (not measured). p and code
  leave on the falling edge and must be at the DAC register and the counter 250 ps before the rising edge (hop
  alignment, architecture page; review R3), and hold until 250 ps after it; band, trim, pre, hold, pd: 250 ps
  before the next rising edge, changing no earlier than the edge; early: changes up to 250 ps after the rising
  edge and enters two synchronising stages (no hold check).
- The tile's register bus and hop request (addr, wdata, we, hop_req, hop_ch in; rdata, locked, status out):
  the architecture sets no budget; half the period on each side (2000 ps).
- Crossings: fb -> ref (the Gray count, read on the falling edge through two stages, review R8) within one fb
  period, 1000 ps, no hold check. rst_n (asynchronous; synchronised in the reference domain, raw in the fb
  counter) within 1000 ps of every flop, no removal check.
- 2 fF on every output (an allowance for the receiving gates and wire, not extracted); inputs driven by BUFx2.

## Figures and the reports they come from

| figure | row | read from |
|---|---|---|
| setup_slack_ns | flow_setup (≥ 0) | 6_tilehop.rpt: the worst of every path group (clocks, set_max_delay, recovery) at slow and at fast, checked against 6_report.json's finish__timing__setup__ws |
| hold_slack_ns | flow_hold (≥ 0) | the same for hold (removal included), checked against finish__timing__hold__ws |
| violations | flow_violations (0) | routing DRC (5_route_drc.rpt, one "violation type" entry each, checked against the last "Number of violations" of 5_2_route.log) + antenna nets (the last antenna check in 5_2_route.log) + placement (check_placement on the final design, its JSON report when it fails) + max slew, capacitance and fanout violations (6_report.json) |
| derate_pct | flow_derate (≥ 5) | 6_tilehop.sdc, the final session's write_sdc: the least of (1 - early) and (late - 1) over cell and net delays on clock and data paths; a kind with no derate counts 0 % |
| logic_area_um2 | (the lead's area row) | 6_report.json, finish__design__instance__area__stdcell: every placed cell but fill |

A missing report, a line that cannot be read, a missing corner, a cross-check that disagrees or a failed flow
run ends the bench with exit 2 and no figure. The flow's `make lvs` fails as installed: the asap7 platform
defines no CDL_FILE and no KLayout LVS deck (`Error: cdl.tcl, 5 can't read "::env(CDL_FILE)"`, tried on a
finished run), so the routed design is judged by the rows above and by no LVS.

## Record

Bench runs of `python3 -m tilehop.flow` on 2026-12-21 (ORFS in /opt/orfs/flow, OpenROAD 26Q2, Yosys 0.69),
2 cores for the flow, on a shared 8-core machine with a load average of 7 to 12 throughout; the working tree
on commit 3bc3445 with these files added (not yet committed). Run time is the bench's wall time and the CPU time
of its children.

The figures (run `build/flow/final`, started 10:36, the settings and constraints above):

| figure | value | row |
|---|---|---|
| setup_slack_ns | 0.15836 (at slow: u_lock.g_s2[7], the falling-edge Gray read, to u_lock.n_equal[2], a half-cycle path) | flow_setup ≥ 0: met |
| hold_slack_ns | 0.01896 (at fast, ref_clk) | flow_hold ≥ 0: met |
| violations | 0: routing DRC 0, antenna nets 0, placement 0, max slew 0, max capacitance 0, max fanout 0 | flow_violations = 0: met |
| derate_pct | 5 (early 0.95, late 1.05, as write_sdc gave them back) | flow_derate ≥ 5: met |
| logic_area_um2 | 374.487 (3,240 cells: 362 flip-flops, 366 tie cells, 230 repair buffers; core 949 µm², 39 % used) | reported |

Each corner's worst slack by path group, ps (same run):

| corner | setup: ref_clk, fb_clk, max delay, recovery | hold: ref_clk, fb_clk, removal |
|---|---|---|
| slow | 158.4, 469.5, 832.0, 1690.0 | 49.0, 65.6, 97.7 |
| fast | 1054.1, 755.1, 927.0, 1862.9 | 19.0, 26.9, 45.0 |

Hold was repaired at clock-tree synthesis (41 endpoints, 145 hold buffers, mostly on registers fed by the bus
inputs with their -min 0 budget: settle, margin, rdata); detailed routing reached 0 violations after 4
iterations (543, 73, 16, 0).

After band search's reach and load (review L19, L20), `make flow` on commit beb1bce (2026-12-24 00:16 UTC, the
machine shared, 346 s wall, 674 s CPU): setup slack 117.2 ps at slow (ref_clk), hold slack 20.0 ps at fast
(ref_clk), 0 violations, derate 5 %, logic area 402.466 µm² (the record, flow/routed_area.json, rewritten from
380.698).

Every run of the flow so far, failures too:

| run | settings | wall, CPU | result |
|---|---|---|---|
| run1 09:47 | utilization 45 %, density 0.60; rst_n in the bus budget (2000 ps) | 661 s, 1092 s (flow only) | setup -1015 ps: rst_n's 2000 ps input delay against the 1000 ps bound into the fb counter; rst_n then got its own bound (above) |
| run2 09:59 | 35 %, 0.50 | 596 s, 860 s (flow only) | setup 158 ps, hold 19 ps (before the final hook) |
| run3 10:11 | 55 %, 0.70 | 643 s, 876 s | setup 155.7 ps, hold 19.3 ps, 0 violations, 370.172 µm² |
| run4 10:24 | 45 %, 0.60, area mapping (ABC_AREA), routing to M5 | 641 s, 934 s | setup 107.0 ps, hold 19.7 ps, 0 violations, 368.364 µm²; no faster, dropped |
| final 10:36 | 35 %, 0.50 | 556 s, 870 s | the figures above |

Detailed routing is most of every run: 4 to 6.5 minutes of wall time and about 8 minutes of CPU time on 2
threads (run1's stubborn-tile iteration took 2.3 minutes more). The 10-minute target was met by the final run
and missed by runs 1, 3 and 4 under the machine's load; no run on an idle machine was made.

The planted fault `tests/faults/flow_derate_left_at_default.patch` (the derate lines taken out of the
constraints), applied with `patch -p1` to a copy of the tree in `build/flow/fault_tree` and benched there into
`build/flow/fault_run` (started 10:48, 578 s wall, 918 s CPU): derate_pct = 0, so flow_derate (≥ 5) fails; the
other figures: setup_slack_ns 0.24915 (91 ps more than with the derate), hold_slack_ns 0.01819, violations 0,
logic_area_um2 372.679.

![routed layout](plots/flow_layout.png)

`doc/plots/flow_layout.png`: metal 2 to 6 of the routed GDS of the final run (M2 blue, M3 red, M4 green, M5
orange, M6 grey; power stripes on M5 and M6), drawn by `$PYTHON_EXE flow/plot_layout.py build/flow/final` with
KLayout in batch. The GDS stays in the run folder.

## Notes

- OpenSTA warns (STA-1111, 28 warnings at each step) that timing groups of the fast library's XOR2, XNOR2 and
  half-adder cells (the platform's newer FF SIMPLE library, dated 250407) have no counterpart in the slow one;
  the routed design uses 172 such cells. report_dcalc on one XOR2x2 of a routed run showed the fast corner's
  own tables in use (0.77 V, 21 ps against 45 ps at slow); not every arc of those cells was checked.
- Every flop is the platform's DFFASRHQNx1 (asynchronous set and reset), so each takes a TIEHI cell on its set
  pin: 366 tie cells.
