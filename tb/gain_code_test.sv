// Pump code arithmetic test
`timescale 1ns/1ps

module gain_code_test #(
  parameter int GAIN_CONSTANT = 109
);

  logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [4:0]  ratio;
  logic [10:0] high_count;
  logic [11:0] low_sum;
  wire         done, invalid;
  wire  [4:0]  code;

  stohold_gain_code #(.GAIN_CONSTANT(GAIN_CONSTANT)) dut (
    .clk, .rst_n, .start, .ratio, .high_count, .low_sum, .done, .invalid, .code
  );

  always #20 clk = ~clk;

  // Run each line "N HIGH LOW_SUM" of the vector file and print its code
  initial begin
    string path;
    int file, fields, cycles, n_value, high_value, low_value;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "gain_code_test: +vectors is required");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "gain_code_test: cannot read %s", path);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d\n", n_value, high_value, low_value);
      if (fields != 3) break;
      @(negedge clk);
      ratio = 5'(n_value);
      high_count = 11'(high_value);
      low_sum = 12'(low_value);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 1;
      while (!done && cycles < 20) begin
        @(negedge clk);
        cycles++;
      end
      if (!done) $fatal(1, "gain_code_test: no result for %0d %0d %0d", n_value, high_value, low_value);
      $display("code %0d %0d %0d %0d %0d %0d", n_value, high_value, low_value, code, invalid, cycles);
    end
    $fclose(file);
    $finish;
  end

endmodule
