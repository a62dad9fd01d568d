// tilehop_hop_seq: the divide ratio P and the DAC code, and the early evidence that follows each hop.
//
// The pair is channels ch_lo and ch_lo + 1 (channel c is 3.0 + 0.5 c GHz, N = 12 + 2c, P = 6 + c). sel picks
// the channel: 0 = lower (P = 6 + ch_lo, code 0), 1 = upper (P = 7 + ch_lo, code_hi). The channel step (2 fref)
// is a share 1 / P of the lower channel and the DAC's step a share of the ring's own current (the DAC multiplies
// it), so the upper code goes as 1 / P: code_hi is 3 for the pairs from 3.0 and 3.5 GHz (P 6, 7) and 2 from 4.0 GHz
// on (about 18 / P), which keeps every pair's calibrated trim inside its reach. sel is a register of the
// rising reference edge; p and code follow it on the falling reference edge, both in the same flop stage, so the
// counter takes its new P and the DAC its code on the same ld pulse (design review R3).
//
// Who moves sel: mode 0 (band search) follows force_sel; mode 1 (calibration) takes cal_go/cal_hi; mode 2
// (ready) takes hop_req/hop_ch, and refuses (refused pulse) a channel outside the pair. A hop is taken only
// while the sequencer is idle (GAP reference cycles after the last hop); a request that comes while it is busy
// waits, the latest one wins.
//
// Evidence: early_s is the PFD's early latch after two synchronising stages; it reaches this module three
// reference edges after its reference cycle. After a hop accepted at edge A (p and code change on the falling
// edge that follows, the counter takes them at the next ld) the new ratio's first fb period ends in cycle A+2.
// ev_cnt counts the early values of cycles A+6 .. A+13 (read at edges A+9 .. A+16, where since = LAT .. LAT+7,
// LAT = 8): the four periods right after the hop are left out, because there the phase step from the DAC's delay
// between ld and the ring's frequency step (a lag after an up hop, a lead after a down hop, as a low gain gives)
// outweighs a gain error of a few percent, whose phase error keeps growing for longer (design review R2, R3).
// ev_base is the count over the 8 cycles before the hop (no-hop baseline). ev_valid pulses when ev_cnt is
// complete, with ev_up the direction of that hop.
module tilehop_hop_seq (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [1:0] mode,       // 0 band search / hold at lower, 1 calibration, 2 ready
    input  logic [2:0] ch_lo,
    input  logic       force_sel,
    input  logic       cal_go,
    input  logic       cal_hi,
    input  logic       hop_req,
    input  logic [2:0] hop_ch,
    input  logic       early_s,
    output logic [3:0] p,
    output logic [3:0] code,
    output logic       sel,
    output logic       busy,       // a hop is in its GAP
    output logic       ev_busy,    // a hop's evidence window is still open
    output logic       hop_acc,    // pulse: a hop was taken at this edge
    output logic       ev_valid,
    output logic       ev_up,
    output logic [3:0] ev_cnt,
    output logic [3:0] ev_base,
    output logic       refused
);
  localparam logic [6:0] GAP = 7'd64;
  localparam logic [6:0] LAT = 7'd8;

  logic [6:0] since;          // reference edges since the last hop, saturating at GAP
  logic [7:0] hist;           // early_s of the last 8 edges
  logic       pend, pend_hi;  // a ready-mode request waiting for the sequencer
  logic       ev_open;
  logic [3:0] acc;
  logic [3:0] hist_cnt;

  always_comb begin
    hist_cnt = 4'd0;
    for (int i = 0; i < 8; i++) hist_cnt = hist_cnt + {3'd0, hist[i]};
  end

  assign busy    = (since < GAP);
  assign ev_busy = ev_open;

  // what the request asks for, and whether it is inside the pair
  logic req_in_pair, req_hi;
  assign req_hi      = (hop_ch == ch_lo + 3'd1);
  assign req_in_pair = (hop_ch == ch_lo) || req_hi;

  logic go, go_hi;
  always_comb begin
    go    = 1'b0;
    go_hi = sel;
    if (mode == 2'd1) begin
      go    = cal_go && !busy && (cal_hi != sel);
      go_hi = cal_hi;
    end else if (mode == 2'd2) begin
      go    = pend && !busy && (pend_hi != sel);
      go_hi = pend_hi;
    end
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      sel      <= 1'b0;
      since    <= GAP;
      hist     <= 8'd0;
      pend     <= 1'b0;
      pend_hi  <= 1'b0;
      ev_open  <= 1'b0;
      acc      <= 4'd0;
      ev_valid <= 1'b0;
      ev_up    <= 1'b0;
      ev_cnt   <= 4'd0;
      ev_base  <= 4'd0;
      hop_acc  <= 1'b0;
      refused  <= 1'b0;
    end else begin
      hist     <= {hist[6:0], early_s};
      ev_valid <= 1'b0;
      hop_acc  <= 1'b0;
      refused  <= 1'b0;
      if (since < GAP) since <= since + 7'd1;

      // ready-mode requests
      if (mode != 2'd2) begin
        pend <= 1'b0;
      end else if (hop_req) begin
        if (req_in_pair) begin
          pend    <= 1'b1;
          pend_hi <= req_hi;
        end else begin
          refused <= 1'b1;
        end
      end else if (go) begin
        pend <= 1'b0;
      end else if (pend && !busy && pend_hi == sel) begin
        pend <= 1'b0;  // already on the channel asked for: nothing to do
      end

      if (mode == 2'd0) begin
        sel     <= force_sel;
        ev_open <= 1'b0;
      end else if (go) begin
        sel     <= go_hi;
        since   <= 7'd0;
        hop_acc <= 1'b1;
        ev_open <= 1'b1;
        ev_up   <= go_hi;
        ev_base <= hist_cnt;
        acc     <= 4'd0;
      end else if (ev_open) begin
        if (since >= LAT && since < LAT + 7'd8) acc <= acc + {3'd0, early_s};
        if (since == LAT + 7'd7) begin
          ev_open  <= 1'b0;
          ev_valid <= 1'b1;
          ev_cnt   <= acc + {3'd0, early_s};
        end
      end
    end
  end

  // P and code on the falling reference edge
  logic [3:0] code_hi;
  assign code_hi = (ch_lo < 3'd2) ? 4'd3 : 4'd2;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      p    <= 4'd9;
      code <= 4'd0;
    end else begin
      p    <= 4'd6 + {1'b0, ch_lo} + {3'd0, sel};
      code <= sel ? code_hi : 4'd0;
    end
  end
endmodule
