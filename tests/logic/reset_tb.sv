// Reset test of tilehop_ctrl in Icarus: every input but the clock and the reset is driven to X, the reset is
// applied and released, and every output bit is read for X or Z: during the reset, just after its release, and
// after 20 reference cycles with the inputs at rest. Prints `reset_unknowns = N` (bits found X or Z, each bit
// counted once) and `reset_checks = M` (bits read), then `reset test finished`.
`timescale 1ns / 1ps
module reset_tb;
  logic       ref_clk = 1'b0;
  logic       rst_n;
  logic       fb, early, we, hop_req;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [2:0] hop_ch;
  wire  [7:0] rdata, status;
  wire  [3:0] band, code, p;
  wire  [5:0] trim;
  wire        pre, hold, pd, locked;

  tilehop_ctrl dut (
      .ref_clk(ref_clk), .rst_n(rst_n), .fb(fb), .early(early), .addr(addr), .wdata(wdata), .we(we),
      .hop_req(hop_req), .hop_ch(hop_ch), .rdata(rdata), .band(band), .code(code), .trim(trim), .p(p),
      .pre(pre), .hold(hold), .pd(pd), .locked(locked), .status(status));

  always #2 ref_clk = ~ref_clk;   // 250 MHz

  wire [37:0] outs = {rdata, band, code, trim, p, pre, hold, pd, locked, status};
  logic [37:0] bad;
  integer checks, n;

  task automatic look;
    for (int i = 0; i < 38; i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) bad[i] = 1'b1;
    end
    checks = checks + 38;
  endtask

  initial begin
    bad = '0;
    checks = 0;
    rst_n = 1'bx;             // power-up: the reset itself unknown before it is applied
    {fb, early, we, hop_req} = 4'bxxxx;
    addr = 'x;
    wdata = 'x;
    hop_ch = 'x;
    #1.3 rst_n = 1'b0;        // apply the reset between clock edges
    #0.1 look();              // asynchronous: every output is known at once
    repeat (5) @(posedge ref_clk);
    #0.5 look();
    @(negedge ref_clk);
    rst_n = 1'b1;             // release, inputs still unknown
    #0.1 look();
    // inputs at rest, as the tile gives them before it runs
    {fb, early, we, hop_req} = 4'b0000;
    addr = 4'd0;
    wdata = 8'd0;
    hop_ch = 3'd0;
    repeat (20) @(posedge ref_clk);
    #0.5 look();
    n = 0;
    for (int i = 0; i < 38; i++) if (bad[i]) n = n + 1;
    for (int i = 0; i < 38; i++) if (bad[i]) $display("# unknown output bit %0d", i);
    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", n);
    $display("reset test finished");
    $finish;
  end
endmodule
