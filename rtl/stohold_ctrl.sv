// Stohold controller

`include "stohold_gain_code.sv"

module stohold_ctrl #(
  parameter real BAND_STEP = 1.09,
  parameter int  WINDOW = 32,
  parameter int  GAIN_CONSTANT = 119
) (
  input  logic       clk_ref,
  input  logic       clk_fb,
  input  logic       rst_n,
  input  logic [4:0] n,
  input  logic [1:0] pre,
  output logic [2:0] band,
  output logic [4:0] icp,
  output logic       psel,
  output logic       ring_en,
  output logic       kick,
  output logic       pfd_en,
  output logic       comp_en,
  output logic       ota_en,
  output logic       lim,
  output logic       comp_rst,
  output logic       vc_rst,
  output logic       lock,
  output logic       holdover,
  output logic       cal_fail
);

  // Keep a band bit while the count is at most W sqrt(s), so the search ends on the nearest band.
  localparam int KEEP_MAX = int'($floor(WINDOW * $sqrt(BAND_STEP)));
  localparam int CAL_TOLERANCE = int'($ceil(WINDOW * ($sqrt(BAND_STEP) - 1.0))) + 1;
  localparam int START_SETTLE = 8;
  localparam int BAND_SETTLE = 3;
  localparam int RESTART_OFF = 2;
  localparam int LOCK_WINDOWS = 16;
  localparam int MISS_LIMIT = 2;
  localparam int HIGH_SETTLE = 25;
  localparam int LOW_SETTLE = 3;

  typedef enum logic [3:0] {
    START, KICK, SETTLE, SEARCH, RESTART, GAIN, CODE, ACQUIRE, LOCKED, HOLD, RELOCK, TIMEOUT, FAIL
  } state_t;

  // Reset release per clock
  logic [1:0] ref_reset_sync, fb_reset_sync;
  logic       ref_rst_n, fb_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(negedge clk_fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign fb_rst_n  = fb_reset_sync[1];

  // Reference edges, counted in two-bit Gray code
  logic [1:0] ref_gray;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) ref_gray <= '0;
    else            ref_gray <= {ref_gray[0], ~ref_gray[1]};

  // Divided-clock domain, on fb's falling edge
  logic [1:0] lock_sync, ack_sync, pfd_sync;
  logic       lock_q, ack_q, pfd_en_q;
  logic [1:0] ref_meta, ref_last;
  logic       hold;
  logic [5:0] good_edges;
  logic [7:0] fb_count, fb_gray;
  logic [1:0] misses, empties;
  logic       armed, ref_edge_seen, ref_absent, ref_gone, ref_lost;

  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      ref_meta    <= '0;
      ref_last    <= '0;
      lock_sync   <= '0;
      ack_sync    <= '0;
      pfd_sync    <= '0;
    end else begin
      ref_meta    <= ref_gray;
      ref_last    <= ref_meta;
      lock_sync   <= {lock_sync[0], lock_q};
      ack_sync    <= {ack_sync[0], ack_q};
      pfd_sync    <= {pfd_sync[0], pfd_en_q};
    end

  // An odd number of reference edges since the last fb falling edge
  assign ref_edge_seen = ^{ref_meta, ref_last};

  // Count fb falling edges since the last registered reference edge
  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n)          misses <= '0;
    else if (ref_edge_seen) misses <= '0;
    else if (!ref_absent)   misses <= misses + 2'd1;

  assign ref_absent = !ref_edge_seen && misses == 2'(MISS_LIMIT - 1);

  // Count fb falling edges in a row that bring no reference edge at all
  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n)                empties <= '0;
    else if (ref_meta != ref_last) empties <= '0;
    else if (!ref_gone)           empties <= empties + 2'd1;

  assign ref_gone = ref_meta == ref_last && empties == 2'(MISS_LIMIT - 1);

  // Pick the missing-edge rule
  // In lock the live count is compared at each fb falling edge, which fb's
  // 40 to 60 % duty keeps clear of the reference edge, so one missing edge
  // is caught. Out of lock fb runs in any phase and up to some 20 % off the
  // reference, so only the registered count is used, and the reference is
  // lost when two fb falling edges in a row bring none of its edges, which
  // fb between a third of and twice the reference frequency never gives.
  // Edges are counted, not toggled, because fb's falling edge can land on a
  // reference edge in acquisition, and a toggle then reads no edge followed
  // by two edges as none, and takes a running reference as lost. Holdover is
  // still left on odd counts alone, so a reference at twice its frequency is
  // never taken back.
  assign armed    = pfd_sync[1] & ~ack_sync[1];
  assign ref_lost = lock_sync[1] ? ref_gray == ref_meta : ref_gone;

  // Enter holdover on a lost reference, leave it after W reference edges
  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      hold       <= 1'b0;
      good_edges <= '0;
    end else if (!hold) begin
      good_edges <= '0;
      if (armed && ref_lost) hold <= 1'b1;
    end else if (ref_absent) begin
      good_edges <= '0;
    end else if (ref_edge_seen) begin
      if (good_edges != 6'(WINDOW - 1)) good_edges <= good_edges + 6'd1;
      else if (ack_sync[1])             hold <= 1'b0;
    end

  // Count fb edges in Gray code for the reference domain
  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 8'd1;
      fb_gray  <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
    end

  // Prescaler domain, on both edges of pre[1]
  logic [1:0] pre_reset_sync;
  logic       pre_rst_n;
  logic [8:0] quads, rise_gray, fall_gray;

  always_ff @(posedge pre[1] or negedge rst_n)
    if (!rst_n) pre_reset_sync <= '0;
    else        pre_reset_sync <= {pre_reset_sync[0], 1'b1};

  assign pre_rst_n = pre_reset_sync[1];

  // Count rises of pre[1] in Gray code, and copy the count at each fall
  always_ff @(posedge pre[1] or negedge pre_rst_n)
    if (!pre_rst_n) begin
      quads     <= '0;
      rise_gray <= '0;
    end else begin
      quads     <= quads + 9'd1;
      rise_gray <= (quads + 9'd1) ^ ((quads + 9'd1) >> 1);
    end

  always_ff @(negedge pre[1] or negedge pre_rst_n)
    if (!pre_rst_n) fall_gray <= '0;
    else            fall_gray <= rise_gray;

  // Reference domain
  logic [7:0] gray_meta, gray_sync, fb_now, fb_start, count;
  logic [1:0] hold_sync, pre_meta, pre_sync;
  logic [8:0] rise_meta, rise_sync, fall_meta, fall_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      hold_sync <= '0;
      pre_meta  <= '0;
      pre_sync  <= '0;
      rise_meta <= '0;
      rise_sync <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      hold_sync <= {hold_sync[0], hold};
      pre_meta  <= pre;
      pre_sync  <= pre_meta;
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
    end

  always_comb
    for (int i = 0; i < 8; i++) fb_now[i] = ^(gray_sync >> i);

  assign count = fb_now - fb_start;

  // Ring periods counted through the prescaler
  // The prescaler steps 00, 01, 11, 10 once a ring period, so its state gives
  // the ring periods within each count of pre[1]. The rise count is read
  // while pre[1] is low and the copy made at the fall while it is high, so
  // the count read last changed at least two ring periods before the state
  // that selects it. Its next change comes on the very edge of pre[1] that
  // ends the state read, through the clock tree and a flip-flop, so it
  // reaches its synchroniser after that edge reaches the state's.
  logic [8:0]  quads_gray, quads_now;
  logic [1:0]  step_now;
  logic [10:0] ring_now, ring_start, ring_count;

  assign quads_gray = pre_sync[1] ? fall_sync : rise_sync;
  assign step_now   = {pre_sync[1], ^pre_sync};
  assign ring_now   = {quads_now, step_now};

  always_comb
    for (int i = 0; i < 9; i++) quads_now[i] = ^(quads_gray >> i);

  assign ring_count = ring_now - ring_start;

  // Count checks
  logic ratio_valid, count_near, count_calibrated;

  assign ratio_valid      = (n >= 5'd20) && (n <= 5'd28);
  assign count_near       = (count >= 8'(WINDOW - 1)) && (count <= 8'(WINDOW + 1));
  assign count_calibrated = (count >= 8'(WINDOW - CAL_TOLERANCE)) && (count <= 8'(WINDOW + CAL_TOLERANCE));

  // Sequencer
  state_t     state;
  logic [4:0] ratio;
  logic [4:0] cycles;
  logic [1:0] bit_index;
  logic       matched;
  logic [3:0] windows;
  logic       final_window, restarted;
  logic       ring_en_q, kick_q, comp_en_q, ota_en_q, comp_rst_q, vc_rst_q, cal_fail_q, timed_out_q;
  logic [2:0] band_q;
  logic [4:0] icp_q;
  logic       end_band_open, window_end, budget_spent;

  // Gain measurement, a window at vB between two at vcm
  logic        psel_q, gain_window, code_start, code_done, code_invalid;
  logic [10:0] high_count;
  logic [11:0] low_sum;
  logic [4:0]  code;

  stohold_gain_code #(.GAIN_CONSTANT(GAIN_CONSTANT), .WINDOW(WINDOW)) gain_code (
    .clk(clk_ref), .rst_n(ref_rst_n), .start(code_start), .ratio, .high_count, .low_sum,
    .done(code_done), .invalid(code_invalid), .code
  );

  // Leave a short top band or a long bottom band to acquisition
  // A part whose end band misses at vcm can still reach its frequency inside
  // vctrl's range, so it must not be rejected before acquisition's 16 windows.
  // A zero count is a stopped ring, which no vctrl starts, so it fails at once.
  assign end_band_open = (band_q == 3'b111 && count != 8'd0 && count < 8'(WINDOW - CAL_TOLERANCE)) ||
                         (band_q == 3'b000 && count > 8'(WINDOW + CAL_TOLERANCE));

  assign window_end   = cycles == 5'(WINDOW - 1);
  assign budget_spent = window_end && windows == 4'(LOCK_WINDOWS - 1);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= START;
      ratio        <= '0;
      cycles       <= '0;
      bit_index    <= 2'd2;
      matched      <= 1'b0;
      windows      <= '0;
      final_window <= 1'b0;
      restarted    <= 1'b0;
      fb_start     <= '0;
      ring_start   <= '0;
      psel_q       <= 1'b0;
      gain_window  <= 1'b0;
      code_start   <= 1'b0;
      high_count   <= '0;
      low_sum      <= '0;
      ring_en_q    <= 1'b0;
      kick_q       <= 1'b0;
      pfd_en_q     <= 1'b0;
      comp_en_q    <= 1'b0;
      ota_en_q     <= 1'b0;
      comp_rst_q   <= 1'b1;
      vc_rst_q     <= 1'b1;
      lock_q       <= 1'b0;
      ack_q        <= 1'b0;
      cal_fail_q   <= 1'b0;
      timed_out_q  <= 1'b0;
      band_q       <= 3'b100;
      icp_q        <= '0;
    end else begin
      cycles <= cycles + 5'd1;
      case (state)
        // Check the ratio, presets held
        START: begin
          ratio <= n;
          if (ratio_valid) state <= KICK;
          else begin
            cal_fail_q <= 1'b1;
            state      <= FAIL;
          end
        end

        // Start the ring with one kick cycle
        KICK: begin
          ring_en_q <= 1'b1;
          kick_q    <= 1'b1;
          cycles    <= '0;
          state     <= SETTLE;
        end

        // Let the ring or band settle, then open a window
        SETTLE: begin
          kick_q <= 1'b0;
          if (int'(cycles) >= START_SETTLE - 1) begin
            fb_start   <= fb_now;
            ring_start <= ring_now;
            cycles     <= '0;
            state      <= SEARCH;
          end
        end

        // Judge one band per window, from the top bit down
        // The final window's ring count is the first of the gain measurement.
        SEARCH: if (window_end) begin
          cycles <= '0;
          if ((count == 8'd0 || ring_count == 11'd0) && !restarted) begin
            restarted <= 1'b1;
            ring_en_q <= 1'b0;
            state     <= RESTART;
          end else if (final_window) begin
            if ((count_calibrated || end_band_open) && ring_count != 11'd0) begin
              low_sum     <= 12'(ring_count);
              psel_q      <= 1'b1;
              gain_window <= 1'b0;
              state       <= GAIN;
            end else begin
              cal_fail_q <= 1'b1;
              state      <= FAIL;
            end
          end else begin
            if (count > 8'(KEEP_MAX)) band_q[bit_index] <= 1'b0;
            if (bit_index == 2'd0) final_window <= 1'b1;
            else begin
              band_q[bit_index - 2'd1] <= 1'b1;
              bit_index <= bit_index - 2'd1;
            end
            // the counts reach this domain a cycle late, so a window opened
            // sooner would hold a cycle of the previous band
            cycles <= 5'(START_SETTLE - BAND_SETTLE);
            state  <= SETTLE;
          end
        end

        // Count the ring at vB, then at vcm again, each after its settling
        // A zero count restarts the ring once, and the measurement then starts
        // again from the search's final window.
        GAIN:
          if (!gain_window) begin
            if (cycles == (psel_q ? 5'(HIGH_SETTLE - 1) : 5'(LOW_SETTLE - 1))) begin
              ring_start  <= ring_now;
              cycles      <= '0;
              gain_window <= 1'b1;
            end
          end else if (window_end) begin
            cycles      <= '0;
            gain_window <= 1'b0;
            if (ring_count == 11'd0) begin
              psel_q <= 1'b0;
              if (!restarted) begin
                restarted <= 1'b1;
                ring_en_q <= 1'b0;
                state     <= RESTART;
              end else begin
                cal_fail_q <= 1'b1;
                state      <= FAIL;
              end
            end else if (psel_q) begin
              high_count <= ring_count;
              psel_q     <= 1'b0;
            end else begin
              low_sum    <= low_sum + 12'(ring_count);
              code_start <= 1'b1;
              state      <= CODE;
            end
          end

        // Set the pump code and release vctrl, or fail on a gain that is not positive
        CODE: begin
          code_start <= 1'b0;
          if (code_done) begin
            if (code_invalid) begin
              cal_fail_q <= 1'b1;
              state      <= FAIL;
            end else begin
              icp_q    <= code;
              vc_rst_q <= 1'b0;
              pfd_en_q <= 1'b1;
              fb_start <= fb_now;
              cycles   <= '0;
              matched  <= 1'b0;
              windows  <= '0;
              state    <= ACQUIRE;
            end
          end
        end

        // Hold the ring off before kicking it again
        RESTART: if (int'(cycles) >= RESTART_OFF - 1) state <= KICK;

        // Wait for the count to match in two successive windows
        // Windows count reference cycles only, so one budget of 16 runs from
        // the start of acquisition, or from the loss of lock, through every
        // holdover on the way, and a reference that never gives lock is flagged.
        ACQUIRE, RELOCK, HOLD:
          // gate the pumps on a lost reference
          if (state != HOLD && hold_sync[1]) begin
            pfd_en_q <= 1'b0;
            ack_q    <= 1'b1;
            state    <= HOLD;

          // resume where the loss interrupted, with a new window
          end else if (state == HOLD && !hold_sync[1]) begin
            ack_q    <= 1'b0;
            pfd_en_q <= 1'b1;
            fb_start <= fb_now;
            cycles   <= '0;
            matched  <= 1'b0;
            if (ota_en_q) state <= RELOCK;
            else          state <= ACQUIRE;

          // judge the window, band frozen and pumps gated in holdover
          end else if (window_end) begin
            cycles   <= '0;
            fb_start <= fb_now;
            windows  <= windows + 4'd1;
            if (state != HOLD && count_near && matched) begin
              comp_rst_q <= 1'b0;
              comp_en_q  <= 1'b1;
              ota_en_q   <= 1'b1;
              lock_q     <= 1'b1;
              state      <= LOCKED;
            end else if (budget_spent) begin
              // keep the ring and the OTA after a lock, stop the ring before one
              pfd_en_q   <= 1'b0;
              cal_fail_q <= 1'b1;
              if (ota_en_q) begin
                timed_out_q <= 1'b1;
                state       <= TIMEOUT;
              end else begin
                vc_rst_q  <= 1'b1;
                ring_en_q <= 1'b0;
                state     <= FAIL;
              end
            end else begin
              matched <= count_near;
            end
          end

        // Locked until the detector reports holdover
        LOCKED: if (hold_sync[1]) begin
          pfd_en_q  <= 1'b0;
          comp_en_q <= 1'b0;
          lock_q    <= 1'b0;
          ack_q     <= 1'b1;
          cycles    <= '0;
          windows   <= '0;
          state     <= HOLD;
        end

        // Relock timed out, pumps gated and the OTA holding until reset
        TIMEOUT: ;

        // Search or ratio failed, ring off
        default: begin
          ring_en_q <= 1'b0;
          kick_q    <= 1'b0;
          psel_q    <= 1'b0;
          state     <= FAIL;
        end
      endcase
    end

  // Outputs
  // Holdover gates the pumps and lock at once, because the reference
  // domain has no clock while the reference is missing. The PFD is enabled
  // only after an fb falling edge, so its first edge is never an fb edge
  // whose reference edge has just passed, which would slip a cycle. A ring
  // stopped by a failed start leaves the detector's flag as it was, so
  // holdover is masked while the ring is off.
  assign band     = band_q;
  assign icp      = icp_q;
  assign psel     = psel_q;
  assign ring_en  = ring_en_q;
  assign kick     = kick_q;
  assign pfd_en   = pfd_en_q & pfd_sync[1] & ~hold;
  assign comp_en  = comp_en_q & ~hold;
  assign ota_en   = ota_en_q;
  assign comp_rst = comp_rst_q;
  assign vc_rst   = vc_rst_q;
  assign lock     = lock_q & ~hold;
  assign lim      = lock;
  assign holdover = (hold & ring_en_q) | timed_out_q;
  assign cal_fail = cal_fail_q;

endmodule
