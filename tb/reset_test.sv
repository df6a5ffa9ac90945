// Controller reset test
`timescale 1ns/1ps

module reset_test;

  logic       clk_ref, clk_fb, rst_n;
  logic [4:0] n;
  logic [1:0] pre;
  wire  [2:0] band;
  wire  [4:0] icp;
  wire        psel, ring_en, kick, pfd_en, comp_en, ota_en, lim, comp_rst, vc_rst, lock, holdover, cal_fail;

  stohold_ctrl dut (
    .clk_ref, .clk_fb, .rst_n, .n, .pre, .band, .icp, .psel, .ring_en, .kick, .pfd_en, .comp_en, .ota_en,
    .lim, .comp_rst, .vc_rst, .lock, .holdover, .cal_fail
  );

  int unknowns = 0, samples = 0;
  int seed = 7;

  // Count every output bit that is x or z
  task automatic sample(input string phase);
    logic [21:0] outputs;
    int found = 0;
    outputs = {band, icp, psel, ring_en, kick, pfd_en, comp_en, ota_en, lim, comp_rst, vc_rst, lock, holdover, cal_fail};
    for (int i = 0; i < 22; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) found++;
    if (found != 0) $display("  %0d unknown outputs in %s at %.1f ns: %b", found, phase, $realtime, outputs);
    unknowns += found;
    samples++;
  endtask

  initial begin
    // reset asserted with every other input unknown
    $display("reset_test: reset with unknown inputs");
    clk_ref = 1'bx;
    clk_fb = 1'bx;
    pre = 2'bx;
    n = 5'bx;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    repeat (10) #7 sample("unknown inputs");

    // reset held while the clocks and ratio toggle
    $display("reset_test: reset with toggling inputs");
    clk_ref = 1'b0;
    fork
      repeat (50) #20 clk_ref = ~clk_ref;
      repeat (80) #13 clk_fb = $urandom(seed) % 2;
      repeat (90) #11 pre = 2'($urandom(seed));
      repeat (40) #25 n = 5'($urandom(seed));
      repeat (30) #31 sample("toggling inputs");
    join

    // release with a valid ratio and running clocks
    $display("reset_test: release and run");
    n = 5'd25;
    clk_ref = 1'b0;
    clk_fb = 1'b0;
    pre = 2'b00;
    #3 rst_n = 1'b1;
    fork
      repeat (400) #20 clk_ref = ~clk_ref;
      repeat (600) #13.3 clk_fb = ~clk_fb;
      repeat (6000) #1.3 pre = {pre[0], ~pre[1]};
      repeat (200) @(posedge clk_ref) #1 sample("running");
    join

    // reset again mid-run with the inputs unknown
    $display("reset_test: reset mid-run");
    n = 5'bx;
    rst_n = 1'b0;
    clk_fb = 1'bx;
    pre = 2'bx;
    repeat (10) #7 sample("reset mid-run");

    $display("reset_test: %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
