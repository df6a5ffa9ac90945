// Stohold single model run
`timescale 1ns/1fs

module stohold_run;

  `include "params.svh"

  logic       ref_clk = 1'b0, rst_n = 1'b1;
  logic [4:0] n = 5'd25;
  logic       fb;

  stohold_model model (.ref_clk, .rst_n, .n, .fb);

  string   mode, log_path, vcl_path;
  int      ratio = 25, cycles = 200, band_code = 4, icp_code = 3, kick_fails = 0, forced_icp = -1;
  real     stop_us = 80.0, step_ps = 500.0, vctrl_start = 0.85, vcl_start = 0.85, ring_scale = 1.0;
  realtime period, reference_start = -1;

  // Reference, from reference_start on
  initial begin
    period = 1e9 / P_FREF;
    wait (reference_start >= 0);
    #(reference_start - $realtime);
    forever begin
      ref_clk = 1'b1;
      #(period / 2.0) ref_clk = 1'b0;
      #(period / 2.0);
    end
  end

  // Stop limit
  initial begin
    void'($value$plusargs("stop_us=%f", stop_us));
    #(stop_us * 1e3);
    if (mode == "step") $fatal(1, "stohold_run: step run reached stop_us before %0d cycles", cycles);
  end

  function automatic real ota_now();
    return model.ota_en_seen ? ota_amps(model.v_cl) : 0.0;
  endfunction

  // Cold start, then compensation settling
  task automatic run_cold();
    realtime reset_end, lock_time = -1, comp_time = -1, last_outside = -1;
    int lock_losses = 0;
    int file = 0;

    // OTA current once a reference cycle from comp_en, for the bench's own settling measurement
    if ($value$plusargs("log=%s", log_path)) begin
      file = $fopen(log_path, "w");
      if (file == 0) $fatal(1, "stohold_run: cannot write %s", log_path);
    end
    n = 5'(ratio);
    model.failing_kicks = kick_fails;
    for (int band = 0; band < 8; band++) model.tune_scale[band] = ring_scale;

    // The pumps are off until the calibration ends, so a code forced from the start
    // acts exactly as one that the calibration had set.
    if (forced_icp >= 0) force model.icp = 5'(forced_icp);
    reference_start = period / 2.0;

    // a real falling edge, since the fb domain has no clock yet
    #1 rst_n = 1'b0;
    #(4 * period) rst_n = 1'b1;
    reset_end = $realtime;
    $display("stohold_run: cold start at N = %0d, reset released at %.3f us", ratio, reset_end / 1e3);

    // sample once a reference cycle until the stop
    while ($realtime < stop_us * 1e3 - period) begin
      @(posedge ref_clk);
      if (model.lock && lock_time < 0) begin
        lock_time = $realtime;
        $display("stohold_run: lock at %.3f us, band %0d, icp %0d, vctrl %.4f V",
                 lock_time / 1e3, model.band, model.icp, model.v_ctrl);
      end
      if (lock_time >= 0 && !model.lock) lock_losses++;
      if (model.comp_en && comp_time < 0) comp_time = $realtime;
      if (comp_time >= 0 && file != 0) $fdisplay(file, "%.12e %.9e", ($realtime - comp_time) * 1e-9, ota_now());
      if (comp_time >= 0 && (ota_now() - P_LEAK > 0.02 * P_LEAK || P_LEAK - ota_now() > 0.02 * P_LEAK))
        last_outside = $realtime;
      if (model.cal_fail) break;
    end

    if (file != 0) $fclose(file);
    if (lock_time < 0) $fatal(1, "stohold_run: no lock by %.1f us (cal_fail %b)", $realtime / 1e3, model.cal_fail);
    $display("band = %0d", model.band);
    $display("icp = %0d", model.icp);
    $display("cal_code = %0d", model.ctrl.icp_q);
    $display("cal_high_count = %0d", model.ctrl.high_count);
    $display("cal_low_sum = %0d", model.ctrl.low_sum);
    $display("gain_constant = %0d", model.ctrl.GAIN_CONSTANT);
    $display("cold_lock_us = %.4f", (lock_time - reset_end) / 1e3);
    $display("comp_settle_us = %.4f", (last_outside < 0 ? 0.0 : last_outside - comp_time) / 1e3);
    $display("comp_settled = %0d", last_outside < 0 || $realtime - last_outside > 5e3);
    $display("vctrl_v = %.6f", model.v_ctrl);
    $display("vcl_v = %.6f", model.v_cl);
    $display("ota_ua = %.5f", ota_now() * 1e6);
    $display("lock_losses = %0d", lock_losses);
    $display("assert_failures = %0d", model.assert_failures);
    $finish;
  endtask

  // Phase step from the locked state
  // A negative step puts the reference's first edge before fb's second
  // edge, and the PFD is enabled only after fb's first edge.
  task automatic run_step();
    int file, vcl_file = 0, logged = 0;
    realtime fb_first, fb_last, fb_before, ref_edge;
    real error_s;
    n = 5'(ratio);
    rst_n = 1'b1;
    force model.band = 3'(band_code);
    force model.icp = 5'(icp_code);
    force model.psel = 1'b0;
    force model.comp_rst = 1'b0;
    force model.vc_rst = 1'b0;
    force model.comp_en = 1'b1;
    force model.ota_en = 1'b1;
    force model.lim = 1'b1;
    force model.lock = 1'b1;
    force model.holdover = 1'b0;
    force model.cal_fail = 1'b0;
    force model.pfd_en = step_ps >= 0.0;
    force model.ring_en = 1'b1;
    force model.kick = 1'b1;
    model.v_ctrl = vctrl_start;
    model.v_c1 = vctrl_start;
    model.v_cl = vcl_start;
    file = $fopen(log_path, "w");
    if (file == 0) $fatal(1, "stohold_run: cannot write %s", log_path);
    if ($value$plusargs("vcl_log=%s", vcl_path)) begin
      vcl_file = $fopen(vcl_path, "w");
      if (vcl_file == 0) $fatal(1, "stohold_run: cannot write %s", vcl_path);
    end
    $display("stohold_run: step of %.1f ps at N = %0d, band %0d, icp %0d", step_ps, ratio, band_code, icp_code);

    // release the ring and place the reference against fb
    #1 force model.kick = 1'b0;
    @(posedge fb);
    fb_first = $realtime;
    fb_last = fb_first;
    fb_before = fb_first;
    if (step_ps >= 0.0) reference_start = fb_first + step_ps / 1e3;
    else begin
      reference_start = fb_first + period + step_ps / 1e3;
      #1 force model.pfd_en = 1'b1;
    end

    // pair every reference edge with its nearest fb edge
    fork
      forever @(posedge fb) begin
        fb_before = fb_last;
        fb_last = $realtime;
      end
      while (logged < cycles) begin
        @(posedge ref_clk);
        ref_edge = $realtime;
        #(period / 2.0);
        if ($abs(fb_before - ref_edge) < $abs(fb_last - ref_edge)) error_s = (fb_before - ref_edge) * 1e-9;
        else error_s = (fb_last - ref_edge) * 1e-9;
        $fdisplay(file, "%.12e %.6e", ref_edge * 1e-9, error_s);
        if (vcl_file != 0) $fdisplay(vcl_file, "%.12e %.9e", $realtime * 1e-9, model.v_cl);
        logged++;
      end
    join_any
    disable fork;
    $fclose(file);
    if (vcl_file != 0) $fclose(vcl_file);
    $display("cycles_logged = %0d", logged);
    $display("final_error_ps = %.4f", error_s * 1e12);
    $display("vctrl_v = %.6f", model.v_ctrl);
    $display("vcl_v = %.6f", model.v_cl);
    $display("assert_failures = %0d", model.assert_failures);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "stohold_run: +mode=cold or +mode=step is required");
    void'($value$plusargs("n=%d", ratio));
    void'($value$plusargs("kick_fails=%d", kick_fails));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("icp=%d", icp_code));
    void'($value$plusargs("vctrl=%f", vctrl_start));
    void'($value$plusargs("vcl=%f", vcl_start));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("ring_scale=%f", ring_scale));
    void'($value$plusargs("force_icp=%d", forced_icp));
    #0;
    if (mode == "cold") run_cold();
    else if (mode == "step") begin
      if (!$value$plusargs("log=%s", log_path)) $fatal(1, "stohold_run: +log is required in step mode");
      run_step();
    end else $fatal(1, "stohold_run: unknown mode %s", mode);
  end

endmodule
