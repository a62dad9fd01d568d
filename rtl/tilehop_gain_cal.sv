// tilehop_gain_cal: the DAC's gain trim, by start-up calibration and then in the background.
//
// Evidence (design review R2): the hop sequencer counts the synchronised early latch over the 8 reference cycles
// after a hop (ev_cnt) and over the 8 cycles before it (ev_base, the no-hop baseline). After an up hop,
// u = ev_cnt - ev_base above zero says fb lags: the DAC step was too small. After a down hop, d = ev_cnt - ev_base
// above zero says the frequency fell too far: the DAC step was too large. D = u - d > 0: gain low, trim up;
// D < 0: gain high, trim down.
// The early latch can sit at one value through a hop: when the loop's static phase leaves it at 0 before an up hop
// (fb ahead), a step that is too large leaves it at 0 as well; likewise at 1 before a down hop. The baselines say
// which side is blind: "gain high" can show only as far as base_up + (8 - base_dn), "gain low" as far as
// (8 - base_up) + base_dn. D = 0 with base_up below base_dn means only "gain low" could have shown, and it did
// not: the gain is high (and the reverse). The decision of a trial is therefore
//   +1 (gain low)  when D > 0, or D = 0 and base_up > base_dn;
//   -1 (gain high) when D < 0, or D = 0 and base_up < base_dn;
//    0 (balanced)  when D = 0 and the baselines are equal.
//
// Start-up calibration (start pulse, loop closed and locked at the lower channel, code 0): each trial sets trim
// while the code is 0, waits `settle` reference cycles (the DAC's filtered bias line), then makes `reps` pairs of
// hops up and down, each hop waiting for the sequencer's gap, and sums D over them.
//   SAR, MSB first: trial = t | bit; keep the bit unless the decision is -1.
//   Check: at min(t+2, 63) the decision must not be +1, else t moves there and the check repeats; at max(t-2, 0)
//   it must not be -1, else t moves there and the check repeats. A check at 63 deciding +1 or at 0 deciding -1
//   (the trim at its end with the sign unchanged) ends with fail; so do more than 15 check moves. Then t is set,
//   settled, done.
// Background (bg high, ready): a hop's evidence counts when the trim had settled before the hop; when an up
// hop's and a down hop's evidence were both made at the present trim, D = u - d: above bg_thr moves trim up by
// one, below -bg_thr down by one; D = 0 with unequal baselines moves it by the decision above; otherwise it holds
// (balanced); either way both are cleared. A move waits until the DAC code
// is 0 and no evidence window is open (design review S5); at an end of the range it sets trim_end instead.
module tilehop_gain_cal (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,     // level: the search goes back to idle at once
    input  logic             bg,
    input  logic             sel,
    input  logic [3:0]       code,
    input  logic             busy,
    input  logic             ev_busy,
    input  logic             hop_acc,
    input  logic             ev_valid,
    input  logic             ev_up,
    input  logic [3:0]       ev_cnt,
    input  logic [3:0]       ev_base,
    input  logic [9:0]       settle,
    input  logic [1:0]       reps_m1,   // pairs a trial, minus one
    input  logic [3:0]       bg_thr,
    output logic [5:0]       trim,
    output logic             cal_go,
    output logic             cal_hi,
    output logic             done,      // pulse, with fail
    output logic             fail,
    output logic             trim_end,  // pulse
    output logic signed [7:0] last_d
);
  typedef enum logic [3:0] {IDLE, SET, WAIT_TRIM, UP, EV_UP, GAP_UP, DN, EV_DN, GAP_DN, DECIDE, FINAL, FINAL_WAIT} st_t;
  st_t st;

  typedef enum logic [1:0] {PH_SAR, PH_CHK_HI, PH_CHK_LO} ph_t;
  ph_t ph;

  logic [5:0] t, trial;
  logic [2:0] bitpos;
  logic [3:0] nchk;
  logic [1:0] npair;
  logic [9:0] tmr;
  logic signed [7:0] dsum;
  logic [6:0] bsum_up, bsum_dn;    // baselines of a trial's up and down hops, summed
  logic signed [1:0] dec;          // the trial's decision: +1 gain low, -1 gain high, 0 balanced

  logic signed [4:0] ev_diff;
  assign ev_diff = $signed({1'b0, ev_cnt}) - $signed({1'b0, ev_base});

  logic [5:0] t_dn2, t_keep;
  assign t_dn2  = (t <= 6'd2) ? 6'd0 : t - 6'd2;
  always_comb begin
    if (dsum > 8'sd0)            dec = 2'sd1;
    else if (dsum < 8'sd0)       dec = -2'sd1;
    else if (bsum_up > bsum_dn)  dec = 2'sd1;
    else if (bsum_up < bsum_dn)  dec = -2'sd1;
    else                         dec = 2'sd0;
  end
  assign t_keep = (dec != -2'sd1) ? trial : t;   // SAR: keep the bit under trial unless the gain is high

  // background
  logic settled, hop_ok, vu, vd;
  logic [9:0] btmr;
  logic signed [4:0] bu, bd;
  logic [3:0] bbu, bbd;            // the baselines of the kept up and down hops
  logic signed [5:0] bdiff;
  logic [1:0] pend;   // 01 up, 10 down
  assign bdiff = $signed({bu[4], bu}) - $signed({bd[4], bd});

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      st       <= IDLE;
      ph       <= PH_SAR;
      t        <= 6'd32;
      trial    <= 6'd32;
      trim     <= 6'd32;
      bitpos   <= 3'd5;
      nchk     <= 4'd0;
      npair    <= 2'd0;
      tmr      <= 10'd0;
      dsum     <= 8'sd0;
      bsum_up  <= 7'd0;
      bsum_dn  <= 7'd0;
      bbu      <= 4'd0;
      bbd      <= 4'd0;
      cal_go   <= 1'b0;
      cal_hi   <= 1'b0;
      done     <= 1'b0;
      fail     <= 1'b0;
      trim_end <= 1'b0;
      last_d   <= 8'sd0;
      settled  <= 1'b0;
      btmr     <= 10'd0;
      hop_ok   <= 1'b0;
      vu       <= 1'b0;
      vd       <= 1'b0;
      bu       <= 5'sd0;
      bd       <= 5'sd0;
      pend     <= 2'b00;
    end else begin
      done     <= 1'b0;
      trim_end <= 1'b0;
      if (abort) begin
        st     <= IDLE;
        cal_go <= 1'b0;
      end else case (st)
        IDLE: begin
          cal_go <= 1'b0;
          if (start) begin
            fail   <= 1'b0;
            ph     <= PH_SAR;
            bitpos <= 3'd5;
            t      <= 6'd0;
            trial  <= 6'd32;
            nchk   <= 4'd0;
            st     <= SET;
          end
        end
        SET: begin
          if (!sel && code == 4'd0) begin   // trim moves only at code 0
            trim  <= trial;
            tmr   <= settle;
            dsum  <= 8'sd0;
            bsum_up <= 7'd0;
            bsum_dn <= 7'd0;
            npair <= 2'd0;
            st    <= WAIT_TRIM;
          end
        end
        WAIT_TRIM: begin
          if (tmr == 10'd0) st <= UP;
          else tmr <= tmr - 10'd1;
        end
        UP: begin
          cal_go <= 1'b1;
          cal_hi <= 1'b1;
          if (hop_acc) begin
            cal_go <= 1'b0;
            st     <= EV_UP;
          end
        end
        EV_UP: if (ev_valid) begin
          dsum    <= dsum + 8'(ev_diff);
          bsum_up <= bsum_up + {3'd0, ev_base};
          st   <= GAP_UP;
        end
        GAP_UP: if (!busy) st <= DN;
        DN: begin
          cal_go <= 1'b1;
          cal_hi <= 1'b0;
          if (hop_acc) begin
            cal_go <= 1'b0;
            st     <= EV_DN;
          end
        end
        EV_DN: if (ev_valid) begin
          dsum    <= dsum - 8'(ev_diff);
          bsum_dn <= bsum_dn + {3'd0, ev_base};
          st   <= GAP_DN;
        end
        GAP_DN: if (!busy) begin
          if (npair == reps_m1) st <= DECIDE;
          else begin
            npair <= npair + 2'd1;
            st    <= UP;
          end
        end
        DECIDE: begin
          last_d <= dsum;
          st     <= SET;
          case (ph)
            PH_SAR: begin
              t <= t_keep;
              if (bitpos == 3'd0) begin
                ph    <= PH_CHK_HI;
                trial <= (t_keep >= 6'd61) ? 6'd63 : t_keep + 6'd2;
              end else begin
                bitpos <= bitpos - 3'd1;
                trial  <= t_keep | (6'd1 << (bitpos - 3'd1));
              end
            end
            PH_CHK_HI: begin
              if (dec == 2'sd1) begin
                if (trial == 6'd63 || nchk == 4'd15) begin
                  fail <= 1'b1;
                  st   <= FINAL;
                end else begin
                  t     <= trial;
                  nchk  <= nchk + 4'd1;
                  trial <= (trial >= 6'd61) ? 6'd63 : trial + 6'd2;
                end
              end else begin
                ph    <= PH_CHK_LO;
                trial <= t_dn2;
              end
            end
            default: begin  // PH_CHK_LO
              if (dec == -2'sd1) begin
                if (trial == 6'd0 || nchk == 4'd15) begin
                  fail <= 1'b1;
                  st   <= FINAL;
                end else begin
                  t     <= trial;
                  nchk  <= nchk + 4'd1;
                  trial <= (trial <= 6'd2) ? 6'd0 : trial - 6'd2;
                end
              end else begin
                trial <= t;
                st    <= FINAL;
              end
            end
          endcase
        end
        FINAL: begin
          // the calibrated trim, settled at code 0; on fail the trim stays where the search ended
          if (!sel && code == 4'd0) begin
            if (fail) begin
              done <= 1'b1;
              st   <= IDLE;
            end else begin
              trim <= t;
              tmr  <= settle;
              st   <= FINAL_WAIT;
            end
          end
        end
        FINAL_WAIT: begin
          if (tmr == 10'd0) begin
            done <= 1'b1;
            st   <= IDLE;
          end else tmr <= tmr - 10'd1;
        end
        default: st <= IDLE;
      endcase

      // ---------------- background trim
      if (!bg) begin
        settled <= 1'b0;
        btmr    <= settle;
        vu      <= 1'b0;
        vd      <= 1'b0;
        pend    <= 2'b00;
        hop_ok  <= 1'b0;
      end else begin
        if (!settled) begin
          if (btmr == 10'd0) settled <= 1'b1;
          else btmr <= btmr - 10'd1;
        end
        if (hop_acc) hop_ok <= settled;
        if (ev_valid && hop_ok) begin
          if (ev_up) begin
            bu  <= ev_diff;
            bbu <= ev_base;
            vu  <= 1'b1;
          end else begin
            bd  <= ev_diff;
            bbd <= ev_base;
            vd  <= 1'b1;
          end
        end
        if (vu && vd) begin
          vu     <= 1'b0;
          vd     <= 1'b0;
          last_d <= 8'(bdiff);
          if (bdiff > $signed({2'b00, bg_thr})) pend <= 2'b01;
          else if (bdiff < -$signed({2'b00, bg_thr})) pend <= 2'b10;
          else if (bdiff == 6'sd0 && bbu > bbd) pend <= 2'b01;   // only "gain high" could show, and did not
          else if (bdiff == 6'sd0 && bbu < bbd) pend <= 2'b10;   // only "gain low" could show, and did not
        end
        if (pend != 2'b00 && !sel && code == 4'd0 && !ev_busy) begin
          pend <= 2'b00;
          if (pend == 2'b01 && trim == 6'd63) trim_end <= 1'b1;
          else if (pend == 2'b10 && trim == 6'd0) trim_end <= 1'b1;
          else begin
            trim    <= (pend == 2'b01) ? trim + 6'd1 : trim - 6'd1;
            settled <= 1'b0;
            btmr    <= settle;
            vu      <= 1'b0;
            vd      <= 1'b0;
            hop_ok  <= 1'b0;
          end
        end
      end
    end
  end
endmodule
