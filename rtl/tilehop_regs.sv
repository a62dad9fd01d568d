// tilehop_regs: the register block. Writes on the rising reference edge while we is high; rdata is registered
// (it shows the register that addr named at the last rising edge).
//
//  addr  name       access  bits
//  0     CTRL       w       [0] restart (the start-up sequence from power-down), [2:1] calibration pairs a trial - 1
//                   r       [2:1] as written
//  1     PAIR       rw      [2:0] ch_lo, the lower channel of the hop pair (0..5; a larger value is taken as 5)
//  2     STATUS     r       status; a write clears the sticky bits written as 1 (bits 3, 4, 5, 7)
//  3     STATE      r       [3:0] start-up state
//  4     BAND       r       [3:0] band
//  5     TRIM       r       [5:0] trim
//  6     REACH_DOWN rw      band search: how far the window reaches below its centre, counts of 64 (default 28)
//  7     SETTLE     rw      settling wait after a band or trim change, units of 4 reference cycles (default 64)
//  8     BGTHR      rw      [3:0] background-trim threshold on |D| (default 1)
//  9     SLIP       r       signed slip count since lock
//  10    LASTD      r       last calibration decision D (signed)
//  11    LASTCNT    r       band search's last fb count (64 at the channel); after a search, the chosen band's
//                           lower-channel count
//  12    PCODE      r       [7:4] code, [3:0] P
//  13    REACH_UP   rw      band search: how far the window reaches above its centre, counts of 64 (default 8)
module tilehop_regs (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    // read-only values
    input  logic [7:0] status,
    input  logic [3:0] state,
    input  logic [3:0] band,
    input  logic [5:0] trim,
    input  logic [5:0] slip,
    input  logic [7:0] last_d,
    input  logic [7:0] last_cnt,
    input  logic [3:0] p,
    input  logic [3:0] code,
    // configuration
    output logic       restart,     // pulse
    output logic [7:0] clr,         // pulse: sticky status bits to clear
    output logic [2:0] ch_lo,
    output logic [1:0] reps_m1,
    output logic [7:0] reach_dn,
    output logic [7:0] reach_up,
    output logic [9:0] settle,
    output logic [3:0] bg_thr
);
  logic [7:0] settle_q;
  assign settle = {settle_q, 2'b00};

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      restart  <= 1'b0;
      clr      <= 8'd0;
      ch_lo    <= 3'd3;
      reps_m1  <= 2'd1;
      reach_dn <= 8'd28;
      reach_up <= 8'd8;
      settle_q <= 8'd64;
      bg_thr   <= 4'd1;
      rdata    <= 8'd0;
    end else begin
      restart <= 1'b0;
      clr     <= 8'd0;
      if (we) begin
        case (addr)
          4'd0: begin
            restart <= wdata[0];
            reps_m1 <= wdata[2:1];
          end
          4'd1: ch_lo <= (wdata[2:0] > 3'd5) ? 3'd5 : wdata[2:0];
          4'd2: clr <= wdata;
          4'd6: reach_dn <= wdata;
          4'd7: settle_q <= wdata;
          4'd8: bg_thr <= wdata[3:0];
          4'd13: reach_up <= wdata;
          default: ;
        endcase
      end
      case (addr)
        4'd0:    rdata <= {5'd0, reps_m1, 1'b0};
        4'd1:    rdata <= {5'd0, ch_lo};
        4'd2:    rdata <= status;
        4'd3:    rdata <= {4'd0, state};
        4'd4:    rdata <= {4'd0, band};
        4'd5:    rdata <= {2'd0, trim};
        4'd6:    rdata <= reach_dn;
        4'd7:    rdata <= settle_q;
        4'd8:    rdata <= {4'd0, bg_thr};
        4'd9:    rdata <= {{2{slip[5]}}, slip};
        4'd10:   rdata <= last_d;
        4'd11:   rdata <= last_cnt;
        4'd12:   rdata <= {code, p};
        4'd13:   rdata <= reach_up;
        default: rdata <= 8'd0;
      endcase
    end
  end
endmodule
