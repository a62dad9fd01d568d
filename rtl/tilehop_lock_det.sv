// tilehop_lock_det: fb counted in its own domain, lock by equal windows, loss of lock by signed slip.
//
// fb drives an 8-bit Gray counter (fb's own clock domain). The logic reads it on the falling reference edge,
// half a reference cycle away from where fb's edges sit at lock, through two falling-edge stages; a Gray count
// read while it changes is off by at most one. fb_cnt is that count in binary, in the reference domain.
//
// While en is high (loop closed): windows of 64 reference cycles; the raw lock flag rises after 4 windows in a
// row in which fb counted exactly 64. From then on every reference cycle adds (fb edges seen - 1) to a signed
// slip count; a net slip of +2 or -2 pulses lol and clears the lock flag (design review R8).
module tilehop_lock_det (
    input  logic              ref_clk,
    input  logic              rst_n,      // synchronised reset, reference domain
    input  logic              rst_fb_n,   // raw reset for the fb domain (fb may be stopped)
    input  logic              fb,
    input  logic              en,
    output logic [7:0]        fb_cnt,
    output logic              raw_lock,
    output logic              lol,
    output logic signed [5:0] slip
);
  localparam logic [7:0] WIN = 8'd64;

  // ---------------- fb domain: binary count and its registered Gray code
  logic [7:0] fb_bin, fb_gray;
  logic [7:0] fb_bin_nx;
  assign fb_bin_nx = fb_bin + 8'd1;
  always_ff @(posedge fb or negedge rst_fb_n) begin
    if (!rst_fb_n) begin
      fb_bin  <= 8'd0;
      fb_gray <= 8'd0;
    end else begin
      fb_bin  <= fb_bin_nx;
      fb_gray <= fb_bin_nx ^ (fb_bin_nx >> 1);
    end
  end

  // ---------------- read on the falling reference edge, two stages
  logic [7:0] g_s1, g_s2;
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      g_s1 <= 8'd0;
      g_s2 <= 8'd0;
    end else begin
      g_s1 <= fb_gray;
      g_s2 <= g_s1;
    end
  end

  for (genvar i = 0; i < 8; i++) begin : g_bin
    assign fb_cnt[i] = ^g_s2[7:i];
  end

  // ---------------- windows and slip, reference domain
  logic [5:0] wcnt;
  logic [7:0] w_start, fb_prev;
  logic [2:0] n_equal;
  logic [7:0] step;
  logic signed [5:0] slip_nx;
  assign step = fb_cnt - fb_prev;
  // a step above 3 cannot come from a loop near lock: it counts as 3 (the slip limit is met at once)
  assign slip_nx = slip + ((step > 8'd3) ? 6'sd2 : $signed({4'd0, step[1:0]}) - 6'sd1);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      wcnt     <= 6'd0;
      w_start  <= 8'd0;
      fb_prev  <= 8'd0;
      n_equal  <= 3'd0;
      raw_lock <= 1'b0;
      lol      <= 1'b0;
      slip     <= 6'sd0;
    end else begin
      fb_prev <= fb_cnt;
      lol     <= 1'b0;
      if (!en) begin
        wcnt     <= 6'd0;
        w_start  <= fb_cnt;
        n_equal  <= 3'd0;
        raw_lock <= 1'b0;
        slip     <= 6'sd0;
      end else if (!raw_lock) begin
        wcnt <= wcnt + 6'd1;
        if (wcnt == 6'd63) begin
          w_start <= fb_cnt;
          if (fb_cnt - w_start == WIN) begin
            if (n_equal == 3'd3) begin
              raw_lock <= 1'b1;
              slip     <= 6'sd0;
            end
            n_equal <= n_equal + 3'd1;
          end else begin
            n_equal <= 3'd0;
          end
        end
      end else begin
        if (slip_nx >= 6'sd2 || slip_nx <= -6'sd2) begin
          lol      <= 1'b1;
          raw_lock <= 1'b0;
          n_equal  <= 3'd0;
          wcnt     <= 6'd0;
          w_start  <= fb_cnt;
          slip     <= slip_nx;
        end else begin
          slip <= slip_nx;
        end
      end
    end
  end
endmodule
