// Stohold real-number model
`timescale 1ns/1fs

module stohold_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [4:0] n,
  output logic       fb = 1'b0
);

  `include "params.svh"

  // Controller
  wire [2:0]  band;
  wire [4:0]  icp;
  wire        psel, ring_en, kick, pfd_en, comp_en, ota_en, lim, comp_rst, vc_rst;
  wire        lock, holdover, cal_fail;
  logic [1:0] pre = 2'b00;

  stohold_ctrl ctrl (
    .clk_ref(ref_clk), .clk_fb(fb), .rst_n, .n, .pre,
    .band, .icp, .psel, .ring_en, .kick, .pfd_en, .comp_en, .ota_en, .lim,
    .comp_rst, .vc_rst, .lock, .holdover, .cal_fail
  );

  // Analog state, SI units
  real     v_c1 = P_VCM;          // C1 in series with R1
  real     v_ctrl = P_VCM;        // vctrl, across C2
  real     v_cl = P_VCM;          // integrator
  real     phase = 0.0;           // VCO cycles since the divider's last rising count
  real     pre_cycles = 0.0;      // VCO cycles counted by the prescaler since the kick
  real     comp_charge = 0.0;     // compensation pump charge of the open PFD cycle
  realtime t_state = 0;           // time the state refers to, ns
  logic    up = 1'b0, dn = 1'b0;
  logic    running = 1'b0;
  logic    divider_high = 1'b0;
  int      failing_kicks = 0;     // kicks that leave the ring latched
  int      failing_prescaler_kicks = 0;  // kicks after which the prescaler stands still
  int      failing_high_presets = 0;     // presets at vB through which it stands still
  logic    prescaler_stuck = 1'b0;
  real     tune_scale [8] = '{1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0};  // part over the table, by band
  real     tune_gain = 1.0;       // part's vctrl stretch about vcm
  int      assert_failures = 0;
  logic    reset_seen = 1'b0;

  // Controller outputs as the analog parts see them, updated only after
  // the state has been brought up to the time of a change
  logic [2:0] band_seen = 3'd0;
  logic [4:0] icp_seen = 5'd0;
  logic       comp_en_seen = 1'b0, ota_en_seen = 1'b0, comp_rst_seen = 1'b1, vc_rst_seen = 1'b1;
  logic       psel_seen = 1'b0;

  // PFD timing
  realtime up_start, dn_start, pfd_deadline;
  logic    pfd_resetting = 1'b0, pfd_cut_armed = 1'b0;
  event    poke;

  localparam real C_SUM = P_C1 + P_C2;
  localparam real TAU = P_R1 * P_C1 * P_C2 / C_SUM;
  localparam real PANEL = TAU / 8.0;
  localparam real PHASE_SLACK = 1e-6;
  localparam real V_HIGH = P_VDD * 11.0 / 19.0;

  // Currents into vctrl
  function automatic real pump_amps();
    return icp_amps(int'(icp_seen)) * (real'(up) - real'(dn));
  endfunction

  function automatic real vctrl_amps();
    return pump_amps() + (ota_en_seen ? ota_amps(v_cl) : 0.0) - P_LEAK;
  endfunction

  // Clamp to the supply
  // The pumps cannot drive the filter past the rails. Without the clamp an
  // unreachable reference walks vctrl below ground, where the band tables'
  // extended end segments still reach it, and the model locks there.
  function automatic real rail(input real volts);
    return (volts < 0.0) ? 0.0 : (volts > P_VDD) ? P_VDD : volts;
  endfunction

  // Level that the filter's preset holds vctrl at
  function automatic real preset_volts();
    return psel_seen ? V_HIGH : P_VCM;
  endfunction

  // vctrl after s seconds at a constant current
  // The mean of the two capacitor voltages ramps and their difference
  // settles with tau, which is exact for R1-C1-C2.
  function automatic real vctrl_after(input real s, input real amps);
    real mean, diff, diff_end;
    if (vc_rst_seen) return preset_volts();
    mean = (P_C1 * v_c1 + P_C2 * v_ctrl) / C_SUM + amps * s / C_SUM;
    diff_end = amps * P_R1 * P_C1 / C_SUM;
    diff = diff_end + (v_ctrl - v_c1 - diff_end) * $exp(-s / TAU);
    return rail(mean + P_C1 / C_SUM * diff);
  endfunction

  // Frequency of the part under test
  // A testbench case sets tune_scale and tune_gain to stand for a part off
  // the table, such as a slow corner with mismatch whose end band misses at
  // vcm yet reaches its frequency at another vctrl. Both are 1 for the table.
  function automatic real part_hz(input int band, input real volts);
    return tune_scale[band] * tune_hz(band, P_VCM + tune_gain * (volts - P_VCM));
  endfunction

  function automatic real vco_hz(input real s, input real amps);
    return running ? part_hz(int'(band_seen), vctrl_after(s, amps)) : 0.0;
  endfunction

  // VCO cycles over [0, s], one Simpson panel
  function automatic real cycles_in(input real s, input real amps);
    return s / 6.0 * (vco_hz(0.0, amps) + 4.0 * vco_hz(s / 2.0, amps) + vco_hz(s, amps));
  endfunction

  // Bring the state up to now
  task automatic advance();
    real s, amps, panel, cycles;
    int  panels;
    s = ($realtime - t_state) * 1e-9;
    if (s <= 0.0) return;
    amps = vctrl_amps();

    // integrate phase in panels short against tau
    if (running) begin
      panels = int'($ceil(s / PANEL));
      if (panels < 1) panels = 1;
      panel = s / panels;
      for (int i = 0; i < panels; i++) begin
        cycles = cycles_in(panel, amps);
        phase += cycles;
        if (prescaler_running()) pre_cycles += cycles;
        update_network(panel, amps);
      end
    end else update_network(s, amps);

    // compensation pump charge waits for the end of the PFD cycle
    if (comp_en_seen)
      comp_charge += icp_amps(int'(icp_seen)) / P_ALPHA * (real'(up) - real'(dn)) * s;
    if (comp_rst_seen) v_cl = P_VCM;
    t_state = $realtime;
  endtask

  // The preset holds vctrl at its tap and C1 at vcm
  // Both are buffered, and they settle within some 0.3 us of a psel edge, a
  // small part of the settling that the controller allows.
  task automatic update_network(input real s, input real amps);
    real mean, diff, diff_end;
    if (vc_rst_seen) begin
      v_ctrl = preset_volts();
      v_c1 = P_VCM;
      return;
    end
    mean = (P_C1 * v_c1 + P_C2 * v_ctrl) / C_SUM + amps * s / C_SUM;
    diff_end = amps * P_R1 * P_C1 / C_SUM;
    diff = diff_end + (v_ctrl - v_c1 - diff_end) * $exp(-s / TAU);
    v_ctrl = rail(mean + P_C1 / C_SUM * diff);
    v_c1 = rail(mean - P_C2 / C_SUM * diff);
  endtask

  // Close a PFD cycle
  task automatic pfd_clear(input logic was_reset);
    up = 1'b0;
    dn = 1'b0;
    pfd_resetting = 1'b0;
    pfd_cut_armed = 1'b0;
    if (was_reset && !vc_rst_seen) v_ctrl += P_Q_MAIN / P_C2;
    if (was_reset && comp_en_seen) comp_charge += P_Q_COMP;
    if (!comp_rst_seen) v_cl += comp_charge / P_CCL;
    comp_charge = 0.0;
  endtask

  // Arm the reset or the pulse cut after a PFD input edge
  task automatic pfd_schedule();
    if (up && dn) begin
      pfd_resetting = 1'b1;
      pfd_cut_armed = 1'b0;
      pfd_deadline = $realtime + P_T_RESET * 1e9;
    end else if ((up || dn) && lim) begin
      pfd_cut_armed = 1'b1;
      pfd_deadline = (up ? up_start : dn_start) + P_T_CUT * 1e9;
      if (pfd_deadline < $realtime) pfd_deadline = $realtime;
    end else pfd_cut_armed = 1'b0;
  endtask

  // Prescaler
  // Its state moves only while the preset holds vctrl, the only time that the
  // controller counts through it, so that long runs in lock need no event
  // each ring period. It starts from 00 at every kick.
  function automatic bit prescaler_running();
    return running && vc_rst_seen && !prescaler_stuck && !(psel_seen && failing_high_presets > 0);
  endfunction

  function automatic logic [1:0] prescaler_state();
    case (int'($floor(pre_cycles + PHASE_SLACK)) % 4)
      0:       return 2'b00;
      1:       return 2'b01;
      2:       return 2'b11;
      default: return 2'b10;
    endcase
  endfunction

  // Seconds to the prescaler's next step, or a negative value when it stands still
  function automatic real next_step();
    real hz = vco_hz(0.0, 0.0);
    if (!prescaler_running() || hz <= 0.0) return -1.0;
    return ($floor(pre_cycles + PHASE_SLACK) + 1.0 - pre_cycles) / hz;
  endfunction

  // PFD inputs
  always @(posedge ref_clk) begin
    advance();
    if (pfd_en && !up && !pfd_resetting) begin
      up = 1'b1;
      up_start = $realtime;
      pfd_schedule();
    end
    ->poke;
  end

  always @(posedge fb) begin
    advance();
    if (pfd_en && !dn && !pfd_resetting) begin
      dn = 1'b1;
      dn_start = $realtime;
      pfd_schedule();
    end
    ->poke;
  end

  // Controller outputs
  always @(band, icp, psel, comp_en, ota_en, comp_rst, vc_rst) begin
    advance();
    band_seen = band;
    icp_seen = icp;
    if (psel_seen && !psel && failing_high_presets > 0) failing_high_presets--;
    psel_seen = psel;
    comp_en_seen = comp_en;
    ota_en_seen = ota_en;
    comp_rst_seen = comp_rst;
    vc_rst_seen = vc_rst;
    ->poke;
  end

  always @(pfd_en, lim) begin
    advance();
    if (!pfd_en && (up || dn)) pfd_clear(1'b0);
    else if (!pfd_resetting) pfd_schedule();
    ->poke;
  end

  // Ring start
  // The ring only starts when kick is released with ring_en high, and a
  // failing kick leaves it latched in common mode until ring_en drops.
  always @(ring_en, kick) begin
    advance();
    if (!ring_en || kick) begin
      if (running || kick) begin
        phase = 0.0;
        pre_cycles = 0.0;
        pre = 2'b00;
        divider_high = 1'b0;
        fb = 1'b0;
      end
      running = 1'b0;
    end else if (!running && $realtime > 0) begin
      if (failing_kicks > 0) failing_kicks--;
      else begin
        running = 1'b1;
        prescaler_stuck = failing_prescaler_kicks > 0;
        if (prescaler_stuck) failing_prescaler_kicks--;
      end
    end
    ->poke;
  end

  // Event engine
  // Wakes at the next divider count, PFD deadline or panel end, and
  // early on any input change, which makes its plan stale.
  task automatic service();
    int half;
    advance();
    if ((pfd_resetting || pfd_cut_armed) && $realtime >= pfd_deadline - 1e-6)
      pfd_clear(pfd_resetting);
    pre = prescaler_state();
    half = int'(n) / 2;
    while (running) begin
      if (!divider_high && phase >= real'(half) - PHASE_SLACK) begin
        divider_high = 1'b1;
        fb <= #(P_DIV_DELAY * 1e9) 1'b0;
      end else if (divider_high && phase >= real'(n) - PHASE_SLACK) begin
        divider_high = 1'b0;
        phase -= real'(n);
        fb <= #(P_DIV_DELAY * 1e9) 1'b1;
      end else break;
    end
  endtask

  // Seconds to the next divider count within one panel, or the panel
  function automatic real next_count(input real amps);
    real target, s, f;
    target = (divider_high ? real'(n) : real'(int'(n) / 2)) - phase;
    if (vc_rst_seen) return target / vco_hz(0.0, amps);
    if (cycles_in(PANEL, amps) < target) return PANEL;
    s = target / vco_hz(0.0, amps);
    if (s > PANEL) s = PANEL;
    for (int i = 0; i < 4; i++) begin
      f = vco_hz(s, amps);
      s -= (cycles_in(s, amps) - target) / f;
      if (s < 0.0) s = 0.0;
      if (s > PANEL) s = PANEL;
    end
    return s;
  endfunction

  initial begin : engine
    realtime wait_ns, step_ns;
    forever begin
      service();
      wait_ns = -1.0;
      if (running) wait_ns = next_count(vctrl_amps()) * 1e9;
      step_ns = next_step() * 1e9;
      if (step_ns >= 0.0 && (wait_ns < 0.0 || step_ns < wait_ns)) wait_ns = step_ns;
      if ((pfd_resetting || pfd_cut_armed) && (wait_ns < 0.0 || pfd_deadline - $realtime < wait_ns))
        wait_ns = pfd_deadline - $realtime;
      if (wait_ns < 0.0) @(poke);
      else begin
        fork
          #(wait_ns);
          @(poke);
        join_any
        disable fork;
      end
    end
  end

  // Assertions
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge ref_clk or negedge fb) begin
    if (reset_seen)
      // Icarus misreads $isunknown on a concatenation of nets, so the parity is tested instead
      assert ((^{band, icp, psel, ring_en, kick, pfd_en, comp_en, ota_en, lim,
                 comp_rst, vc_rst, lock, holdover, cal_fail}) !== 1'bx)
      else begin
        assert_failures++;
        $error("controller output unknown");
      end
    if (lock)
      assert (v_ctrl >= 0.5 && v_ctrl <= 1.2)
      else begin
        assert_failures++;
        $error("vctrl %.3f V outside 0.5 to 1.2 V in lock", v_ctrl);
      end
    if (lock)
      assert (pfd_en && comp_en && ota_en && lim && !comp_rst && !vc_rst && !holdover && !cal_fail)
      else begin
        assert_failures++;
        $error("lock raised with the loop not closed");
      end
    if (reset_seen)
      assert (!psel || vc_rst)
      else begin
        assert_failures++;
        $error("psel high with the preset off");
      end
    // The OTA holds vctrl in holdover once the integrator has been released
    if (holdover)
      assert ((ota_en || comp_rst) && !pfd_en && !comp_en && !lock)
      else begin
        assert_failures++;
        $error("holdover without the pumps gated and the OTA on");
      end
  end

endmodule
