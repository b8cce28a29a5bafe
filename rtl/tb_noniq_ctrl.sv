// noniq control testbench with a behavioural loop

`timescale 1ns/1ps

module tb_noniq_ctrl;

  localparam real TCLK = 10000.0;
  localparam real TSTEP = 100.0;
  localparam real TEXC = 256.0 * TCLK;
  localparam real CF = 8.0e-12;
  localparam real VCM = 0.85;
  localparam real PI = 3.14159265358979;
  localparam int  WAKE_CLOCKS = 14;
  localparam int  VALID_DELAY = 14;

  // Every clock of a window carries one packet, so the counter has the parity of 256 N and
  // lands on an even number. The one-count residue sits on that grid, which puts the bound at
  // 1.5 counts. The half count moves a count by at most one, toward the ideal, within that bound.
  localparam real COUNT_TOLERANCE = 1.5;

  // The decision is strobed half a clock before its packet, so the integrator can end a window
  // half a packet beyond the one-count band: residue under 1.5 counts where the current is near
  // zero at the window edges. Its sign then puts the ideal within one count of counter + e/2,
  // and rounding adds half a count: 0.5 + K against K x ideal, 1.5 counts at TRIM = 0.
  function automatic real half_count_bound(input int trim_code);
    return 0.5 + (1.0 + trim_code / 4096.0);
  endfunction

  // A current that is not at zero at the window edges leaves a larger residue, up to 2 counts
  // at 60 nA and 22 deg in the loop model.
  localparam real LEAD_TOLERANCE = 2.5;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b1;
  logic        range_i = 1'b0;
  logic        mode_i = 1'b0;
  logic [1:0]  nper_i = 2'd0;
  logic [8:0]  trim_i = 9'd0;
  logic        cmp = 1'b0;
  logic [15:0] count;
  logic        valid, ready, ovr, sync, pda, az, flip, up, dn, rng;

  noniq_ctrl dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .range_i(range_i), .mode_i(mode_i), .nper_i(nper_i),
    .trim_i(trim_i), .cmp(cmp), .count(count), .valid(valid), .ready(ready), .ovr(ovr), .sync(sync),
    .pda(pda), .az(az), .flip(flip), .up(up), .dn(dn), .rng(rng)
  );

  // Run the clock, rising edges at odd multiples of half a period
  always #(TCLK / 2.0) clk = ~clk;

  // Excitation I(t) = A sin(2 pi (t - t0) / T + theta)
  real exc_amp = 0.0;
  real exc_theta = 0.0;
  real exc_t0 = 0.0;
  bit  exc_gated = 1'b0;

  // Return cos of the excitation phase, held at t0 while the excitation is gated off
  function automatic real exc_cos(input real t);
    real t_eff;
    t_eff = (exc_gated && t < exc_t0) ? exc_t0 : t;
    return $cos(2.0 * PI * (t_eff - exc_t0) / TEXC + exc_theta);
  endfunction

  // Integrate in steps centred between clock edges, so that no step sees an edge
  real vint = 0.0;
  real vout = VCM;

  initial begin
    real t, phi, packet, iref, charge_scale, cos_start, cos_end;
    #(TSTEP / 2.0);
    cos_start = 1.0;
    forever begin
      t = $realtime;
      cos_end = exc_cos(t + TSTEP / 2.0);
      if (pda || az) begin
        vint = 0.0;
      end else begin
        phi = flip ? -1.0 : 1.0;
        iref = rng ? 12.5e-9 : 50.0e-9;
        packet = up ? iref : (dn ? -iref : 0.0);
        charge_scale = exc_amp * TEXC * 1.0e-9 / (2.0 * PI);
        vint = vint + phi * (charge_scale * (cos_start - cos_end) + packet * TSTEP * 1.0e-9) / CF;
      end
      cos_start = cos_end;
      vout = flip ? VCM + vint : VCM - vint;
      #(TSTEP);
    end
  end

  // Strobe the comparator on the rising edge
  // A forced comparator asks for the packet of one weight on every clock, which no loop can
  // do across a flip; it reaches the largest counts.
  bit cmp_forced = 1'b0;
  bit forced_positive = 1'b1;

  always @(posedge clk)
    cmp <= cmp_forced ? (forced_positive ? dut.flip_next : !dut.flip_next) : (vout > VCM);

  // Count falling edges since the release
  int edge_index = 0;

  always @(negedge clk) begin
    if (pd || !rst_n)
      edge_index = 0;
    else
      edge_index = edge_index + 1;
  end

  // Check the invariants in the middle of every clock
  int invariant_errors = 0;
  bit in_window_before = 1'b0;
  bit after_window = 1'b0;

  always @(posedge clk) begin
    after_window = !dut.in_window && in_window_before;
    in_window_before = dut.in_window;
    if (pda && (az || flip || up || dn || valid || ready || ovr || sync || count != 16'd0)) begin
      if (invariant_errors < 5)
        $display("  invariant: output active with pda at %0t", $time);
      invariant_errors++;
    end
    if (az && (up || dn || flip)) begin
      if (invariant_errors < 5)
        $display("  invariant: packet or flip during az at %0t", $time);
      invariant_errors++;
    end
    if (!pda && !az && (up == dn) && !(up == 1'b0 && after_window)) begin
      if (invariant_errors < 5)
        $display("  invariant: not exactly one of up and dn at %0t", $time);
      invariant_errors++;
    end
    if (after_window && (up || dn)) begin
      if (invariant_errors < 5)
        $display("  invariant: packet in the clock after a window at %0t", $time);
      invariant_errors++;
    end
  end

  // Measure every valid pulse
  real valid_rise = 0.0;
  int  valid_pulses = 0;
  int  valid_width_errors = 0;

  always @(posedge valid)
    valid_rise = $realtime;

  always @(negedge valid) begin
    valid_pulses++;
    if (!pd && rst_n && $realtime - valid_rise != TCLK) begin
      $display("  valid was high for %0.0f ns at %0t", $realtime - valid_rise, $time);
      valid_width_errors++;
    end
  end

  // Tally the packets of every window and predict the published count from the rule
  // COUNT = round((2 x tally + e) x (4096 + TRIM) / 8192), a half toward the sign of e, where e is the
  // weight of the packet that the decision in the quiet clock after the window asks for.
  int  tally = 0;
  int  tally_trim = 0;
  int  tally_e = 0;
  int  expected_count = 0;
  int  clocks_since_window = -1;
  bit  quiet_flip = 1'b0;
  bit  quiet_pending = 1'b0;
  bit  window_seen = 1'b0;
  int  rule_errors = 0;
  int  latency_errors = 0;

  function automatic int published(input int counter_value, input int e, input int trim_code);
    longint shifted;
    shifted = longint'(2 * counter_value + e) * longint'(4096 + trim_code) + 4096 - (e < 0 ? 1 : 0);
    if (shifted >= 0)
      return int'(shifted / 8192);
    return -int'((-shifted + 8191) / 8192);
  endfunction

  always @(posedge clk) begin
    if (pd || !rst_n) begin
      window_seen = 1'b0;
      clocks_since_window = -1;
    end else if (dut.in_window) begin
      if (!window_seen) begin
        tally = 0;
        tally_trim = $signed(trim_i);
      end
      window_seen = 1'b1;
      if (up || dn)
        tally += (dn ^ flip) ? 1 : -1;
    end else if (window_seen) begin
      window_seen = 1'b0;
      quiet_flip = flip;
      quiet_pending = 1'b1;
      clocks_since_window = 0;
    end else if (clocks_since_window >= 0) begin
      clocks_since_window++;
    end
    if (valid) begin
      if (clocks_since_window != VALID_DELAY) begin
        if (latency_errors < 5)
          $display("  valid %0d clocks after the quiet clock, expected %0d", clocks_since_window, VALID_DELAY);
        latency_errors++;
      end
      if ($signed(count) != expected_count) begin
        if (rule_errors < 5)
          $display("  rule: count %0d, expected %0d from tally %0d, e %0d, trim %0d",
                   $signed(count), expected_count, tally, tally_e, tally_trim);
        rule_errors++;
      end
      clocks_since_window = -1;
    end
  end

  // Take e from the decision strobed in the quiet clock, registered at its end
  always @(negedge clk) begin
    if (quiet_pending) begin
      quiet_pending = 1'b0;
      tally_e = (!cmp ^ quiet_flip) ? 1 : -1;
      expected_count = published(tally, tally_e, tally_trim);
    end
  end

  // Compare the sequence with its reference while the inputs stay constant
  bit       sequence_check = 1'b0;
  int       sequence_errors = 0;
  int       ref_periods = 1;
  bit       ref_mode = 1'b0;

  always @(posedge clk) begin
    int  j, p, pos, cycle, phase;
    bit  e_pda, e_az, e_sync, e_flip, e_ready, e_valid, e_window, e_packet, phi_minus;
    if (sequence_check && !pd && rst_n) begin
      j = edge_index - 1;
      e_pda = (j < 2);
      e_az = (j >= 2 && j < WAKE_CLOCKS);
      e_sync = 1'b0;
      e_flip = 1'b0;
      e_ready = 1'b0;
      e_valid = 1'b0;
      e_packet = 1'b0;
      if (j >= WAKE_CLOCKS) begin
        p = j - WAKE_CLOCKS;
        phase = p % 256;
        cycle = (ref_periods + 1) * 256;
        pos = p % cycle;
        e_window = (pos < ref_periods * 256);
        e_az = !e_window && phase >= 248;
        e_sync = (phase < 128);
        phi_minus = ref_mode ? (phase >= 64 && phase < 192) : (phase >= 128);
        e_flip = !e_az && phi_minus;
        e_ready = 1'b1;
        e_valid = (pos == ref_periods * 256 + VALID_DELAY);
        e_packet = !e_az && pos != ref_periods * 256;
      end
      if ({pda, az, sync, flip, ready, valid, up | dn} !== {e_pda, e_az, e_sync, e_flip, e_ready, e_valid, e_packet}) begin
        if (sequence_errors < 5)
          $display("  sequence: clock %0d has pda az sync flip ready valid packet %b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b",
                   j, pda, az, sync, flip, ready, valid, up | dn, e_pda, e_az, e_sync, e_flip, e_ready, e_valid, e_packet);
        sequence_errors++;
      end
    end
  end

  // Track the longest run of equal decisions inside a window
  int run_now = 0;
  int run_longest = 0;
  bit up_last = 1'b0;

  always @(posedge clk) begin
    if (dut.in_window) begin
      run_now = (up == up_last) ? run_now + 1 : 1;
      if (run_now > run_longest)
        run_longest = run_now;
    end else begin
      run_now = 0;
    end
    up_last = up;
  end

  // Bookkeeping of checks
  int failures = 0;
  int checks = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) begin
      $display("  pass  %s: %s", name, detail);
    end else begin
      failures++;
      $display("  FAIL  %s: %s", name, detail);
    end
  endtask

  function automatic real ideal_count(input real amp, input real theta_deg, input bit mode,
                                      input bit range_bit, input int periods);
    real iref, projection;
    iref = range_bit ? 12.5e-9 : 50.0e-9;
    projection = mode ? $sin(theta_deg * PI / 180.0) : $cos(theta_deg * PI / 180.0);
    return 2.0 / PI * 256.0 * periods * amp * projection / iref;
  endfunction

  function automatic int periods_of(input logic [1:0] code);
    case (code)
      2'd0:    return 1;
      2'd1:    return 4;
      2'd2:    return 16;
      default: return 64;
    endcase
  endfunction

  // Power down, set the inputs and release, returning the first falling edge that sees pd low
  real first_edge = 0.0;
  real window_start = 0.0;

  task automatic wake(input bit mode, input bit range_bit, input logic [1:0] nper,
                      input real amp, input real theta_deg, input real shift_clocks, input bit gated);
    pd = 1'b1;
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #(TCLK / 10.0);
    mode_i = mode;
    range_i = range_bit;
    nper_i = nper;
    pd = 1'b0;
    @(negedge clk);
    first_edge = $realtime;
    window_start = first_edge + WAKE_CLOCKS * TCLK;
    exc_amp = amp;
    exc_theta = theta_deg * PI / 180.0;
    exc_t0 = window_start + shift_clocks * TCLK;
    exc_gated = gated;
  endtask

  // Wait for the next valid, bounded by a clock count
  bit         got_valid;
  logic [15:0] got_count;
  bit         got_ovr;
  real        got_time;

  task automatic wait_valid(input int limit);
    got_valid = 1'b0;
    for (int k = 0; k < limit && !got_valid; k++) begin
      @(posedge clk);
      if (valid) begin
        got_valid = 1'b1;
        got_count = count;
        got_ovr = ovr;
        got_time = $realtime;
      end
    end
  endtask

  function automatic string count_text(input logic [15:0] value, input real ideal, input real tolerance);
    return $sformatf("count %0d, ideal %0.2f, tolerance %0.1f", $signed(value), ideal, tolerance);
  endfunction

  // Run one or more windows with constant inputs and check the counts
  task automatic run_counts(input string name, input bit mode, input bit range_bit, input logic [1:0] nper,
                            input real amp, input real theta_deg, input real shift_clocks, input bit gated,
                            input real ideal, input real tolerance, input int windows,
                            input int expect_ovr);
    int periods, invariant_before, sequence_before, width_before, rule_before, latency_before;
    real first_count;
    periods = periods_of(nper);
    $display("case %s", name);
    invariant_before = invariant_errors;
    width_before = valid_width_errors;
    rule_before = rule_errors;
    latency_before = latency_errors;
    sequence_errors = 0;
    ref_periods = periods;
    ref_mode = mode;
    sequence_check = 1'b1;
    run_longest = 0;
    wake(mode, range_bit, nper, amp, theta_deg, shift_clocks, gated);
    for (int w = 0; w < windows; w++) begin
      wait_valid((periods + 1) * 256 + 2 * WAKE_CLOCKS);
      if (!got_valid) begin
        check(name, 1'b0, $sformatf("window %0d gave no valid", w + 1));
      end else begin
        if (tolerance >= 0.0)
          check(name, $abs($itor($signed(got_count)) - ideal) <= tolerance,
                $sformatf("window %0d %s", w + 1, count_text(got_count, ideal, tolerance)));
        if (expect_ovr >= 0)
          check(name, got_ovr == expect_ovr, $sformatf("window %0d ovr %0d, expected %0d", w + 1, got_ovr, expect_ovr));
        if (w == 0)
          first_count = $signed(got_count);
        else
          check(name, $abs($itor($signed(got_count)) - first_count) <= 1.0,
                $sformatf("window %0d count %0d against the first %0.0f", w + 1, $signed(got_count), first_count));
      end
    end
    @(posedge clk);
    sequence_check = 1'b0;
    $display("  longest run of equal decisions %0d clocks", run_longest);
    check(name, sequence_errors == 0, $sformatf("sequence against its reference, %0d mismatched clocks", sequence_errors));
    check(name, invariant_errors == invariant_before && valid_width_errors == width_before,
          $sformatf("invariants, %0d broken, %0d valid pulses of wrong width",
                    invariant_errors - invariant_before, valid_width_errors - width_before));
    check(name, rule_errors == rule_before && latency_errors == latency_before,
          $sformatf("published rule and valid latency, %0d counts and %0d latencies wrong",
                    rule_errors - rule_before, latency_errors - latency_before));
  endtask

  // Change one input in the middle of the first window and read two windows
  localparam int CHANGE_RANGE = 0;
  localparam int CHANGE_MODE = 1;
  localparam int CHANGE_NPER = 2;

  task automatic run_midwindow_change(input string name, input int what, input bit mode, input bit range_bit,
                                      input logic [1:0] nper, input real amp, input real theta_deg,
                                      input bit new_value_bit, input logic [1:0] new_nper,
                                      input real ideal_first, input real ideal_second, input real tolerance);
    int periods_first, periods_second;
    real t_first;
    bit rng_first_ok;
    periods_first = periods_of(nper);
    periods_second = (what == CHANGE_NPER) ? periods_of(new_nper) : periods_first;
    $display("case %s", name);
    wake(mode, range_bit, nper, amp, theta_deg, 0.0, 1'b0);

    // Change the input 130 clocks into the first window, between edges
    repeat (WAKE_CLOCKS + 130) @(negedge clk);
    #(TCLK / 4.0);
    check(name, rng == range_bit, $sformatf("rng %0d before the change, RANGE %0d", rng, range_bit));
    if (what == CHANGE_RANGE)
      range_i = new_value_bit;
    else if (what == CHANGE_MODE)
      mode_i = new_value_bit;
    else
      nper_i = new_nper;
    @(posedge clk);
    check(name, rng == range_bit, $sformatf("rng %0d after the change, held at %0d", rng, range_bit));

    wait_valid(periods_first * 256 + 2 * WAKE_CLOCKS);
    t_first = got_time;
    check(name, got_valid && $abs($itor($signed(got_count)) - ideal_first) <= tolerance,
          $sformatf("first window %s", count_text(got_count, ideal_first, tolerance)));
    check(name, got_valid && got_time - first_edge == (WAKE_CLOCKS + periods_first * 256 + VALID_DELAY) * TCLK + TCLK / 2.0,
          $sformatf("first valid %0.0f clocks after the first edge", (got_time - first_edge) / TCLK));

    wait_valid((periods_second + 1) * 256 + 2 * WAKE_CLOCKS);
    check(name, got_valid && $abs($itor($signed(got_count)) - ideal_second) <= tolerance,
          $sformatf("second window %s", count_text(got_count, ideal_second, tolerance)));
    check(name, got_valid && got_time - t_first == (periods_second + 1) * 256 * TCLK,
          $sformatf("second valid %0.0f clocks after the first", (got_time - t_first) / TCLK));
    if (what == CHANGE_RANGE)
      check(name, rng == new_value_bit, $sformatf("rng %0d in the second window", rng));
  endtask

  // Abort a window with power-down or reset and check the outputs
  task automatic run_abort(input string name, input bit use_reset, input bit mid_multiply);
    real full_scale;
    int pulses_before;
    bit outputs_clear;
    bit stayed_clear;
    $display("case %s", name);
    full_scale = ideal_count(60.0e-9, 0.0, 1'b0, 1'b0, 1);
    wake(1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0);
    wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    check(name, got_valid && $abs($itor($signed(got_count)) - full_scale) <= COUNT_TOLERANCE,
          $sformatf("first window %s", count_text(got_count, full_scale, COUNT_TOLERANCE)));

    // Assert in the middle of the second window or of its scaling, between edges
    repeat (mid_multiply ? 2 * 256 + 7 - VALID_DELAY : 256 + 128) @(negedge clk);
    #(TCLK / 5.0);
    check(name, count != 16'd0 && ready && !pda, "count held, ready and pda low before the abort");
    if (mid_multiply)
      check(name, dut.scaling && !dut.in_window, $sformatf("abort at scaling step %0d", dut.step));
    if (use_reset)
      rst_n = 1'b0;
    else
      pd = 1'b1;
    #1;
    outputs_clear = (count == 16'd0) && !valid && !ready && !ovr && !sync && pda && !az && !flip && !up && !dn;
    check(name, outputs_clear, $sformatf("outputs 1 ns after the abort: count %0d valid %0d ready %0d pda %0d",
                                         count, valid, ready, pda));

    // Keep clocking through the time the window would have ended
    pulses_before = valid_pulses;
    stayed_clear = 1'b1;
    repeat (600) begin
      @(posedge clk);
      if (count != 16'd0 || valid || ready || !pda || up || dn || flip || az)
        stayed_clear = 1'b0;
    end
    check(name, stayed_clear && valid_pulses == pulses_before,
          $sformatf("outputs held clear for 600 clocks, %0d valid pulses", valid_pulses - pulses_before));
    rst_n = 1'b1;
  endtask

  // Sweep in-phase currents through one window and compare the residue with its bound
  task automatic run_residue_sweep(input string name, input int trim_code, input int points);
    real gain, amp, ideal, error, counter_error, worst, worst_counter, bound, sum_abs, sum_abs_counter;
    int rule_before;
    $display("case %s", name);
    gain = 1.0 + trim_code / 4096.0;
    bound = half_count_bound(trim_code);
    worst = 0.0;
    worst_counter = 0.0;
    sum_abs = 0.0;
    sum_abs_counter = 0.0;
    rule_before = rule_errors;
    trim_i = trim_code[8:0];
    for (int k = 0; k < points; k++) begin
      amp = (0.37 + 1.913 * k) * 1.0e-9;
      ideal = gain * ideal_count(amp, (k % 2) ? 180.0 : 0.0, 1'b0, 1'b0, 1);
      wake(1'b0, 1'b0, 2'd0, amp, (k % 2) ? 180.0 : 0.0, 0.0, 1'b0);
      wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
      if (!got_valid) begin
        check(name, 1'b0, $sformatf("%0.2f nA gave no valid", amp * 1.0e9));
      end else begin
        error = $itor($signed(got_count)) - ideal;
        counter_error = $itor(published(tally, 0, trim_code)) - ideal;
        $display("  %6.2f nA: count %0d, ideal %0.2f, error %+0.2f, tally %0d, e %+0d, counter alone %+0.2f",
                 (k % 2) ? -amp * 1.0e9 : amp * 1.0e9, $signed(got_count), ideal, error, tally, tally_e,
                 counter_error);
        sum_abs += $abs(error);
        sum_abs_counter += $abs(counter_error);
        if ($abs(error) > worst)
          worst = $abs(error);
        if ($abs(counter_error) > worst_counter)
          worst_counter = $abs(counter_error);
      end
    end
    trim_i = 9'd0;
    $display("  largest error %0.3f counts with the half count, %0.3f from the counter alone", worst, worst_counter);
    $display("  mean |error| %0.3f counts with the half count, %0.3f from the counter alone",
             sum_abs / points, sum_abs_counter / points);
    check(name, worst <= bound, $sformatf("largest error %0.3f, bound %0.3f", worst, bound));
    check(name, rule_errors == rule_before, $sformatf("published rule, %0d counts wrong", rule_errors - rule_before));
  endtask

  // Force every packet to one weight and check the published count against its literal value
  task automatic run_forced(input string name, input logic [1:0] nper, input bit positive, input int trim_code,
                            input int expected);
    int periods;
    $display("case %s", name);
    periods = periods_of(nper);
    trim_i = trim_code[8:0];
    cmp_forced = 1'b1;
    forced_positive = positive;
    wake(1'b0, 1'b0, nper, 0.0, 0.0, 0.0, 1'b0);
    wait_valid(periods * 256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    cmp_forced = 1'b0;
    trim_i = 9'd0;
    check(name, got_valid && $signed(got_count) == expected && got_ovr,
          $sformatf("count %0d, expected %0d, ovr %0d, tally %0d, e %+0d", $signed(got_count), expected,
                    got_ovr, tally, tally_e));
  endtask

  // Overrange on the 12.5 nA range, then RANGE to 50 nA in the idle period
  task automatic run_range_after_overrange(input string name);
    real amp, ideal, swing;
    $display("case %s", name);
    amp = 22.0e-9;
    ideal = ideal_count(amp, 0.0, 1'b0, 1'b0, 1);
    wake(1'b0, 1'b1, 2'd0, amp, 0.0, 0.0, 1'b0);
    wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    check(name, got_valid && got_ovr, $sformatf("first window on 12.5 nA: count %0d, ovr %0d",
                                                $signed(got_count), got_ovr));

    // Change RANGE in idle phase 31, between edges
    repeat (32 - VALID_DELAY - 1) @(negedge clk);
    #(TCLK / 4.0);
    range_i = 1'b0;
    @(posedge clk);
    check(name, rng == 1'b1, $sformatf("rng %0d before the next falling edge", rng));
    @(posedge clk);
    check(name, rng == 1'b0 && dut.phase == 8'd32, $sformatf("rng %0d in the idle loop at phase %0d", rng, dut.phase));

    // Measure the integrator over idle phases 128 to 247
    repeat (128 - 32 - 1) @(posedge clk);
    swing = 0.0;
    repeat (120) begin
      @(posedge clk);
      if ($abs(vout - VCM) > swing)
        swing = $abs(vout - VCM);
    end
    $display("  largest |OUT - VCM| over idle phases 128 to 247: %0.1f mV", swing * 1.0e3);
    check(name, swing < 0.15, $sformatf("idle loop back in range, %0.1f mV", swing * 1.0e3));

    wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    check(name, got_valid && $abs($itor($signed(got_count)) - ideal) <= COUNT_TOLERANCE && !got_ovr,
          $sformatf("next window on 50 nA: %s, ovr %0d", count_text(got_count, ideal, COUNT_TOLERANCE), got_ovr));
  endtask

  // Check the wake-up timing
  task automatic run_wake(input string name);
    real ready_rise;
    real pda_fall;
    $display("case %s", name);
    wake(1'b0, 1'b0, 2'd0, 0.0, 0.0, 0.0, 1'b0);
    ready_rise = -1.0;
    pda_fall = -1.0;
    for (int k = 0; k < 40 && ready_rise < 0.0; k++) begin
      @(negedge clk);
      #1;
      if (!pda && pda_fall < 0.0)
        pda_fall = $realtime - 1.0;
      if (ready)
        ready_rise = $realtime - 1.0;
    end
    check(name, pda_fall - first_edge == 2.0 * TCLK,
          $sformatf("pda falls %0.1f clocks after the first edge that sees pd low", (pda_fall - first_edge) / TCLK));
    check(name, ready_rise - first_edge == WAKE_CLOCKS * TCLK,
          $sformatf("ready rises %0.1f clocks after the first edge that sees pd low", (ready_rise - first_edge) / TCLK));
  endtask

  // Stop the run if it hangs, so that the final line goes missing
  initial begin
    #(2.0e9);
    $display("timeout: bench stopped before its end");
    $finish;
  end

  initial begin
    real full;
    full = ideal_count(60.0e-9, 0.0, 1'b0, 1'b0, 1);

    $display("noniq_ctrl bench started");
    run_wake("wake_timing");

    // Check sign and scale (DR-1)
    run_counts("dr1_real_60na_gated", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b1, full, COUNT_TOLERANCE, 1, 0);
    run_counts("dr1_real_60na_running", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0, full, COUNT_TOLERANCE, 1, 0);
    run_counts("dr1_real_minus_60na", 1'b0, 1'b0, 2'd0, 60.0e-9, 180.0, 0.0, 1'b0, -full, COUNT_TOLERANCE, 1, 0);
    run_counts("dr1_imag_lead_22deg", 1'b1, 1'b0, 2'd0, 60.0e-9, 22.0, 0.0, 1'b0,
               ideal_count(60.0e-9, 22.0, 1'b1, 1'b0, 1), LEAD_TOLERANCE, 1, 0);
    run_counts("dr1_imag_lag_22deg", 1'b1, 1'b0, 2'd0, 60.0e-9, -22.0, 0.0, 1'b0,
               ideal_count(60.0e-9, -22.0, 1'b1, 1'b0, 1), LEAD_TOLERANCE, 1, 0);
    run_counts("dr1_real_12na_range1", 1'b0, 1'b1, 2'd0, 12.0e-9, 0.0, 0.0, 1'b0,
               ideal_count(12.0e-9, 0.0, 1'b0, 1'b1, 1), COUNT_TOLERANCE, 1, 0);

    // Check a resistive current in quadrature against clock alignment (DR-2)
    for (int a = 0; a < 2; a++) begin
      for (int s = -1; s <= 1; s++) begin
        real amp;
        amp = (a == 0) ? 40.0e-9 : 60.0e-9;
        run_counts($sformatf("dr2_quadrature_%0dna_shift_%0.1f", a == 0 ? 40 : 60, 0.3 * s),
                   1'b1, 1'b0, 2'd0, amp, 0.0, 0.3 * s, 1'b0, 0.0, 2.0, 1, 0);
      end
    end

    // Check the overrange flag (DR-3)
    for (int a = 0; a < 3; a++) begin
      real amp;
      int  nanoamps;
      nanoamps = (a == 0) ? 47 : (a == 1) ? 50 : 60;
      amp = nanoamps * 1.0e-9;
      run_counts($sformatf("dr3_real_%0dna", nanoamps), 1'b0, 1'b0, 2'd0, amp, 0.0, 0.0, 1'b0,
                 ideal_count(amp, 0.0, 1'b0, 1'b0, 1), COUNT_TOLERANCE, 1, 0);
      run_counts($sformatf("dr3_imag_%0dna_in_phase", nanoamps), 1'b1, 1'b0, 2'd0, amp, 0.0, 0.0, 1'b0,
                 0.0, -1.0, 1, 0);
      run_counts($sformatf("dr3_imag_%0dna_lead_90deg", nanoamps), 1'b1, 1'b0, 2'd0, amp, 90.0, 0.0, 1'b0,
                 0.0, -1.0, 1, 0);
    end
    run_counts("dr3_real_300na", 1'b0, 1'b0, 2'd0, 300.0e-9, 0.0, 0.0, 1'b0, 0.0, -1.0, 1, 1);
    run_counts("dr3_imag_300na_lead_90deg", 1'b1, 1'b0, 2'd0, 300.0e-9, 90.0, 0.0, 1'b0, 0.0, -1.0, 1, 1);

    // Change the inputs in the middle of a window (DR-7)
    run_midwindow_change("dr7_range_0_to_1", CHANGE_RANGE, 1'b0, 1'b0, 2'd0, 10.0e-9, 0.0, 1'b1, 2'd0,
                         ideal_count(10.0e-9, 0.0, 1'b0, 1'b0, 1), ideal_count(10.0e-9, 0.0, 1'b0, 1'b1, 1),
                         COUNT_TOLERANCE);
    run_midwindow_change("dr7_range_1_to_0", CHANGE_RANGE, 1'b0, 1'b1, 2'd0, 10.0e-9, 0.0, 1'b0, 2'd0,
                         ideal_count(10.0e-9, 0.0, 1'b0, 1'b1, 1), ideal_count(10.0e-9, 0.0, 1'b0, 1'b0, 1),
                         COUNT_TOLERANCE);
    run_midwindow_change("mode_0_to_1", CHANGE_MODE, 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 1'b1, 2'd0,
                         full, 0.0, 2.0);
    run_midwindow_change("nper_1_to_4", CHANGE_NPER, 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 1'b0, 2'd1,
                         full, 4.0 * full, COUNT_TOLERANCE);

    // Run longer windows and repeats
    run_counts("nper4_60na", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full, COUNT_TOLERANCE, 1, 0);
    run_counts("nper16_60na", 1'b0, 1'b0, 2'd2, 60.0e-9, 0.0, 0.0, 1'b0, 16.0 * full, COUNT_TOLERANCE, 1, 0);
    run_counts("nper64_60na", 1'b0, 1'b0, 2'd3, 60.0e-9, 0.0, 0.0, 1'b0, 64.0 * full, COUNT_TOLERANCE, 1, 0);
    run_counts("second_window_60na", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0, full, COUNT_TOLERANCE, 3, 0);

    // Abort a window by power-down and by reset
    run_abort("pd_mid_window", 1'b0, 1'b0);
    run_abort("reset_mid_window", 1'b1, 1'b0);
    run_abort("pd_mid_multiply", 1'b0, 1'b1);
    run_abort("reset_mid_multiply", 1'b1, 1'b1);

    // Scale by the gain trim, both signs and the extreme codes
    trim_i = 9'sd100;
    run_counts("trim_plus_100", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full * (1.0 + 100 / 4096.0),
               half_count_bound(100), 1, 0);
    trim_i = -9'sd100;
    run_counts("trim_minus_100", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full * (1.0 - 100 / 4096.0),
               half_count_bound(-100), 1, 0);
    trim_i = 9'sd255;
    run_counts("trim_plus_255", 1'b0, 1'b0, 2'd2, 60.0e-9, 180.0, 0.0, 1'b0, -16.0 * full * (1.0 + 255 / 4096.0),
               half_count_bound(255), 1, 0);
    trim_i = -9'sd256;
    run_counts("trim_minus_256", 1'b0, 1'b0, 2'd2, 60.0e-9, 0.0, 0.0, 1'b0, 16.0 * full * (1.0 - 256 / 4096.0),
               half_count_bound(-256), 1, 0);
    trim_i = 9'd0;

    // Round a half count toward the residue, 256.5 in both signs
    run_forced("half_count_round_plus", 2'd0, 1'b1, 0, 257);
    run_forced("half_count_round_minus", 2'd0, 1'b0, 0, -257);

    // Reach the largest counts, 16384 packets of one weight
    run_forced("largest_count_trim_plus_255", 2'd3, 1'b1, 255, 17405);
    run_forced("largest_negative_count_trim_plus_255", 2'd3, 1'b0, 255, -17405);
    run_forced("largest_count_trim_minus_256", 2'd3, 1'b1, -256, 15360);

    // Bound the residue with the half count (DR-10)
    run_residue_sweep("residue_trim_0", 0, 32);
    run_residue_sweep("residue_trim_plus_255", 255, 32);
    run_residue_sweep("residue_trim_minus_256", -256, 32);

    // Follow RANGE in the idle loop (DR-14)
    run_range_after_overrange("dr14_range_after_overrange");

    $display("noniq_ctrl bench finished, %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
