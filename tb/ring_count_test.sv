// Ring count through the prescaler
`timescale 1ns/1fs

module ring_count_test;

  logic       clk_ref = 1'b0, clk_fb = 1'b0, rst_n = 1'b0;
  logic [1:0] pre = 2'b00;
  wire  [2:0] band;
  wire  [4:0] icp;
  wire        psel, ring_en, kick, pfd_en, comp_en, ota_en, lim, comp_rst, vc_rst, lock, holdover, cal_fail;

  stohold_ctrl dut (
    .clk_ref, .clk_fb, .rst_n, .n(5'd25), .pre, .band, .icp, .psel, .ring_en, .kick, .pfd_en, .comp_en,
    .ota_en, .lim, .comp_rst, .vc_rst, .lock, .holdover, .cal_fail
  );

  real ring_ps = 1600.0, offset_ps = 0.0;
  int  windows = 20, window = 32;

  // Reference at 25 MHz
  always #20 clk_ref = ~clk_ref;

  // Prescaler state, one step a ring period from offset_ps on
  initial begin
    void'($value$plusargs("ring_ps=%f", ring_ps));
    void'($value$plusargs("offset_ps=%f", offset_ps));
    #(offset_ps / 1e3);
    forever #(ring_ps / 1e3) pre = {pre[0], ~pre[1]};
  end

  // Read the count every W reference cycles
  initial begin
    logic [10:0] last;
    void'($value$plusargs("windows=%d", windows));
    #100 rst_n = 1'b1;
    repeat (40) @(posedge clk_ref);
    last = dut.ring_now;
    repeat (windows) begin
      repeat (window) @(posedge clk_ref);
      $display("window %0d", 11'(dut.ring_now - last));
      last = dut.ring_now;
    end
    $finish;
  end

endmodule
