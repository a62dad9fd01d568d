// tilehop_startup: the start-up sequencer, its timers and the status bits.
//
//  state  name   outputs                         leaves                                  bound (reference cycles)
//  0      PD     pd, pre, hold                   after 16 cycles -> BIAS                 16 (its own wait)
//  1      BIAS   pre, hold (bias settles)        after 256 cycles -> BAND                256 (its own wait)
//  2      BAND   pre; band search drives hold,   search done -> CLOSE, or FAIL (band_fail) 16384: timeout, -> BIAS
//                band and channel
//  3      CLOSE  pre, hold, lower channel        after `settle` cycles -> LOCK, releasing  `settle` (its own wait)
//                                                pre and hold on the same reference edge
//  4      LOCK   loop closed, lock detector on   raw lock -> CAL                         4096: timeout, -> BAND
//  5      CAL    gain calibration hops           done -> READY, or FAIL (cal_fail);       65535: timeout, -> FAIL
//                                                loss of lock -> BAND
//  6      READY  locked; user hops; background   loss of lock, or background trim at an   none: the operating state,
//                trim                            end of its range (trim_end) -> BAND     watched by the lock detector
//  7      FAIL   band_fail: pre, hold;           restart only                            none: the end state
//                cal_fail: loop closed, not locked
//
// `locked` is high only in READY (design review S4: the raw lock flag stays inside; no calibration hop is made
// while locked is high). A restart (register CTRL) returns to PD from any state and clears every status bit.
//
// status: [0] locked, [1] cal_fail, [2] band_fail, [3] lol (loss of lock seen), [4] timeout, [5] hop_refused,
// [6] busy (start-up running), [7] trim_end (background trim met an end of its range). Bits 3, 4, 5 and 7 are
// sticky and cleared by a write to STATUS; bits 1 and 2 by a restart.
module tilehop_startup (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic [7:0] clr,
    input  logic [9:0] settle,
    input  logic       bs_done,
    input  logic       bs_fail,
    input  logic       bs_hold,
    input  logic       bs_sel,
    input  logic       gc_done,
    input  logic       gc_fail,
    input  logic       gc_trim_end,
    input  logic       raw_lock,
    input  logic       lol,
    input  logic       refused,
    output logic [3:0] state,
    output logic       pd,
    output logic       pre,
    output logic       hold,
    output logic       locked,
    output logic [1:0] hop_mode,
    output logic       force_sel,
    output logic       lock_en,
    output logic       bs_start,
    output logic       bs_abort,
    output logic       gc_start,
    output logic       gc_abort,
    output logic       bg,
    output logic [7:0] status
);
  localparam logic [3:0] PD = 4'd0, BIAS = 4'd1, BAND = 4'd2, CLOSE = 4'd3, LOCK = 4'd4, CAL = 4'd5,
                         READY = 4'd6, FAIL = 4'd7;
  localparam logic [15:0] T_PD = 16'd15, T_BIAS = 16'd255, T_BAND = 16'd16383, T_LOCK = 16'd4095,
                          T_CAL = 16'd65535;

  logic unused_clr;
  assign unused_clr = ^{clr[6], clr[2:0]};   // bits without a sticky status bit behind them

  logic [15:0] tmr;
  logic cal_fail, band_fail, lol_seen, timeout, refused_seen, trim_end;
  logic [3:0] nxt;
  logic       to;   // this edge is a time-out

  always_comb begin
    nxt = state;
    to  = 1'b0;
    case (state)
      PD:    if (tmr == T_PD) nxt = BIAS;
      BIAS:  if (tmr == T_BIAS) nxt = BAND;
      BAND: begin
        if (bs_done) nxt = bs_fail ? FAIL : CLOSE;
        else if (tmr == T_BAND) begin
          nxt = BIAS;
          to  = 1'b1;
        end
      end
      CLOSE: if (tmr == {6'd0, settle}) nxt = LOCK;
      LOCK: begin
        if (raw_lock) nxt = CAL;
        else if (tmr == T_LOCK) begin
          nxt = BAND;
          to  = 1'b1;
        end
      end
      CAL: begin
        if (lol) nxt = BAND;
        else if (gc_done) nxt = gc_fail ? FAIL : READY;
        else if (tmr == T_CAL) begin
          nxt = FAIL;
          to  = 1'b1;
        end
      end
      // trim_end: the DAC's gain has drifted past the trim's reach in this band (the tile warmed or cooled since
      // start-up, second design review S2): band search and calibration again, at the present temperature
      READY: if (lol || gc_trim_end) nxt = BAND;
      FAIL:  nxt = FAIL;
      default: nxt = PD;
    endcase
    if (restart) nxt = PD;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= PD;
      tmr          <= 16'd0;
      pd           <= 1'b1;
      pre          <= 1'b1;
      hold         <= 1'b1;
      locked       <= 1'b0;
      bs_start     <= 1'b0;
      gc_start     <= 1'b0;
      cal_fail     <= 1'b0;
      band_fail    <= 1'b0;
      lol_seen     <= 1'b0;
      timeout      <= 1'b0;
      refused_seen <= 1'b0;
      trim_end     <= 1'b0;
    end else begin
      state    <= nxt;
      tmr      <= (nxt != state || restart) ? 16'd0 : ((tmr == 16'hffff) ? tmr : tmr + 16'd1);
      bs_start <= (nxt == BAND) && (state != BAND || restart);
      gc_start <= (nxt == CAL) && (state != CAL);

      // outputs of the next state, registered: they change on the reference edge that enters it
      pd     <= (nxt == PD);
      locked <= (nxt == READY);
      case (nxt)
        PD, BIAS, CLOSE: begin pre <= 1'b1; hold <= 1'b1; end
        BAND:            begin pre <= 1'b1; hold <= (state == BAND) ? bs_hold : 1'b1; end
        LOCK, CAL, READY: begin pre <= 1'b0; hold <= 1'b0; end
        default: begin  // FAIL
          pre  <= band_fail || (state == BAND);
          hold <= band_fail || (state == BAND);
        end
      endcase

      // status
      if (state == BAND && bs_done && bs_fail) band_fail <= 1'b1;
      if (state == CAL && gc_done && gc_fail && !lol) cal_fail <= 1'b1;
      if (lol && (state == CAL || state == READY)) lol_seen <= 1'b1;
      else if (clr[3]) lol_seen <= 1'b0;
      if (to) timeout <= 1'b1;
      else if (clr[4]) timeout <= 1'b0;
      if (refused) refused_seen <= 1'b1;
      else if (clr[5]) refused_seen <= 1'b0;
      if (gc_trim_end) trim_end <= 1'b1;
      else if (clr[7]) trim_end <= 1'b0;
      if (restart) begin
        band_fail    <= 1'b0;
        cal_fail     <= 1'b0;
        lol_seen     <= 1'b0;
        timeout      <= 1'b0;
        refused_seen <= 1'b0;
        trim_end     <= 1'b0;
      end
    end
  end

  assign status    = {trim_end, (state != READY && state != FAIL), refused_seen, timeout, lol_seen, band_fail,
                      cal_fail, locked};
  assign hop_mode  = (state == CAL) ? 2'd1 : (state == READY) ? 2'd2 : 2'd0;
  assign force_sel = (state == BAND) ? bs_sel : 1'b0;
  assign lock_en   = (state == LOCK) || (state == CAL) || (state == READY);
  assign bs_abort  = (state != BAND);
  assign gc_abort  = (state != CAL);
  assign bg        = (state == READY);
endmodule
