// Pump code from the ring's gain

module stohold_gain_code #(
  parameter int GAIN_CONSTANT = 119,
  parameter int WINDOW = 32
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  ratio,
  input  logic [10:0] high_count,
  input  logic [11:0] low_sum,
  output logic        done,
  output logic        invalid,
  output logic [4:0]  code
);

  localparam int LOW_QUARTERS = 16;
  localparam int HIGH_QUARTERS = 47;
  localparam int QUOTIENT_BITS = 7;
  // The ring's gain falls with vctrl by CURVE / 64 of the chord for every gap of vcm to vB.
  // 11 keeps the gain at the search's lock points closest, ring mismatch included, over the
  // ring's tuning at tt, ss and ff and both temperature ends.
  localparam int CURVE = 11;

  // Twice the chord and twice the lock's count above vcm, both in ring periods
  logic signed [13:0] gain_twice;
  logic signed [13:0] offset_twice;

  assign gain_twice   = $signed({2'b00, high_count, 1'b0}) - $signed({2'b00, low_sum});
  assign offset_twice = $signed(14'(2 * WINDOW) * {9'd0, ratio}) - $signed({2'b00, low_sum});

  // Gain at the lock point, 256 times over
  // The chord reads the gain halfway from vcm to vB, and the lock lies offset / chord of
  // that gap above vcm, so the gain there is chord (1 + kappa / 2) - kappa offset.
  logic signed [21:0] gain_scaled;

  assign gain_scaled = 22'(gain_twice) * 22'(128 + CURVE) - 22'(offset_twice) * 22'(2 * CURVE);

  // Restoring division, one quotient bit a cycle
  // The code is floor((512 K N + gain_scaled) / (2 gain_scaled)), which is K N over the
  // gain at lock rounded with halves up. A quotient of 64 or more only needs its top bit,
  // because it clamps to the top code whatever the lower bits hold.
  logic        busy;
  logic [2:0]  step;
  logic [22:0] remainder;
  logic [27:0] divisor;
  logic [5:0]  quotient;
  logic [6:0]  quotient_next;
  logic        fits;

  assign fits          = {5'd0, remainder} >= divisor;
  assign quotient_next = {quotient, fits};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy      <= 1'b0;
      done      <= 1'b0;
      invalid   <= 1'b0;
      step      <= '0;
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      code      <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        invalid <= 1'b0;
        if (gain_twice <= 0 || gain_scaled <= 0) begin
          invalid <= 1'b1;
          done    <= 1'b1;
        end else begin
          busy      <= 1'b1;
          step      <= '0;
          quotient  <= '0;
          remainder <= 23'(512 * GAIN_CONSTANT) * 23'(ratio) + 23'(gain_scaled);
          divisor   <= 28'(gain_scaled) << (QUOTIENT_BITS);
        end
      end else if (busy) begin
        if (fits) remainder <= remainder - divisor[22:0];
        quotient <= quotient_next[5:0];
        divisor  <= divisor >> 1;
        step     <= step + 3'd1;
        if (step == 3'(QUOTIENT_BITS - 1)) begin
          busy <= 1'b0;
          done <= 1'b1;
          if (quotient_next[6] || quotient_next > 7'(HIGH_QUARTERS)) code <= 5'(HIGH_QUARTERS - LOW_QUARTERS);
          else if (quotient_next < 7'(LOW_QUARTERS))                code <= '0;
          else                                                      code <= 5'(quotient_next - 7'(LOW_QUARTERS));
        end
      end
    end

endmodule
