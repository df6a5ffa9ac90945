// Stohold controller

module stohold_ctrl #(
  parameter real BAND_STEP = 1.09,
  parameter int  WINDOW = 32
) (
  input  logic       clk_ref,
  input  logic       clk_fb,
  input  logic       rst_n,
  input  logic [4:0] n,
  output logic [2:0] band,
  output logic [2:0] icp,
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

  `include "icp_table.svh"

  // Keep a band bit while the count is at most W sqrt(s), so the search ends on the nearest band.
  localparam int KEEP_MAX = int'($floor(WINDOW * $sqrt(BAND_STEP)));
  localparam int CAL_TOLERANCE = int'($ceil(WINDOW * ($sqrt(BAND_STEP) - 1.0))) + 1;
  localparam int START_SETTLE = 8;
  localparam int RESTART_OFF = 2;
  localparam int LOCK_WINDOWS = 16;
  localparam int MISS_LIMIT = 2;

  typedef enum logic [3:0] {
    START, KICK, SETTLE, SEARCH, RESTART, ACQUIRE, LOCKED, HOLD, RELOCK, TIMEOUT, FAIL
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

  // Reference toggle
  logic ref_toggle;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= ~ref_toggle;

  // Divided-clock domain, on fb's falling edge
  logic [1:0] lock_sync, ack_sync, pfd_sync;
  logic       lock_q, ack_q, pfd_en_q;
  logic       toggle_meta, toggle_seen, hold;
  logic [5:0] good_edges;
  logic [7:0] fb_count, fb_gray;
  logic [1:0] misses;
  logic       armed, ref_edge_seen, ref_absent, ref_lost;

  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      toggle_meta <= 1'b0;
      toggle_seen <= 1'b0;
      lock_sync   <= '0;
      ack_sync    <= '0;
      pfd_sync    <= '0;
    end else begin
      toggle_meta <= ref_toggle;
      toggle_seen <= toggle_meta;
      lock_sync   <= {lock_sync[0], lock_q};
      ack_sync    <= {ack_sync[0], ack_q};
      pfd_sync    <= {pfd_sync[0], pfd_en_q};
    end

  assign ref_edge_seen = toggle_meta ^ toggle_seen;

  // Count fb falling edges since the last registered reference edge
  always_ff @(negedge clk_fb or negedge fb_rst_n)
    if (!fb_rst_n)          misses <= '0;
    else if (ref_edge_seen) misses <= '0;
    else if (!ref_absent)   misses <= misses + 2'd1;

  assign ref_absent = !ref_edge_seen && misses == 2'(MISS_LIMIT - 1);

  // Pick the missing-edge rule
  // In lock the live toggle is compared at each fb falling edge, which fb's
  // 40 to 60 % duty keeps clear of the reference edge, so one missing edge
  // is caught. Out of lock fb runs in any phase and up to some 20 % off the
  // reference, so only the registered toggle is used, and the reference is
  // lost when two fb falling edges in a row bring none of its edges, which
  // fb between two thirds of and twice the reference frequency never gives.
  assign armed    = pfd_sync[1] & ~ack_sync[1];
  assign ref_lost = lock_sync[1] ? ref_toggle == toggle_meta : ref_absent;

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

  // Reference domain
  logic [7:0] gray_meta, gray_sync, fb_now, fb_start, count;
  logic [1:0] hold_sync;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      hold_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
      hold_sync <= {hold_sync[0], hold};
    end

  always_comb
    for (int i = 0; i < 8; i++) fb_now[i] = ^(gray_sync >> i);

  assign count = fb_now - fb_start;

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
  logic [2:0] band_q, icp_q;
  logic       end_band_open, window_end, budget_spent;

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
            fb_start <= fb_now;
            cycles   <= '0;
            state    <= SEARCH;
          end
        end

        // Judge one band per window, from the top bit down
        SEARCH: if (cycles == 5'(WINDOW - 1)) begin
          cycles <= '0;
          if (count == 8'd0 && !restarted) begin
            restarted <= 1'b1;
            ring_en_q <= 1'b0;
            state     <= RESTART;
          end else if (final_window) begin
            if (count_calibrated || end_band_open) begin
              icp_q    <= icp_lookup(ratio, band_q);
              vc_rst_q <= 1'b0;
              pfd_en_q <= 1'b1;
              fb_start <= fb_now;
              matched  <= 1'b0;
              windows  <= '0;
              state    <= ACQUIRE;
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
            cycles <= 5'(START_SETTLE - 1);
            state  <= SETTLE;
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
