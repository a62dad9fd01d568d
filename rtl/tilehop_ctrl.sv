// tilehop_ctrl: the tile's control logic, one clock (the 250 MHz reference).
//
// The reference clock's port is ref_clk: `ref` is a SystemVerilog keyword. Every flop has an asynchronous
// active-low reset. rst_n resets the fb-domain counter directly (fb may not run) and the reference domain through
// a two-stage synchroniser (asserted at once, released on a rising reference edge).
//
// Submodules: regs (register block), startup (sequencer, timers, status), band_search, gain_cal, lock_det,
// hop_seq. early is synchronised here in two rising-edge stages before any use (design review R2).
module tilehop_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       early,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    input  logic       hop_req,
    input  logic [2:0] hop_ch,
    output logic [7:0] rdata,
    output logic [3:0] band,
    output logic [3:0] code,
    output logic [5:0] trim,
    output logic [3:0] p,
    output logic       pre,
    output logic       hold,
    output logic       pd,
    output logic       locked,
    output logic [7:0] status
);
  // ---------------- reset synchroniser and early synchroniser
  logic [1:0] rst_q;
  logic       rst_s_n;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};
  end
  assign rst_s_n = rst_q[1];

  logic [1:0] early_q;
  always_ff @(posedge ref_clk or negedge rst_s_n) begin
    if (!rst_s_n) early_q <= 2'b00;
    else          early_q <= {early_q[0], early};
  end

  // ---------------- wires between the blocks
  logic       restart;
  logic [7:0] clr, reach_dn, reach_up, last_d, last_cnt, fb_cnt;
  logic [2:0] ch_lo;
  logic [1:0] reps_m1, hop_mode;
  logic [9:0] settle;
  logic [3:0] bg_thr, state;
  logic       bs_start, bs_abort, bs_done, bs_fail, bs_hold, bs_sel;
  logic       gc_start, gc_abort, gc_done, gc_fail, gc_trim_end, bg;
  logic       cal_go, cal_hi;
  logic       lock_en, raw_lock, lol;
  logic signed [5:0] slip;
  logic       force_sel, sel, busy, ev_busy, hop_acc, ev_valid, ev_up, refused;
  logic [3:0] ev_cnt, ev_base;

  tilehop_regs u_regs (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .addr(addr), .wdata(wdata), .we(we), .rdata(rdata),
      .status(status), .state(state), .band(band), .trim(trim), .slip(slip), .last_d(last_d),
      .last_cnt(last_cnt), .p(p), .code(code),
      .restart(restart), .clr(clr), .ch_lo(ch_lo), .reps_m1(reps_m1), .reach_dn(reach_dn), .reach_up(reach_up),
      .settle(settle),
      .bg_thr(bg_thr));

  tilehop_startup u_startup (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .restart(restart), .clr(clr), .settle(settle),
      .bs_done(bs_done), .bs_fail(bs_fail), .bs_hold(bs_hold), .bs_sel(bs_sel),
      .gc_done(gc_done), .gc_fail(gc_fail), .gc_trim_end(gc_trim_end),
      .raw_lock(raw_lock), .lol(lol), .refused(refused),
      .state(state), .pd(pd), .pre(pre), .hold(hold), .locked(locked), .hop_mode(hop_mode),
      .force_sel(force_sel), .lock_en(lock_en), .bs_start(bs_start), .bs_abort(bs_abort),
      .gc_start(gc_start), .gc_abort(gc_abort), .bg(bg), .status(status));

  tilehop_band_search u_band (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .start(bs_start), .abort(bs_abort), .fb_cnt(fb_cnt),
      .settle(settle), .reach_dn(reach_dn), .reach_up(reach_up), .band(band), .sel(bs_sel), .hold(bs_hold),
      .done(bs_done), .fail(bs_fail), .last_cnt(last_cnt));

  tilehop_gain_cal u_cal (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .start(gc_start), .abort(gc_abort), .bg(bg), .sel(sel), .code(code),
      .busy(busy), .ev_busy(ev_busy), .hop_acc(hop_acc), .ev_valid(ev_valid), .ev_up(ev_up), .ev_cnt(ev_cnt),
      .ev_base(ev_base), .settle(settle), .reps_m1(reps_m1), .bg_thr(bg_thr), .trim(trim), .cal_go(cal_go),
      .cal_hi(cal_hi), .done(gc_done), .fail(gc_fail), .trim_end(gc_trim_end), .last_d(last_d));

  tilehop_lock_det u_lock (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .rst_fb_n(rst_n), .fb(fb), .en(lock_en), .fb_cnt(fb_cnt),
      .raw_lock(raw_lock), .lol(lol), .slip(slip));

  tilehop_hop_seq u_hop (
      .ref_clk(ref_clk), .rst_n(rst_s_n), .mode(hop_mode), .ch_lo(ch_lo), .force_sel(force_sel),
      .cal_go(cal_go), .cal_hi(cal_hi), .hop_req(hop_req), .hop_ch(hop_ch), .early_s(early_q[1]),
      .p(p), .code(code), .sel(sel), .busy(busy), .ev_busy(ev_busy), .hop_acc(hop_acc), .ev_valid(ev_valid),
      .ev_up(ev_up), .ev_cnt(ev_cnt), .ev_base(ev_base), .refused(refused));
endmodule
