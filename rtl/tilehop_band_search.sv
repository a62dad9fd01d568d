// tilehop_band_search: the band that holds both channels of the hop pair.
//
// Runs with pre high (PFD reset, vctrl tied to vpre, the window centre) from the start-up sequencer. Each trial:
// set band and channel (sel: 0 = lower channel at DAC code 0, 1 = upper channel at its code) with hold high; wait
// `settle` reference cycles when the band changed (the DAC's filtered bias line), 4 when only P and code changed;
// release hold; discard one window of 64 reference cycles (the counter restarts at a random phase); count fb over
// the next 64 (fb_cnt, read in fb's own domain); raise hold again. At the channel's own frequency the count is 64.
//
// 1. Binary search, MSB first, on the lower channel at code 0: keep a band bit while the count is at most 64
//    (the band's centre frequency is at or below the channel). Gives b, the highest such band.
// 2. Candidates b and b + 1 (b alone when b = 15): count the lower channel (code 0) and the upper channel (its code).
//    A candidate's score is the larger of |count - 64| of its two channels.
// 3. Pick the candidate with the smaller score (b on a tie): the one nearest the window centre. The band holds the
//    pair when the control window reaches its lower channel: the lower channel's count at code 0 lies within
//    64 - reach_up .. 64 + reach_dn. A count above 64 means the band runs fast at the centre and the loop must pull
//    vctrl down to the channel; reach_dn is how far (counts of 64) the window reaches below its centre and reach_up
//    above it (registers REACH_DOWN and REACH_UP, defaults 28 and 8). Either binds only at an end of the band range,
//    band 0 or band 15, where a refusal is the pair's failure (the control logic, Band search's reach).
//    Otherwise fail (band_fail: no band of the ring holds the channel). The upper channel's count is taken at the
//    DAC's uncalibrated trim, so it picks among the candidates but does not fail the search: calibration then brings
//    the upper code's step to the channel spacing, at the lower channel's control voltage (the DAC multiplies the
//    ring's own current), or flags cal_fail when the trim cannot reach it. A DAC whose gain is grossly off is thus
//    reported as cal_fail, at the block that is at fault, not as band_fail.
// 4. A band that holds the pair ends the search on a lower-channel load (design review L19): the chosen band, the
//    lower channel (its P, code 0) set with hold high for 4 cycles, then hold released for LOAD_CYC cycles so that
//    the counter makes its loads and the DAC's register takes code 0 (the last trial was an upper-channel count),
//    then hold raised and done. Start-up's CLOSE thus releases pre and hold with the DAC's register at code 0.
//    last_cnt then holds the chosen band's lower-channel count (register LASTCNT).
module tilehop_band_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,      // pulse
    input  logic       abort,      // level: back to idle at once (start-up left the band-search state)
    input  logic [7:0] fb_cnt,
    input  logic [9:0] settle,     // reference cycles after a band change
    input  logic [7:0] reach_dn,   // counts of 64 the window reaches below its centre (lower count above 64)
    input  logic [7:0] reach_up,   // and above it (lower count below 64)
    output logic [3:0] band,
    output logic       sel,
    output logic       hold,
    output logic       done,       // pulse, with fail
    output logic       fail,
    output logic [7:0] last_cnt
);
  localparam logic [7:0] WIN = 8'd64;
  localparam logic [9:0] LOAD_CYC = 10'd8;   // hold released after the pick: loads at the lower channel, code 0

  typedef enum logic [2:0] {IDLE, SETUP, SETTLE, DISCARD, COUNT, EVAL} st_t;
  st_t st;

  logic [1:0] phase;        // 0 binary search, 1 candidate b, 2 candidate b+1
  logic [2:0] bitpos;       // binary search: bit under trial (3..0)
  logic [3:0] base;         // b after the search
  logic [9:0] tmr;
  logic [7:0] c0;
  logic [7:0] score_a, err_lo, cnt_lo, lo_a;  // cnt_lo: this candidate's lower-channel count; lo_a: candidate b's
  logic       cand_hi;      // 0: lower channel of the candidate, 1: its upper channel
  logic       load;         // the final lower-channel load (step 4) is under way

  logic [7:0] cnt, err_last, s_pair;
  logic [3:0] b_keep;
  assign cnt      = fb_cnt - c0;
  assign err_last = (last_cnt >= WIN) ? last_cnt - WIN : WIN - last_cnt;
  assign s_pair   = (err_last > err_lo) ? err_last : err_lo;   // score of a candidate: the worse channel
  assign b_keep   = (last_cnt <= WIN) ? band : base;           // binary search: keep the bit under trial?

  // the window reaches a lower channel whose count at the centre is c: 64 - reach_up <= c <= 64 + reach_dn
  function automatic logic out_of_reach(input logic [7:0] c, input logic [7:0] dn, input logic [7:0] up);
    out_of_reach = ({1'b0, c} > {1'b0, WIN} + {1'b0, dn}) || ({1'b0, c} + {1'b0, up} < {1'b0, WIN});
  endfunction

  // the winner of the two candidates (phase 2, upper count just taken): b + 1 when its score is smaller
  logic       win_hi;
  logic [7:0] win_cnt;
  logic       win_fail;
  assign win_hi   = (s_pair < score_a);
  assign win_cnt  = win_hi ? cnt_lo : lo_a;
  assign win_fail = out_of_reach(win_cnt, reach_dn, reach_up);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= IDLE;
      phase    <= 2'd0;
      bitpos   <= 3'd3;
      base     <= 4'd0;
      band     <= 4'd8;
      sel      <= 1'b0;
      hold     <= 1'b1;
      done     <= 1'b0;
      fail     <= 1'b0;
      tmr      <= 10'd0;
      c0       <= 8'd0;
      score_a  <= 8'd0;
      err_lo   <= 8'd0;
      cnt_lo   <= 8'd0;
      lo_a     <= 8'd0;
      cand_hi  <= 1'b0;
      load     <= 1'b0;
      last_cnt <= 8'd0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        st   <= IDLE;
        hold <= 1'b1;
        load <= 1'b0;
      end else case (st)
        IDLE: begin
          hold <= 1'b1;
          if (start) begin
            phase   <= 2'd0;
            bitpos  <= 3'd3;
            base    <= 4'd0;
            band    <= 4'd8;
            sel     <= 1'b0;
            cand_hi <= 1'b0;
            load    <= 1'b0;
            fail    <= 1'b0;
            tmr     <= settle;
            st      <= SETTLE;
          end
        end
        SETUP: begin  // band and sel were set at the edge that entered SETUP; tmr holds the wait
          hold <= 1'b1;
          st   <= SETTLE;
        end
        SETTLE: begin
          hold <= 1'b1;
          if (tmr == 10'd0) begin
            hold <= 1'b0;
            tmr  <= load ? LOAD_CYC - 10'd1 : {2'd0, WIN} - 10'd1;
            st   <= DISCARD;
          end else begin
            tmr <= tmr - 10'd1;
          end
        end
        DISCARD: begin  // also the final load (load high): hold low for LOAD_CYC cycles, then done
          if (tmr == 10'd0 && load) begin
            hold <= 1'b1;
            load <= 1'b0;
            done <= 1'b1;
            st   <= IDLE;
          end else if (tmr == 10'd0) begin
            c0  <= fb_cnt;
            tmr <= {2'd0, WIN} - 10'd1;
            st  <= COUNT;
          end else begin
            tmr <= tmr - 10'd1;
          end
        end
        COUNT: begin
          if (tmr == 10'd0) begin
            hold     <= 1'b1;
            last_cnt <= cnt;
            st       <= EVAL;
          end else begin
            tmr <= tmr - 10'd1;
          end
        end
        EVAL: begin
          st <= SETUP;
          if (phase == 2'd0) begin
            // binary search on the lower channel at code 0
            base <= b_keep;
            if (bitpos == 3'd0) begin
              phase   <= 2'd1;
              band    <= b_keep;
              cand_hi <= 1'b0;
              sel     <= 1'b0;
              tmr     <= settle;
            end else begin
              bitpos <= bitpos - 3'd1;
              band   <= b_keep | (4'd1 << (bitpos - 3'd1));
              tmr    <= settle;
            end
          end else if (!cand_hi) begin
            err_lo  <= err_last;
            cnt_lo  <= last_cnt;
            cand_hi <= 1'b1;
            sel     <= 1'b1;
            tmr     <= 10'd4;
          end else begin
            cand_hi <= 1'b0;
            sel     <= 1'b0;
            if (phase == 2'd1 && base != 4'd15) begin
              score_a <= s_pair;
              lo_a    <= cnt_lo;
              phase   <= 2'd2;
              band    <= base + 4'd1;
              tmr     <= settle;
            end else begin
              // the pick: b alone (b = 15) or the nearer of b and b + 1; then the load, unless it fails
              if (phase == 2'd1) begin
                fail     <= out_of_reach(cnt_lo, reach_dn, reach_up);
                last_cnt <= cnt_lo;
              end else begin
                band     <= win_hi ? band : base;
                fail     <= win_fail;
                last_cnt <= win_cnt;
              end
              if ((phase == 2'd1) ? out_of_reach(cnt_lo, reach_dn, reach_up) : win_fail) begin
                done <= 1'b1;
                st   <= IDLE;
              end else begin
                load <= 1'b1;
                tmr  <= 10'd4;
              end
            end
          end
        end
        default: st <= IDLE;
      endcase
    end
  end
endmodule
