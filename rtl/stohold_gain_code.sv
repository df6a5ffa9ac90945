// Pump code from the ring's gain

module stohold_gain_code #(
  parameter int GAIN_CONSTANT = 116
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

  localparam int LOW_QUARTERS = 20;
  localparam int HIGH_QUARTERS = 48;
  localparam int QUOTIENT_BITS = 7;

  // Twice the gain, the vB count less the mean of the two vcm counts
  logic signed [13:0] gain_twice;

  assign gain_twice = $signed({2'b00, high_count, 1'b0}) - $signed({2'b00, low_sum});

  // Restoring division, one quotient bit a cycle
  // The code is floor((4 K N + 2 gain) / (4 gain)), which is K N / gain rounded
  // with halves up. A quotient of 64 or more only needs its top bit, because
  // it clamps to the top code whatever the lower bits hold.
  logic        busy;
  logic [2:0]  step;
  logic [15:0] remainder;
  logic [21:0] divisor;
  logic [5:0]  quotient;
  logic [6:0]  quotient_next;
  logic        fits;

  assign fits          = {6'd0, remainder} >= divisor;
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
        if (gain_twice <= 0) begin
          invalid <= 1'b1;
          done    <= 1'b1;
        end else begin
          busy      <= 1'b1;
          step      <= '0;
          quotient  <= '0;
          remainder <= 16'(4 * GAIN_CONSTANT) * 16'(ratio) + 16'(gain_twice);
          divisor   <= 22'(gain_twice) << (QUOTIENT_BITS);
        end
      end else if (busy) begin
        if (fits) remainder <= remainder - divisor[15:0];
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
