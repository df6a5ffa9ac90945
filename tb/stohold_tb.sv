// Stohold controller testbench
`timescale 1ns/1fs

module stohold_tb;

  `include "params.svh"

  localparam int WINDOW = 32;
  localparam real V_HIGH = P_VDD * 11.0 / 19.0;

  logic       ref_clk = 1'b0, rst_n = 1'b1;
  logic [4:0] n = 5'd25;
  wire        fb;

  stohold_model model (.ref_clk, .rst_n, .n, .fb);

  // Reference with a missing edge or a stop on request
  realtime period = 40.0, missing_time = -1;
  bit      ref_stopped = 1'b0, skip_next = 1'b0, stop_next = 1'b0;
  int      ref_slots = 0;

  always begin : reference
    if (ref_stopped) @(ref_stopped);
    else begin
      ref_slots++;
      if (skip_next || stop_next) begin
        missing_time = $realtime;
        ref_stopped = stop_next;
        skip_next = 1'b0;
        stop_next = 1'b0;
        if (!ref_stopped) #(period);
      end else begin
        ref_clk = 1'b1;
        #(period / 2.0) ref_clk = 1'b0;
        #(period / 2.0);
      end
    end
  end

  // Monitors
  int      kicks, ring_stops, presets, fb_rises, lock_rises, lock_drops, band_changes;
  int      holdover_rises, pfd_rises, miss_run = 0, longest_run, longest_present = 0;
  realtime pfd_off_time = -1, ref_rise = 0, fb_last = 0, fb_before = 0;

  always @(posedge model.kick) kicks++;
  always @(negedge model.ring_en) ring_stops++;
  always @(posedge model.vc_rst) presets++;
  always @(posedge model.lock) lock_rises++;
  always @(negedge model.lock) lock_drops++;
  always @(model.band) band_changes++;
  always @(negedge model.pfd_en) pfd_off_time = $realtime;
  always @(posedge model.pfd_en) pfd_rises++;
  always @(posedge model.holdover) holdover_rises++;
  always @(posedge ref_clk) ref_rise = $realtime;

  always @(posedge fb) begin
    fb_rises++;
    fb_before = fb_last;
    fb_last = $realtime;
  end

  // Longest run of fb falling edges without a registered reference edge, PFD on out of lock
  always @(negedge fb) begin
    miss_run = model.ctrl.ref_edge_seen ? 0 : miss_run + 1;
    if (model.pfd_en && !model.lock && miss_run > longest_run) longest_run = miss_run;
  end

  // Calibration windows and codes, logged for the bench
  // Each count is read from the controller's own registers once the window has
  // closed, and its expected count is the model ring's periods in W reference
  // cycles at the preset level, so a window of any other length is seen. Only
  // starts with the reference within 10 % of 25 MHz are logged: the cases out
  // of every band's reach run it at about 5.5 and 44 MHz, where a window can
  // hold more ring periods than the counter's 2047 and the case judges cal_fail.
  int    count_log = 0, logged_windows = 0, logged_codes = 0;
  int    low_first = 0;
  string case_name = "reset";

  function automatic bit reference_nominal();
    return $abs(1e9 / period - P_FREF) <= 0.1 * P_FREF;
  endfunction

  function automatic real expected_count(input real volts);
    return WINDOW * model.part_hz(model.band, volts) * period * 1e-9;
  endfunction

  task automatic log_window(input string level, input int count, input real volts);
    if (!reference_nominal()) return;
    if (count_log != 0)
      $fdisplay(count_log, "window %s %0d %0d %s %0d %.4f", case_name, n, model.band, level, count,
                expected_count(volts));
    logged_windows++;
  endtask

  always @(posedge model.psel) begin
    #1;
    low_first = model.ctrl.low_sum;
    log_window("vcm", low_first, P_VCM);
  end

  always @(negedge model.psel) begin
    #1;
    if (model.ring_en && !model.cal_fail) log_window("vb", model.ctrl.high_count, V_HIGH);
  end

  always @(posedge model.ctrl.code_start) begin
    #1;
    log_window("vcm", model.ctrl.low_sum - low_first, P_VCM);
  end

  always @(negedge model.vc_rst) begin
    #1;
    if (reference_nominal()) begin
      if (count_log != 0) $fdisplay(count_log, "code %s %0d %0d %0d", case_name, n, model.band, model.icp);
      logged_codes++;
    end
  end

  // Code from the part's own gain at the lock point, without the windows' rounding
  function automatic int ideal_code(input int ratio, input int band);
    real low = WINDOW * model.part_hz(band, P_VCM) * period * 1e-9;
    real chord = WINDOW * model.part_hz(band, V_HIGH) * period * 1e-9 - low;
    real kappa = model.ctrl.gain_code.CURVE / 64.0;
    real gain = chord * (1.0 + kappa / 2.0) - kappa * (WINDOW * ratio - low);
    real quarters = (chord > 0.0 && gain > 0.0) ? model.ctrl.GAIN_CONSTANT * ratio / gain : 1e3;
    if (quarters < 16.0) quarters = 16.0;
    if (quarters > 47.0) quarters = 47.0;
    return $rtoi(quarters + 0.5) - 16;
  endfunction

  // Code within one step of the part's own, as two windows' rounding allows
  function automatic bit code_near(input int ratio, input int band);
    int code = model.icp, ideal = ideal_code(ratio, band);
    return code >= ideal - 1 && code <= ideal + 1;
  endfunction

  task automatic clear_monitors();
    kicks = 0;
    ring_stops = 0;
    presets = 0;
    lock_rises = 0;
    lock_drops = 0;
    band_changes = 0;
    holdover_rises = 0;
    pfd_rises = 0;
    longest_run = 0;
  endtask

  // fb minus the last reference edge, from the nearer of the last two fb edges
  function automatic real phase_error_ns();
    return ($abs(fb_before - ref_rise) < $abs(fb_last - ref_rise)) ? fb_before - ref_rise : fb_last - ref_rise;
  endfunction

  // Case bookkeeping
  int      failures = 0, case_failures, assert_base;
  real     worst_entry = 0.0;
  bit      relocked_single = 1'b0, relocked_stop = 1'b0, slow_flagged = 1'b0, fast_flagged = 1'b0;
  real     part_scale [8] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0}, part_gain = 1.0;
  realtime case_start;

  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  check failed: %s", what);
    end
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    assert_base = model.assert_failures;
    $display("case %s: running", name);
  endtask

  task automatic end_case(input string name, input string detail);
    check(model.assert_failures == assert_base,
          $sformatf("%0d model assertions failed", model.assert_failures - assert_base));
    if (case_failures != 0) failures++;
    $display("case %s: %s (%s)", name, case_failures == 0 ? "pass" : "FAIL", detail);
    foreach (part_scale[band]) part_scale[band] = 1.0;
    part_gain = 1.0;
  endtask

  // Reset, then release with a given ratio and reference
  task automatic start(input int ratio, input realtime ref_period, input int failing_kicks);
    rst_n = 1'b0;
    n = 5'(ratio);
    period = ref_period;
    skip_next = 1'b0;
    stop_next = 1'b0;
    ref_stopped = 1'b0;
    model.failing_kicks = failing_kicks;
    foreach (part_scale[band]) model.tune_scale[band] = part_scale[band];
    model.tune_gain = part_gain;
    repeat (4) @(posedge ref_clk);
    clear_monitors();
    rst_n = 1'b1;
    case_start = $realtime;
  endtask

  // Wait for lock, cal_fail or holdover with a time limit
  localparam int LOCK = 0, CAL_FAIL = 1, HOLDOVER = 2;

  function automatic bit status(input int what);
    if (what == LOCK) return model.lock;
    if (what == CAL_FAIL) return model.cal_fail;
    return model.holdover;
  endfunction

  task automatic wait_for(input int what, input real limit_us, output bit seen);
    fork
      wait ((what == LOCK && model.lock) || (what == CAL_FAIL && model.cal_fail) ||
            (what == HOLDOVER && model.holdover));
      #(limit_us * 1e3);
    join_any
    disable fork;

    // let the controller's gating settle before anything is sampled
    #0.001;
    seen = status(what);
  endtask

  // Nearest band at vcm, allowing for the count's quantization
  function automatic bit band_is_nearest(input int band, input real target_hz);
    real best = 1e9, error;
    for (int b = 0; b < 8; b++) begin
      error = $abs($ln(model.part_hz(b, P_VCM) / target_hz));
      if (error < best) best = error;
    end
    return $abs($ln(model.part_hz(band, P_VCM) / target_hz)) <= best + 1.5 / WINDOW;
  endfunction

  // Table's vctrl for a band's frequency, within its 0.4 to 1.3 V
  function automatic real table_volts(input int band, input real hz);
    real low = 0.4, high = 1.3;
    repeat (40)
      if (tune_hz(band, (low + high) / 2.0) < hz) low = (low + high) / 2.0;
      else high = (low + high) / 2.0;
    return (low + high) / 2.0;
  endfunction

  // Part whose band runs at a share of the target at vcm and reaches it at reach_volts
  task automatic shape_part(input int band, input real target_hz, input real share, input real reach_volts);
    real scale = share * target_hz / tune_hz(band, P_VCM);
    foreach (part_scale[b]) part_scale[b] = scale;
    part_gain = (table_volts(band, target_hz / scale) - P_VCM) / (reach_volts - P_VCM);
  endtask

  // Cold start to lock, with the checks every locked start shares
  task automatic cold_lock(input int ratio, input realtime ref_period, input int failing_kicks,
                           output realtime lock_us, output real lock_vctrl);
    bit locked;
    start(ratio, ref_period, failing_kicks);
    wait_for(LOCK, 15.0, locked);
    lock_us = ($realtime - case_start) / 1e3;
    lock_vctrl = model.v_ctrl;
    check(locked, "no lock within 15 us");
    check(!model.cal_fail, "cal_fail raised");
    check(band_is_nearest(model.band, ratio * 1e9 / ref_period), $sformatf("band %0d is not the nearest", model.band));
    check(code_near(ratio, model.band),
          $sformatf("icp %0d, where the part's gain gives %0d", model.icp, ideal_code(ratio, model.band)));
    check(lock_vctrl >= 0.6 && lock_vctrl <= 1.1, $sformatf("vctrl %.3f V at lock outside 0.6 to 1.1 V", lock_vctrl));
    check(holdover_rises == 0, "holdover raised with the reference running");
    if (longest_run > longest_present) longest_present = longest_run;
  endtask

  // Hold lock and count exactly W fb edges in a window
  task automatic check_held(input real hold_us);
    int start_count;
    lock_drops = 0;
    #(hold_us * 1e3);
    @(negedge ref_clk);
    check(lock_drops == 0 && model.lock, "lock dropped");
    check($abs(phase_error_ns()) < 1.0, $sformatf("phase error %.3f ns", phase_error_ns()));
    start_count = fb_rises;
    repeat (WINDOW) @(negedge ref_clk);
    check(fb_rises - start_count == WINDOW, $sformatf("%0d fb edges in %0d reference cycles", fb_rises - start_count, WINDOW));
  endtask

  // Missing edge to pumps gated, in reference periods
  task automatic check_entry(output real entry);
    bit entered;
    wait_for(HOLDOVER, 5 * period / 1e3, entered);
    entry = entered ? (pfd_off_time - missing_time) / period : 99.0;
    check(entered, "holdover not entered");
    check(entry <= 2.0, $sformatf("holdover entered %.2f reference periods after the missing edge", entry));
    check(!model.pfd_en && !model.comp_en && model.ota_en, "pumps not gated or OTA off in holdover");
    check(!model.lock && !model.lim, "lock or lim high in holdover");
    if (entry > worst_entry) worst_entry = entry;
  endtask

  task automatic check_relock(input int band, output bit relocked);
    wait_for(LOCK, 20.0, relocked);
    check(relocked, "no relock within 20 us");
    check(presets == 0 && ring_stops == 0 && kicks == 0 && band_changes == 0 && model.band == band,
          "relock ran a new search");
    relocked = relocked && lock_drops > 0 && presets == 0 && ring_stops == 0 && kicks == 0 && band_changes == 0;
  endtask

  // Control window of vctrl
  function automatic void check_window(input real volts, input string when);
    check(volts >= 0.5 && volts <= 1.2, $sformatf("vctrl %.3f V %s, outside 0.5 to 1.2 V", volts, when));
  endfunction

  // Missing edge out of lock to pumps gated, in reference periods
  localparam real LOSS_ENTRY_MAX = 8.0;

  task automatic check_loss(input bit was_locked, output real entry, output real held);
    bit entered;
    wait_for(HOLDOVER, (LOSS_ENTRY_MAX + 1) * period / 1e3, entered);
    entry = (entered && pfd_off_time >= missing_time) ? (pfd_off_time - missing_time) / period : 99.0;
    check(entered, "holdover not entered");
    check(entry <= LOSS_ENTRY_MAX, $sformatf("pumps gated %.2f reference periods after the missing edge", entry));
    check(!model.pfd_en && !model.comp_en && !model.lock && !model.lim, "pumps or lock left on in holdover");
    check(model.ota_en == was_locked && model.comp_rst == !was_locked, "OTA or integrator changed in holdover");
    check(!model.cal_fail, "cal_fail raised");
    #500;
    held = model.v_ctrl;
    check_window(held, "0.5 us after gating");
  endtask

  // Cases
  task automatic case_cold(input int ratio);
    realtime lock_us;
    real vctrl;
    string name = $sformatf("cold_n%0d", ratio);
    begin_case(name);
    cold_lock(ratio, 1e9 / P_FREF, 0, lock_us, vctrl);
    check(kicks == 1, $sformatf("%0d kicks", kicks));
    check_held(5.0);
    end_case(name, $sformatf("band %0d, icp %0d, lock %.2f us, vctrl %.3f V", model.band, model.icp, lock_us, vctrl));
  endtask

  task automatic case_between_bands();
    realtime lock_us, ref_period;
    real vctrl, target;
    begin_case("between_bands");
    target = $sqrt(tune_hz(2, P_VCM) * tune_hz(3, P_VCM));
    ref_period = 22 * 1e9 / target;
    cold_lock(22, ref_period, 0, lock_us, vctrl);
    check(model.band == 2 || model.band == 3, $sformatf("band %0d", model.band));
    check_held(3.0);
    end_case("between_bands", $sformatf("N = 22 at %.2f MHz, band %0d, lock %.2f us, vctrl %.3f V",
                                        1e3 / ref_period, model.band, lock_us, vctrl));
  endtask

  // Reference out of every band's reach
  // The search ends on band 0 or 7 with the count far off, so cal_fail comes
  // from acquisition's limit. The search and 16 windows take about 680
  // reference periods, which is 63 us for the slow reference.
  task automatic case_out_of_reach(input string name, input int ratio, input real target, output bit flagged);
    bit failed;
    realtime ref_period = ratio * 1e9 / target;
    begin_case(name);
    start(ratio, ref_period, 0);
    wait_for(CAL_FAIL, 800 * ref_period / 1e3, failed);
    #5000;
    check(failed, "cal_fail not raised within 800 reference periods");
    check(lock_rises == 0, "lock raised");
    check(presets == 1, "cal_fail raised without acquisition");
    check(!model.ring_en && !model.pfd_en, "ring or PFD left on");
    flagged = failed && lock_rises == 0;
    end_case(name, $sformatf("N = %0d, target %.1f MHz, cal_fail %b, band %0d, %.1f us", ratio, target / 1e6,
                             model.cal_fail, model.band, ($realtime - case_start) / 1e3 - 5.0));
  endtask

  // End band short or long at vcm, reaching its frequency inside vctrl's range
  task automatic case_end_band(input string name, input int ratio, input int band, input real share,
                               input real reach_volts);
    realtime lock_us;
    real vctrl;
    begin_case(name);
    shape_part(band, ratio * P_FREF, share, reach_volts);
    cold_lock(ratio, 1e9 / P_FREF, 0, lock_us, vctrl);
    check(model.band == band, $sformatf("band %0d", model.band));
    check($abs(vctrl - reach_volts) <= 0.05, $sformatf("vctrl %.3f V at lock, not near %.2f V", vctrl, reach_volts));
    check_held(3.0);
    end_case(name, $sformatf("N = %0d, band %0d at %.3f of the target at vcm, mean count %.1f, lock %.2f us, vctrl %.3f V",
                             ratio, model.band, share, share * WINDOW, lock_us, vctrl));
  endtask

  // Gap above a middle band, which fails at once
  task automatic case_band_gap();
    bit failed;
    real share;
    begin_case("band_gap");
    part_scale[3] = 0.95;
    part_scale[4] = 1.2;
    start(25, 1e9 / P_FREF, 0);
    share = model.part_hz(3, P_VCM) / (25 * P_FREF);
    wait_for(CAL_FAIL, 10.0, failed);
    #2000;
    check(failed, "cal_fail not raised within 10 us");
    check(model.band == 3, $sformatf("band %0d", model.band));
    check(presets == 0 && lock_rises == 0, "acquisition entered or lock raised");
    end_case("band_gap", $sformatf("band %0d at %.3f of the target at vcm, mean count %.1f, cal_fail %b", model.band,
                                   share, share * WINDOW, model.cal_fail));
  endtask

  // Ring that never starts, which fails at once from the top band
  task automatic case_dead_ring();
    bit failed;
    begin_case("dead_ring");
    start(25, 1e9 / P_FREF, 2);
    wait_for(CAL_FAIL, 10.0, failed);
    #2000;
    check(failed, "cal_fail not raised within 10 us");
    check(kicks == 2 && presets == 0 && lock_rises == 0, $sformatf("%0d kicks, %0d presets", kicks, presets));
    end_case("dead_ring", $sformatf("cal_fail %b, band %0d", model.cal_fail, model.band));
  endtask

  task automatic case_kick_fails();
    realtime lock_us;
    real vctrl;
    begin_case("kick_fails");
    cold_lock(25, 1e9 / P_FREF, 1, lock_us, vctrl);
    check(kicks == 2 && ring_stops == 1, $sformatf("%0d kicks, %0d ring stops", kicks, ring_stops));
    check_held(2.0);
    end_case("kick_fails", $sformatf("%0d kicks, band %0d, lock %.2f us", kicks, model.band, lock_us));
  endtask

  // Part whose gain puts the code beyond one end of its range
  task automatic case_gain_clamp(input string name, input real gain, input int code);
    realtime lock_us;
    real vctrl;
    begin_case(name);
    part_gain = gain;
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);
    check(model.icp == 5'(code), $sformatf("icp %0d, not %0d", model.icp, code));
    check_held(2.0);
    end_case(name, $sformatf("gain %.2f of the table, icp %0d, lock %.2f us, vctrl %.3f V", gain, model.icp, lock_us,
                             vctrl));
  endtask

  // Prescaler that stands still after the first kick, or through the first vB window
  task automatic case_prescaler_restart(input string name, input int kicks_stuck, input int presets_stuck,
                                        input real limit_us);
    realtime lock_us;
    real vctrl;
    bit locked;
    begin_case(name);
    model.failing_prescaler_kicks = kicks_stuck;
    model.failing_high_presets = presets_stuck;
    start(25, 1e9 / P_FREF, 0);
    wait_for(LOCK, limit_us, locked);
    lock_us = ($realtime - case_start) / 1e3;
    check(locked, $sformatf("no lock within %.0f us", limit_us));
    check(!model.cal_fail, "cal_fail raised");
    check(kicks == 2 && ring_stops == 1, $sformatf("%0d kicks, %0d ring stops", kicks, ring_stops));
    check(code_near(25, model.band),
          $sformatf("icp %0d, where the part's gain gives %0d", model.icp, ideal_code(25, model.band)));
    check_held(2.0);
    end_case(name, $sformatf("%0d kicks, band %0d, icp %0d, lock %.2f us", kicks, model.band, model.icp, lock_us));
    model.failing_prescaler_kicks = 0;
    model.failing_high_presets = 0;
  endtask

  // Prescaler that never runs, or a ring slower at vB than at vcm, which fail before acquisition
  task automatic case_calibration_fails(input string name, input int kicks_stuck, input real gain);
    bit failed;
    begin_case(name);
    part_gain = gain;
    model.failing_prescaler_kicks = kicks_stuck;
    start(25, 1e9 / P_FREF, 0);
    wait_for(CAL_FAIL, 20.0, failed);
    #2000;
    check(failed, "cal_fail not raised within 20 us");
    check(pfd_rises == 0 && lock_rises == 0 && !model.ring_en, "acquisition entered, lock raised or ring left on");
    check(!model.psel && model.vc_rst, "preset not back at vcm");
    end_case(name, $sformatf("%0d kicks, cal_fail %b, %.1f us", kicks, model.cal_fail,
                             ($realtime - case_start) / 1e3 - 2.0));
    model.failing_prescaler_kicks = 0;
  endtask

  task automatic case_missing_edge();
    realtime lock_us;
    real vctrl, entry;
    int band, offset;
    begin_case("missing_edge");
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);
    #5000;
    @(negedge ref_clk);
    band = model.band;
    offset = fb_rises - ref_slots;
    clear_monitors();
    skip_next = 1'b1;
    check_entry(entry);
    check_relock(band, relocked_single);
    #2000;
    @(negedge ref_clk);
    check(fb_rises - ref_slots == offset, $sformatf("slip of %0d cycles", fb_rises - ref_slots - offset));
    end_case("missing_edge", $sformatf("entry %.3f reference periods, relock %b, slip %0d", entry,
                                       relocked_single, fb_rises - ref_slots - offset));
  endtask

  task automatic case_reference_stop();
    realtime lock_us, settled_at = -1;
    real vctrl, entry, fb_hz, drift;
    int band;
    begin_case("reference_stop");
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);

    // let compensation settle before the stop
    repeat (1500) begin
      @(negedge ref_clk);
      if ($abs(ota_amps(model.v_cl) - P_LEAK) <= 0.02 * P_LEAK) begin
        settled_at = $realtime;
        break;
      end
    end
    check(settled_at >= 0, "compensation not settled within 60 us");
    #2000;
    @(negedge ref_clk);
    band = model.band;
    fb_hz = 1e9 / (fb_last - fb_before);
    clear_monitors();
    stop_next = 1'b1;
    check_entry(entry);

    // hold 10 us, then return in another phase
    #10000;
    check(model.holdover && model.ota_en && !model.pfd_en, "holdover not held with the OTA on");
    drift = (1e9 / (fb_last - fb_before)) / fb_hz - 1.0;
    check($abs(drift) < 0.01, $sformatf("frequency drift %.3f %% over 10 us", 100 * drift));
    #13.7 ref_stopped = 1'b0;
    check_relock(band, relocked_stop);
    check_held(2.0);
    end_case("reference_stop", $sformatf("entry %.3f reference periods, drift %.4f %%, relock %b", entry,
                                         100 * drift, relocked_stop));
  endtask

  task automatic case_reset_in_lock();
    realtime lock_us;
    real vctrl;
    bit locked;
    begin_case("reset_in_lock");
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);
    #3000 rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    check(!model.lock && !model.pfd_en && !model.comp_en && !model.ota_en && !model.ring_en && !model.kick,
          "loop not stopped in reset");
    check(model.vc_rst && model.comp_rst && !model.holdover && !model.cal_fail, "presets not held in reset");
    clear_monitors();
    rst_n = 1'b1;
    case_start = $realtime;
    wait_for(LOCK, 15.0, locked);
    check(locked, "no lock after reset");
    check(kicks == 1 && band_is_nearest(model.band, 25 * P_FREF), "no new search after reset");
    end_case("reset_in_lock", $sformatf("relock %.2f us after reset, band %0d", ($realtime - case_start) / 1e3,
                                        model.band));
  endtask

  task automatic case_bad_ratio(input int ratio);
    string name = $sformatf("ratio_%0d", ratio);
    begin_case(name);
    start(ratio, 1e9 / P_FREF, 0);
    #2000;
    check(model.cal_fail, "cal_fail not raised");
    check(lock_rises == 0 && kicks == 0 && !model.ring_en, "ring started or lock raised");
    end_case(name, $sformatf("cal_fail %b", model.cal_fail));
  endtask

  // Reference lost again in relock, then back for good
  // A shaped part (shaped_band 0 or more) locks low in the control window,
  // where the sag before gating leaves the least room.
  task automatic case_relock_loss(input string name, input int ratio, input int shaped_band, input real share,
                                  input real reach_volts);
    realtime lock_us;
    real vctrl, first_entry, entry, held, later;
    int band, back = 0;
    bit relocked;
    begin_case(name);
    if (shaped_band >= 0) shape_part(shaped_band, ratio * P_FREF, share, reach_volts);
    cold_lock(ratio, 1e9 / P_FREF, 0, lock_us, vctrl);
    #5000;
    @(negedge ref_clk);
    band = model.band;
    clear_monitors();
    stop_next = 1'b1;
    check_entry(first_entry);

    // return for 38 cycles or until relock has begun, then stop
    #3000;
    #13.7 ref_stopped = 1'b0;
    while (back < 38 || (!model.pfd_en && back < 200)) begin
      @(posedge ref_clk);
      back++;
    end
    check(model.pfd_en && !model.lock && !model.holdover, $sformatf("not relocking %0d cycles after the return", back));
    stop_next = 1'b1;
    check_loss(1'b1, entry, held);

    // hold 5 us, then return
    #4500;
    later = model.v_ctrl;
    check(model.holdover && !model.pfd_en && model.ota_en && !model.cal_fail, "holdover not held for 5 us");
    #13.7 ref_stopped = 1'b0;
    check_relock(band, relocked);
    check_held(2.0);
    end_case(name, $sformatf("N = %0d, stop %0d cycles after the return, gated %.2f reference periods after the missing edge, vctrl %.3f V at lock, %.3f V 0.5 us after gating, %.3f V 5 us after, relock %b",
                             ratio, back, entry, vctrl, held, later, relocked));
  endtask

  // Reference lost during acquisition
  task automatic case_acquire_loss();
    real entry, held, later, vctrl;
    int band;
    bit locked;
    begin_case("acquire_loss");
    start(25, 1e9 / P_FREF, 0);
    fork
      @(posedge model.pfd_en);
      #15000;
    join_any
    disable fork;
    check(model.pfd_en, "acquisition not reached within 15 us");

    // stop 1 us into acquisition
    repeat (25) @(posedge ref_clk);
    band = model.band;
    clear_monitors();
    stop_next = 1'b1;
    check_loss(1'b0, entry, held);

    // hold 5 us, then return
    #4500;
    later = model.v_ctrl;
    check(model.holdover && !model.pfd_en && !model.cal_fail, "holdover not held for 5 us");
    #13.7 ref_stopped = 1'b0;
    wait_for(LOCK, 20.0, locked);
    vctrl = model.v_ctrl;
    check(locked, "no lock within 20 us of the return");
    check(!model.cal_fail, "cal_fail raised");
    check(presets == 0 && ring_stops == 0 && kicks == 0 && band_changes == 0 && model.band == band,
          "acquisition ran a new search");
    check_window(vctrl, "at lock");
    check_held(2.0);
    end_case("acquire_loss", $sformatf("gated %.2f reference periods after the missing edge, vctrl %.3f V 0.5 us after gating, %.3f V 5 us after, lock %b at %.3f V",
                                       entry, held, later, locked, vctrl));
  endtask

  // Reference back at a frequency that the frozen band cannot lock to
  // A reference that the detector takes as present goes through relock to its
  // time-out. One that it never takes stays in holdover until the same budget
  // runs out. The model's vctrl runs from rail to rail, where the table part
  // reaches every reference that the detector takes, so the relock case uses
  // a part with half the table's tuning gain about vcm.
  task automatic case_wrong_return(input string name, input real share, input real gain, input bit relocks);
    realtime lock_us, returned;
    real vctrl, entry, flagged_us, held;
    int band;
    bit failed;
    begin_case(name);
    part_gain = gain;
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);
    #5000;
    @(negedge ref_clk);
    band = model.band;
    clear_monitors();
    stop_next = 1'b1;
    check_entry(entry);
    #3000;
    period = 1e9 / (share * P_FREF);
    #13.7 ref_stopped = 1'b0;
    returned = $realtime;

    // flagged within 16 windows of the return and one more for each holdover exit
    wait_for(CAL_FAIL, 18 * WINDOW * period / 1e3, failed);
    flagged_us = ($realtime - returned) / 1e3;
    check(failed, $sformatf("cal_fail not raised within %0d reference cycles", 18 * WINDOW));
    check(lock_rises == 0, "lock raised");
    check((pfd_rises > 0) == relocks, $sformatf("PFD enabled %0d times after the return", pfd_rises));

    // pumps off, band frozen and the OTA holding until reset
    repeat (2) begin
      check(model.holdover && !model.pfd_en && !model.comp_en && !model.lock && model.ota_en && model.ring_en,
            "not holding after the time-out");
      check(kicks == 0 && presets == 0 && band_changes == 0 && model.band == band, "new search after the time-out");
      #5000;
    end
    held = model.v_ctrl;
    check(model.cal_fail && lock_rises == 0, "time-out left before reset");
    if (!relocks) check_window(held, "after the time-out");
    end_case(name, $sformatf("gain %.2f of the table, reference at %.2f of nominal, relock entered %b, cal_fail %.2f us after the return, vctrl %.3f V",
                             gain, share, pfd_rises > 0, flagged_us, held));

    // reset, which starts again
    begin_case({name, "_reset"});
    cold_lock(25, 1e9 / P_FREF, 0, lock_us, vctrl);
    end_case({name, "_reset"}, $sformatf("lock %.2f us after reset, band %0d", lock_us, model.band));
  endtask

  initial begin
    string path;
    if ($value$plusargs("count_log=%s", path)) begin
      count_log = $fopen(path, "w");
      if (count_log == 0) $fatal(1, "stohold_tb: cannot write %s", path);
      $fdisplay(count_log, "constant %0d", model.ctrl.GAIN_CONSTANT);
    end
    #1 rst_n = 1'b0;
    case_cold(20);
    case_cold(25);
    case_cold(28);
    case_between_bands();
    case_end_band("top_band_short", 28, 7, 0.87, 1.0);
    case_end_band("bottom_band_long", 20, 0, 1.14, 0.65);
    case_end_band("top_band_slow", 28, 7, 0.80, 1.05);
    case_end_band("bottom_band_fast", 20, 0, 1.20, 0.62);
    // Below band 0 with vctrl at ground, where the pumps stop: the band tables run on in
    // a straight line below the control window, so any target above that stays in reach.
    case_out_of_reach("too_slow", 25, 0.9 * tune_hz(0, 0.0), slow_flagged);
    case_out_of_reach("too_fast", 28, tune_hz(7, 1.2) / 0.7, fast_flagged);
    case_band_gap();
    case_dead_ring();
    case_kick_fails();
    case_gain_clamp("gain_low", 0.4, 31);
    case_gain_clamp("gain_high", 2.0, 0);
    case_prescaler_restart("prescaler_restart", 1, 0, 15.0);
    case_prescaler_restart("high_window_restart", 0, 1, 20.0);
    case_calibration_fails("dead_prescaler", 2, 1.0);
    case_calibration_fails("falling_gain", 0, -0.5);
    case_missing_edge();
    case_reference_stop();
    case_reset_in_lock();
    case_relock_loss("relock_loss", 25, -1, 1.0, 0.0);
    case_relock_loss("relock_loss_low", 20, 0, 1.20, 0.62);
    case_acquire_loss();
    case_wrong_return("wrong_slow", 0.6, 0.5, 1'b1);
    case_wrong_return("wrong_fast", 2.0, 1.0, 1'b0);
    case_bad_ratio(19);
    case_bad_ratio(29);
    case_bad_ratio(0);
    case_bad_ratio(31);

    $display("acquisition: longest run of %0d fb edges without a reference edge, holdover at %0d", longest_present,
             model.ctrl.MISS_LIMIT);
    $display("failures = %0d", failures);
    $display("holdover_entry_ref = %.4f", worst_entry);
    $display("relock = %0d", relocked_single && relocked_stop);
    $display("cal_fail_flagged = %0d", slow_flagged && fast_flagged);
    $display("assert_failures = %0d", model.assert_failures);
    $display("calibration: %0d windows and %0d codes logged", logged_windows, logged_codes);
    if (count_log != 0) $fclose(count_log);
    $finish;
  end

  // Watchdog
  initial begin
    #2e6;
    $fatal(1, "stohold_tb: watchdog at 2 ms");
  end

endmodule
