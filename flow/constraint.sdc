# Timing constraints of the tile's control logic (tilehop_ctrl) for the ORFS asap7 flow.
# Units of the asap7 libraries: ps and fF. Sources: the architecture page (ports of the analog top, loop budget),
# the design review (R3, R8), the control logic's page (timing); each number says where it comes from.
current_design tilehop_ctrl

# ---------------------------------------------------------------- clocks
# The reference: 250 MHz (specification), 4000 ps.
create_clock -name ref_clk -period 4000 [get_ports ref_clk]
# fb, the counter's output, clocks the logic's 8-bit Gray counter in its own domain. Its highest rate is the ring's
# highest reachable frequency (11.3 GHz, range_high at the fast corner) plus the 5 % divider margin of review R6,
# divided by the smallest N (12): 0.99 GHz, so a 1000 ps period at both corners.
create_clock -name fb_clk -period 1000 [get_ports fb]

# ---------------------------------------------------------------- derate (specification: 5 %, early and late)
# Cell and net delays, data and clock paths, at every corner: late paths 5 % slower, early paths 5 % faster.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---------------------------------------------------------------- the two clock domains
# fb -> ref: the Gray count is read on the falling reference edge through two falling-edge stages (review R8).
# A Gray read is off by at most one code if every bit arrives within one fb period: bound 1000 ps, no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
# rst_n is asynchronous: it clears every flop at once, the reference domain leaves it through a two-stage
# synchroniser, and the fb counter leaves it raw (fb may not run; the logic discards the first count window after
# a release). Bound: one fb period (1000 ps) from the port to every flop, so that the counter's flops leave the
# reset within one fb cycle of each other; no hold (removal) check.
set_max_delay 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- ports to and from the analog top
# While the loop is locked the counter's fb and ld edges lie within 200 ps of the rising reference edge: the logic
# bench's jitter_at_lock case moves them by up to 180 ps (3 sigma of 60 ps) and a hop by 25 to 30 ps (control
# logic page, early evidence). Below, W = 200 ps is that window; 50 ps is allowed for the setup or the
# clock-to-output of the analog top's transistor registers and latch (not measured).
set analog_in_drv BUFx2_ASAP7_75t_R
set_driving_cell -lib_cell $analog_in_drv [all_inputs]

# p[3:0] and code[3:0] leave on the falling reference edge; the DAC register takes code on ld's rising edge and the
# counter takes P one input period later (architecture, loop budget: hop alignment; review R3). ld can come W
# before the rising reference edge: they must arrive W + 50 = 250 ps before it. They must hold until ld at most
# W after that edge, plus 50 ps of the register's hold: -min -250.
set_output_delay -clock ref_clk -max 250 [get_ports {p[*] code[*]}]
set_output_delay -clock ref_clk -min -250 [get_ports {p[*] code[*]}]
# band, trim, pre, hold, pd: rising-edge registers read as levels by the ring, the DAC, the PFD, the filter, the
# counter (hold, registered at its own input edges) and the bias. The logic expects each change to act by the next
# rising reference edge, where the PFD takes ref and the counter's edge may come W early: W + 50 = 250 ps before
# it. pre must stay high through the reference edge that launches its fall (the PFD is still reset at that edge):
# -min 0.
set_output_delay -clock ref_clk -max 250 [get_ports {band[*] trim[*] pre hold pd}]
set_output_delay -clock ref_clk -min 0 [get_ports {band[*] trim[*] pre hold pd}]
# early: the PFD's sense latch samples UP on DN's rising edge (fb's edge), so it changes within W of the rising
# reference edge, plus 50 ps of the latch's clock-to-output: -max 250. It enters two synchronising stages (review
# R2): a change at the sampling edge is resolved by them, so no hold check.
set_input_delay -clock ref_clk -max 250 [get_ports early]
set_input_delay -clock ref_clk -min 0 [get_ports early]
set_false_path -hold -from [get_ports early]
# Load of each analog output: an allowance of 2 fF for the receiving gates and the wire to the analog top (not
# extracted).
set_load 2 [get_ports {p[*] code[*] band[*] trim[*] pre hold pd}]

# ---------------------------------------------------------------- ports to the tile (register bus, hop request)
# addr, wdata, we, hop_req, hop_ch are taken on the rising reference edge, rdata, locked and status are registered
# on it (control logic page, ports). The analog top sets no budget for them; the tile's bus is given half the
# period on each side: 2000 ps.
set tile_in [get_ports {addr[*] wdata[*] we hop_req hop_ch[*]}]
set tile_out [get_ports {rdata[*] locked status[*]}]
set_input_delay -clock ref_clk -max 2000 $tile_in
set_input_delay -clock ref_clk -min 0 $tile_in
set_output_delay -clock ref_clk -max 2000 $tile_out
set_output_delay -clock ref_clk -min 0 $tile_out
set_load 2 $tile_out
