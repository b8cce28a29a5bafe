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
  localparam int  VALID_DELAY = 25;
  localparam int  EXTENSION_CLOCKS = 25;
  localparam int  FULL_PACKETS_MAX = 6;
  localparam int  OVR_RUN = 112;
  localparam int  AZ_FIRST_PHASE = 248;
  localparam int  BZ_LAST_PHASE = 253;
  localparam int  BA_LAST_PHASE = 250;

  // The extension resolves the residue to 1/16 count on the 50 nA range and to 1/4 count on the
  // 12.5 nA range, which has no smaller unit. A value before rounding is judged within 1/8 count
  // on 50 nA and 1/4 count on 12.5 nA, and a count within half a count more. A count must equal
  // its rounded exact value wherever that lies further than the resolution from a half.
  localparam real RESOLUTION = 1.0 / 16.0;
  localparam real RESOLUTION_12NA = 0.25;
  localparam real VALUE_TOLERANCE = 0.125;
  localparam real VALUE_TOLERANCE_12NA = 0.25;
  localparam real COUNT_TOLERANCE = 0.5 + VALUE_TOLERANCE;
  localparam real COUNT_TOLERANCE_12NA = 0.5 + VALUE_TOLERANCE_12NA;

  // Exact counts spread evenly over the fractions of a count give a mean error near zero when
  // nothing biases them. The limit is one step of that spread, 1/32 count, before rounding and
  // twice that after it, where the exact half of the spread rounds up.
  localparam real BIAS_LIMIT = 1.0 / 32.0;

  // Scale both bounds by the gain 1 + TRIM / 4096
  function automatic real value_bound(input int trim_code);
    return VALUE_TOLERANCE * (1.0 + trim_code / 4096.0);
  endfunction

  function automatic real count_bound(input int trim_code);
    return 0.5 + value_bound(trim_code);
  endfunction

  function automatic real resolution_bound(input int trim_code);
    return RESOLUTION * (1.0 + trim_code / 4096.0);
  endfunction

  // A current that is not at zero at the window's end leaves its charge of the tail's first half
  // clock in every strobe of the extension, I(0) T / 2 in counts.
  function automatic real half_clock_charge(input real amp, input real theta_deg, input bit range_bit);
    return 0.5 * $abs(amp * $sin(theta_deg * PI / 180.0)) / (range_bit ? 12.5e-9 : 50.0e-9);
  endfunction

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b1;
  logic        range_i = 1'b0;
  logic        mode_i = 1'b0;
  logic [1:0]  nper_i = 2'd0;
  logic [8:0]  trim_i = 9'd0;
  logic        cmp = 1'b0;
  logic [15:0] count;
  logic        valid, ready, ovr, sync, pda, az, bz, ba, flip, up, dn, rng;

  noniq_ctrl dut (
    .clk(clk), .rst_n(rst_n), .pd(pd), .range_i(range_i), .mode_i(mode_i), .nper_i(nper_i),
    .trim_i(trim_i), .cmp(cmp), .count(count), .valid(valid), .ready(ready), .ovr(ovr), .sync(sync),
    .pda(pda), .az(az), .bz(bz), .ba(ba), .flip(flip), .up(up), .dn(dn), .rng(rng)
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
  // do across a flip; it reaches the largest counts. In the extension it reports a residue of one
  // sign, which steers every extension packet to that weight.
  bit cmp_forced = 1'b0;
  bit forced_positive = 1'b1;

  always @(posedge clk) begin
    if (!cmp_forced)
      cmp <= vout > VCM;
    else if (dut.extension)
      cmp <= forced_positive ? flip : !flip;
    else
      cmp <= forced_positive ? dut.flip_next : !dut.flip_next;
  end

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
  int clocks_after_window = -1;
  bit in_extension = 1'b0;

  always @(posedge clk) begin
    after_window = !dut.in_window && in_window_before;
    in_window_before = dut.in_window;
    if (pd || !rst_n || dut.in_window)
      clocks_after_window = -1;
    else if (after_window)
      clocks_after_window = 0;
    else if (clocks_after_window >= 0)
      clocks_after_window++;
    in_extension = clocks_after_window >= 0 && clocks_after_window < EXTENSION_CLOCKS;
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
    if ((pda && !(bz && ba)) || (ba && !bz) || (bz && !pda && !az)) begin
      if (invariant_errors < 5)
        $display("  invariant: bz %0d ba %0d with pda %0d az %0d at %0t", bz, ba, pda, az, $time);
      invariant_errors++;
    end
    if (!pda && !az && (up == dn) && !(up == 1'b0 && in_extension)) begin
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

  // Follow every window and its extension, and predict the published value from the rule
  // V = 16 x window packets + 16 x full packets + 4 x small packets + (m - 2 s), in sixteenths of a
  // count, with every unit four times larger on the 12.5 nA range, and
  // COUNT = floor((V (4096 + TRIM) + 32768) / 65536). The schedule follows the decision of the
  // clock before, which the comparator still holds at this strobe.
  localparam int STAGE_FULL = 0;
  localparam int STAGE_SWITCH = 1;
  localparam int STAGE_SMALL = 2;

  int     tally = 0;
  int     tally_trim = 0;
  bit     tally_range = 1'b0;
  int     window_run = 0;
  int     window_run_longest = 0;
  bit     window_up_before = 1'b0;
  bit     window_seen = 1'b0;
  int     extension_clock = -1;
  int     extension_stage = STAGE_FULL;
  int     extension_value = 0;
  int     extension_last_weight = 0;
  int     full_packets = 0;
  bit     packet_before = 1'b0;
  bit     tail_negative = 1'b0;
  bit     steer_negative = 1'b0;
  bit     signs_equal = 1'b0;
  bit     expect_packet = 1'b0;
  bit     flip_before = 1'b0;
  longint expected_value = 0;
  int     expected_count = 0;
  bit     expected_ovr = 1'b0;
  int     rule_errors = 0;
  int     latency_errors = 0;
  int     schedule_errors = 0;

  function automatic int published(input longint value, input int trim_code);
    longint scaled;
    scaled = value * (4096 + trim_code) + 32768;
    return int'(scaled >>> 16);
  endfunction

  function automatic string schedule_text(input int clock);
    return $sformatf("extension clock %0d at %0t", clock, $time);
  endfunction

  // Step the reference schedule on the decision of the clock before, and check this clock
  task automatic follow_extension();
    bit negative;
    bit packet;
    int weight;
    negative = cmp ^ flip_before;
    if (extension_clock == 1) begin
      tail_negative = negative;
      expect_packet = 1'b1;
      full_packets = 1;
    end else if (packet_before) begin
      expect_packet = 1'b0;
    end else if (extension_stage == STAGE_FULL) begin
      if (negative != tail_negative || full_packets == FULL_PACKETS_MAX) begin
        extension_stage = STAGE_SWITCH;
        expect_packet = 1'b0;
      end else begin
        expect_packet = 1'b1;
        full_packets++;
      end
    end else begin
      if (extension_stage == STAGE_SWITCH) begin
        extension_stage = STAGE_SMALL;
        signs_equal = 1'b1;
      end else begin
        signs_equal = signs_equal && negative == steer_negative;
      end
      steer_negative = negative;
      expect_packet = 1'b1;
    end

    if (flip != !flip_before || rng != (tally_range || extension_stage != STAGE_FULL)
        || up != (expect_packet && !cmp) || dn != (expect_packet && cmp)) begin
      if (schedule_errors < 5)
        $display("  schedule: %s has flip %0d rng %0d up %0d dn %0d, expected %0d %0d %0d %0d", schedule_text(extension_clock),
                 flip, rng, up, dn, !flip_before, tally_range || extension_stage != STAGE_FULL,
                 expect_packet && !cmp, expect_packet && cmp);
      schedule_errors++;
    end

    // Sum what flowed, the unit told by rng
    packet = up || dn;
    weight = (dn ^ flip) ? 1 : -1;
    if (packet) begin
      extension_value += weight * ((tally_range || !rng) ? 16 : 4);
      extension_last_weight = weight;
    end
    packet_before = packet;
  endtask

  // Close the extension on the decision in the middle of its last clock
  task automatic close_extension();
    int m;
    m = (cmp ^ flip_before) ? -1 : 1;
    if (!packet_before) begin
      if (schedule_errors < 5)
        $display("  schedule: no packet in the last extension clock at %0t", $time);
      schedule_errors++;
    end
    expected_value = 16 * longint'(tally) + extension_value + (m - 2 * extension_last_weight) * (tally_range ? 4 : 1);
    expected_count = published(expected_value, tally_trim);
    expected_ovr = window_run_longest >= OVR_RUN || signs_equal;
  endtask

  always @(posedge clk) begin
    longint accumulator_expected;
    if (pd || !rst_n) begin
      window_seen = 1'b0;
      extension_clock = -1;
    end else if (dut.in_window) begin
      if (!window_seen) begin
        tally = 0;
        tally_trim = $signed(trim_i);
        tally_range = rng;
        window_run = 0;
        window_run_longest = 0;
      end
      window_seen = 1'b1;
      if (up || dn)
        tally += (dn ^ flip) ? 1 : -1;
      window_run = (window_run > 0 && up == window_up_before) ? window_run + 1 : 1;
      if (window_run > window_run_longest)
        window_run_longest = window_run;
      window_up_before = up;
    end else if (window_seen) begin
      window_seen = 1'b0;
      extension_clock = 0;
      extension_stage = STAGE_FULL;
      extension_value = 0;
      extension_last_weight = 0;
      packet_before = 1'b0;
      if (flip != flip_before || rng != tally_range || up || dn) begin
        if (schedule_errors < 5)
          $display("  schedule: tail at %0t has flip %0d rng %0d up %0d dn %0d", $time, flip, rng, up, dn);
        schedule_errors++;
      end
    end else if (extension_clock >= 0 && extension_clock < EXTENSION_CLOCKS) begin
      extension_clock++;
      if (extension_clock < EXTENSION_CLOCKS)
        follow_extension();
      else
        close_extension();
    end
    flip_before = flip;

    if (valid) begin
      if (extension_clock != VALID_DELAY) begin
        if (latency_errors < 5)
          $display("  valid %0d clocks after the window, expected %0d", extension_clock, VALID_DELAY);
        latency_errors++;
      end
      accumulator_expected = expected_value * (4096 + tally_trim) + 32768;
      if ($signed(count) != expected_count || ovr != expected_ovr || $signed(dut.accumulator) != accumulator_expected) begin
        if (rule_errors < 5)
          $display("  rule: count %0d ovr %0d accumulator %0d, expected %0d %0d %0d from V %0d, trim %0d",
                   $signed(count), ovr, $signed(dut.accumulator), expected_count, expected_ovr,
                   accumulator_expected, expected_value, tally_trim);
        rule_errors++;
      end
      extension_clock = -1;
    end

    check_sequence();
  end

  // Compare the sequence with its reference while the inputs stay constant
  bit       sequence_check = 1'b0;
  int       sequence_errors = 0;
  int       ref_periods = 1;
  bit       ref_mode = 1'b0;

  function automatic bit phi_minus(input bit mode, input int phase);
    return mode ? (phase >= 64 && phase < 192) : (phase >= 128);
  endfunction

  task automatic check_sequence();
    int  j, p, pos, cycle, phase, n;
    bit  e_pda, e_az, e_bz, e_ba, e_sync, e_flip, e_ready, e_valid, e_window, e_packet;
    if (sequence_check && !pd && rst_n) begin
      j = edge_index - 1;
      e_pda = (j < 2);
      e_az = (j >= 2 && j < WAKE_CLOCKS);

      // Count the wake clocks back from phase 0, so that the synchroniser and settling clocks fall below AZ
      phase = 256 - WAKE_CLOCKS + j;
      e_bz = phase <= BZ_LAST_PHASE;
      e_ba = phase <= BA_LAST_PHASE;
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
        n = pos - ref_periods * 256;
        e_window = (pos < ref_periods * 256);
        e_az = !e_window && phase >= AZ_FIRST_PHASE;
        e_bz = e_az && phase <= BZ_LAST_PHASE;
        e_ba = e_az && phase <= BA_LAST_PHASE;
        e_sync = (phase < 128);
        e_ready = 1'b1;
        e_valid = (n == VALID_DELAY);
        if (n >= 0 && n < EXTENSION_CLOCKS) begin
          e_flip = phi_minus(ref_mode, 255) ^ n[0];
          e_packet = n > 0 && expect_packet;
        end else begin
          e_flip = !e_az && phi_minus(ref_mode, phase);
          e_packet = !e_az;
        end
      end
      if ({pda, az, bz, ba, sync, flip, ready, valid, up | dn}
          !== {e_pda, e_az, e_bz, e_ba, e_sync, e_flip, e_ready, e_valid, e_packet}) begin
        if (sequence_errors < 5)
          $display("  sequence: clock %0d has pda az bz ba sync flip ready valid packet %b%b%b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b%b%b",
                   j, pda, az, bz, ba, sync, flip, ready, valid, up | dn,
                   e_pda, e_az, e_bz, e_ba, e_sync, e_flip, e_ready, e_valid, e_packet);
        sequence_errors++;
      end
    end
  endtask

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
    // Leave the strobe that saw the last valid to the monitors before powering down
    #1;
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
  bit          got_valid;
  logic [15:0] got_count;
  bit          got_ovr;
  real         got_time;
  real         got_value;

  task automatic wait_valid(input int limit);
    got_valid = 1'b0;
    for (int k = 0; k < limit && !got_valid; k++) begin
      @(posedge clk);
      if (valid) begin
        got_valid = 1'b1;
        got_count = count;
        got_ovr = ovr;
        got_time = $realtime;
        got_value = $itor($signed(dut.accumulator) - 32768) / 65536.0;
      end
    end
  endtask

  function automatic string count_text(input logic [15:0] value, input real ideal, input real tolerance);
    return $sformatf("count %0d, value %0.4f, ideal %0.4f, tolerance %0.3f", $signed(value), got_value, ideal, tolerance);
  endfunction

  // Run one or more windows with constant inputs and check the counts
  task automatic run_counts(input string name, input bit mode, input bit range_bit, input logic [1:0] nper,
                            input real amp, input real theta_deg, input real shift_clocks, input bit gated,
                            input real ideal, input real tolerance, input int windows,
                            input int expect_ovr, input real value_tolerance = -1.0);
    int periods, invariant_before, sequence_before, width_before, rule_before, latency_before, schedule_before;
    real first_count;
    periods = periods_of(nper);
    $display("case %s", name);
    invariant_before = invariant_errors;
    width_before = valid_width_errors;
    rule_before = rule_errors;
    latency_before = latency_errors;
    schedule_before = schedule_errors;
    sequence_errors = 0;
    ref_periods = periods;
    ref_mode = mode;
    run_longest = 0;
    wake(mode, range_bit, nper, amp, theta_deg, shift_clocks, gated);
    sequence_check = 1'b1;
    for (int w = 0; w < windows; w++) begin
      wait_valid((periods + 1) * 256 + 2 * WAKE_CLOCKS);
      if (!got_valid) begin
        check(name, 1'b0, $sformatf("window %0d gave no valid", w + 1));
      end else begin
        if (tolerance >= 0.0)
          check(name, $abs($itor($signed(got_count)) - ideal) <= tolerance,
                $sformatf("window %0d %s", w + 1, count_text(got_count, ideal, tolerance)));
        if (value_tolerance >= 0.0)
          check(name, $abs(got_value - ideal) <= value_tolerance,
                $sformatf("window %0d value before rounding %0.4f, ideal %0.4f, tolerance %0.3f",
                          w + 1, got_value, ideal, value_tolerance));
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
    check(name, rule_errors == rule_before && latency_errors == latency_before && schedule_errors == schedule_before,
          $sformatf("published rule, valid latency and extension schedule, %0d counts, %0d latencies and %0d clocks wrong",
                    rule_errors - rule_before, latency_errors - latency_before, schedule_errors - schedule_before));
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

  // Abort the second window, or one clock of its extension, with power-down or reset
  task automatic run_abort(input string name, input bit use_reset, input int abort_clock);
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

    // Assert between edges, in phase 151 of the window or in the given extension clock
    repeat (abort_clock < 0 ? 256 + 128 : 2 * 256 + abort_clock - VALID_DELAY) @(negedge clk);
    #(TCLK / 5.0);
    check(name, count != 16'd0 && ready && !pda, "count held, ready and pda low before the abort");
    if (abort_clock < 0)
      check(name, dut.in_window, $sformatf("abort in window phase %0d", dut.phase));
    else
      check(name, dut.extension && dut.phase == abort_clock,
            $sformatf("abort in extension clock %0d, stage %0d", dut.phase, dut.stage));
    if (use_reset)
      rst_n = 1'b0;
    else
      pd = 1'b1;
    #1;
    outputs_clear = (count == 16'd0) && !valid && !ready && !ovr && !sync && pda && bz && ba && !az && !flip && !up
                    && !dn;
    check(name, outputs_clear, $sformatf("outputs 1 ns after the abort: count %0d valid %0d ready %0d pda %0d bz %0d ba %0d",
                                         count, valid, ready, pda, bz, ba));

    // Keep clocking through the time the window would have ended
    pulses_before = valid_pulses;
    stayed_clear = 1'b1;
    repeat (600) begin
      @(posedge clk);
      if (count != 16'd0 || valid || ready || !pda || !bz || !ba || up || dn || flip || az)
        stayed_clear = 1'b0;
    end
    check(name, stayed_clear && valid_pulses == pulses_before,
          $sformatf("outputs held clear for 600 clocks, %0d valid pulses", valid_pulses - pulses_before));
    rst_n = 1'b1;

    // Release, and take the next valid only from a whole new window
    wake(1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0);
    wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    check(name, got_valid && got_time - first_edge == (WAKE_CLOCKS + 256 + VALID_DELAY) * TCLK + TCLK / 2.0
                && $abs($itor($signed(got_count)) - full_scale) <= COUNT_TOLERANCE,
          $sformatf("after the release, valid %0.1f clocks after the first edge, %s", (got_time - first_edge) / TCLK,
                    count_text(got_count, full_scale, COUNT_TOLERANCE)));
  endtask

  // Check a count against its known exact value, unless that lies within the bound of a half
  task automatic check_known(input string name, input real exact, input real bound);
    real distance;
    int  rounded;
    rounded = $rtoi($floor(exact + 0.5));
    distance = $abs(exact - $floor(exact) - 0.5);
    if (distance > bound)
      check(name, $signed(got_count) == rounded,
            $sformatf("count %0d, exact %0.4f rounds to %0d", $signed(got_count), exact, rounded));
    else
      $display("  count %0d not judged, exact %0.4f within %0.3f of a half", $signed(got_count), exact, bound);
  endtask

  // Sweep in-phase currents through one window and compare the count and its value with the ideal
  task automatic run_residue_sweep(input string name, input int trim_code, input int points);
    real gain, amp, ideal, error, value_error, worst, worst_value, sum_abs, sum_abs_value;
    int rule_before;
    $display("case %s", name);
    gain = 1.0 + trim_code / 4096.0;
    worst = 0.0;
    worst_value = 0.0;
    sum_abs = 0.0;
    sum_abs_value = 0.0;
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
        value_error = got_value - ideal;
        $display("  %6.2f nA: count %0d, value %0.4f, ideal %0.4f, error %+0.3f, value error %+0.4f, tally %0d",
                 (k % 2) ? -amp * 1.0e9 : amp * 1.0e9, $signed(got_count), got_value, ideal, error, value_error, tally);
        sum_abs += $abs(error);
        sum_abs_value += $abs(value_error);
        if ($abs(error) > worst)
          worst = $abs(error);
        if ($abs(value_error) > worst_value)
          worst_value = $abs(value_error);
      end
    end
    trim_i = 9'd0;
    $display("  largest error %0.3f counts, %0.4f before rounding", worst, worst_value);
    $display("  mean |error| %0.3f counts, %0.4f before rounding", sum_abs / points, sum_abs_value / points);
    check(name, worst <= count_bound(trim_code), $sformatf("largest error %0.3f, bound %0.3f", worst, count_bound(trim_code)));
    check(name, worst_value <= value_bound(trim_code),
          $sformatf("largest error before rounding %0.4f, bound %0.4f", worst_value, value_bound(trim_code)));
    check(name, rule_errors == rule_before, $sformatf("published rule, %0d counts wrong", rule_errors - rule_before));
  endtask

  // Published count with every packet of one weight: the window's 256 N, six full packets, six
  // small ones, and the end correction m - 2 s of -1 against the residue's sign
  function automatic int forced_count(input int periods, input bit positive, input int trim_code, input bit range_bit);
    longint value;
    value = 16 * 256 * periods + 16 * FULL_PACKETS_MAX + (range_bit ? 16 : 4) * 6 - (range_bit ? 4 : 1);
    return published(positive ? value : -value, trim_code);
  endfunction

  // Force every packet to one weight and check the published count against its literal value
  task automatic run_forced(input string name, input logic [1:0] nper, input bit positive, input int trim_code,
                            input bit range_bit);
    int periods;
    int expected;
    $display("case %s", name);
    periods = periods_of(nper);
    expected = forced_count(periods, positive, trim_code, range_bit);
    trim_i = trim_code[8:0];
    cmp_forced = 1'b1;
    forced_positive = positive;
    wake(1'b0, range_bit, nper, 0.0, 0.0, 0.0, 1'b0);
    wait_valid(periods * 256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    cmp_forced = 1'b0;
    trim_i = 9'd0;
    check(name, got_valid && $signed(got_count) == expected && got_ovr,
          $sformatf("count %0d, expected %0d, ovr %0d, tally %0d", $signed(got_count), expected, got_ovr, tally));
  endtask

  // Set the residue at the end of a window without current, so that the exact value is the
  // window's tally plus that residue, and read it through the extension
  task automatic run_forced_residue(input string name, input bit mode, input bit range_bit, input real residue,
                                    input int trim_code, input real tolerance, input int expect_ovr);
    real gain, iref, exact, error;
    int  rule_before, schedule_before;
    $display("case %s", name);
    gain = 1.0 + trim_code / 4096.0;
    iref = range_bit ? 12.5e-9 : 50.0e-9;
    rule_before = rule_errors;
    schedule_before = schedule_errors;
    trim_i = trim_code[8:0];
    wake(mode, range_bit, 2'd0, 0.0, 0.0, 0.0, 1'b0);
    @(posedge dut.in_window);
    @(negedge dut.in_window);
    #1;
    vint = residue * iref * TCLK * 1.0e-9 / CF;
    wait_valid(EXTENSION_CLOCKS + 2);
    trim_i = 9'd0;
    exact = gain * (tally + residue);
    if (!got_valid) begin
      check(name, 1'b0, "no valid after the extension");
    end else begin
      error = got_value - exact;
      $display("  residue %+0.3f, tally %0d: count %0d, value %0.4f, exact %0.4f, error %+0.4f, ovr %0d",
               residue, tally, $signed(got_count), got_value, exact, error, got_ovr);
      if (tolerance >= 0.0) begin
        check(name, $abs(error) <= tolerance * gain,
              $sformatf("value before rounding %0.4f, exact %0.4f, tolerance %0.4f", got_value, exact, tolerance * gain));
        check_known(name, exact, (range_bit ? RESOLUTION_12NA : RESOLUTION) * gain);
      end
      if (expect_ovr >= 0)
        check(name, got_ovr == expect_ovr, $sformatf("ovr %0d, expected %0d", got_ovr, expect_ovr));
    end
    check(name, rule_errors == rule_before && schedule_errors == schedule_before,
          $sformatf("published rule and extension schedule, %0d counts and %0d clocks wrong",
                    rule_errors - rule_before, schedule_errors - schedule_before));
  endtask

  // Sweep one sign of current on the 12.5 nA range, the exact counts spread evenly over the
  // fractions of a count, and check the mean error
  task automatic run_bias_sweep(input string name, input bit negative, input int points);
    real amp, ideal, error, value_error, sum, sum_value, sum_abs_value, worst, worst_value;
    $display("case %s", name);
    sum = 0.0;
    sum_value = 0.0;
    sum_abs_value = 0.0;
    worst = 0.0;
    worst_value = 0.0;
    for (int k = 0; k < points; k++) begin
      ideal = 2.0 + k * (1.0 + 1.0 / points);
      amp = ideal / ideal_count(1.0, 0.0, 1'b0, 1'b1, 1);
      if (negative)
        ideal = -ideal;
      wake(1'b0, 1'b1, 2'd0, amp, negative ? 180.0 : 0.0, 0.0, 1'b0);
      wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
      if (!got_valid) begin
        check(name, 1'b0, $sformatf("%0.3f nA gave no valid", amp * 1.0e9));
      end else begin
        error = $itor($signed(got_count)) - ideal;
        value_error = got_value - ideal;
        $display("  %6.3f nA: count %0d, value %0.4f, ideal %0.4f, error %+0.4f, value error %+0.4f",
                 negative ? -amp * 1.0e9 : amp * 1.0e9, $signed(got_count), got_value, ideal, error, value_error);
        sum += error;
        sum_value += value_error;
        sum_abs_value += $abs(value_error);
        if ($abs(error) > worst)
          worst = $abs(error);
        if ($abs(value_error) > worst_value)
          worst_value = $abs(value_error);
      end
    end
    $display("  mean error %+0.4f counts, %+0.4f before rounding, mean |error| before rounding %0.4f",
             sum / points, sum_value / points, sum_abs_value / points);
    check(name, $abs(sum_value / points) <= BIAS_LIMIT,
          $sformatf("mean error before rounding %+0.4f, limit %0.4f", sum_value / points, BIAS_LIMIT));
    check(name, $abs(sum / points) <= 2.0 * BIAS_LIMIT,
          $sformatf("mean count error %+0.4f, limit %0.4f", sum / points, 2.0 * BIAS_LIMIT));
    check(name, worst_value <= VALUE_TOLERANCE_12NA && worst <= COUNT_TOLERANCE_12NA,
          $sformatf("largest error %0.4f before rounding and %0.4f after, bounds %0.3f and %0.3f",
                    worst_value, worst, VALUE_TOLERANCE_12NA, COUNT_TOLERANCE_12NA));
  endtask

  // Sweep forced residues on the 12.5 nA range over the fractions of a count and check the mean error
  task automatic run_bias_residues(input string name, input bit mode, input int points);
    real residue, exact, error, value_error, sum, sum_value;
    $display("case %s", name);
    sum = 0.0;
    sum_value = 0.0;
    for (int k = 0; k < points; k++) begin
      residue = -2.0 + (k + 0.5) * 4.0 / points;
      wake(mode, 1'b1, 2'd0, 0.0, 0.0, 0.0, 1'b0);
      @(posedge dut.in_window);
      @(negedge dut.in_window);
      #1;
      vint = residue * 12.5e-9 * TCLK * 1.0e-9 / CF;
      wait_valid(EXTENSION_CLOCKS + 2);
      exact = tally + residue;
      error = $itor($signed(got_count)) - exact;
      value_error = got_value - exact;
      $display("  residue %+0.4f, tally %0d: count %0d, value %0.4f, error %+0.4f, value error %+0.4f",
               residue, tally, $signed(got_count), got_value, error, value_error);
      sum += error;
      sum_value += value_error;
    end
    $display("  mean error %+0.4f counts, %+0.4f before rounding", sum / points, sum_value / points);
    check(name, $abs(sum_value / points) <= BIAS_LIMIT,
          $sformatf("mean error before rounding %+0.4f, limit %0.4f", sum_value / points, BIAS_LIMIT));
    check(name, $abs(sum / points) <= 2.0 * BIAS_LIMIT,
          $sformatf("mean count error %+0.4f, limit %0.4f", sum / points, 2.0 * BIAS_LIMIT));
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

  // Time the falling edges of pda, ba and bz and the rise of ready after a release
  real pda_fall, ba_fall, bz_fall, ready_rise;

  task automatic time_wake();
    ready_rise = -1.0;
    pda_fall = -1.0;
    ba_fall = -1.0;
    bz_fall = -1.0;
    for (int k = 0; k < 40 && ready_rise < 0.0; k++) begin
      @(negedge clk);
      #1;
      if (!pda && pda_fall < 0.0)
        pda_fall = $realtime - 1.0;
      if (!ba && ba_fall < 0.0)
        ba_fall = $realtime - 1.0;
      if (!bz && bz_fall < 0.0)
        bz_fall = $realtime - 1.0;
      if (ready)
        ready_rise = $realtime - 1.0;
    end
  endtask

  // Check the wake times against the first edge that sees pd low
  task automatic check_wake(input string name);
    check(name, pda_fall - first_edge == 2.0 * TCLK,
          $sformatf("pda falls %0.1f clocks after the first edge that sees pd low", (pda_fall - first_edge) / TCLK));
    check(name, ba_fall - first_edge == (WAKE_CLOCKS - 255 + BA_LAST_PHASE) * TCLK,
          $sformatf("ba falls %0.1f clocks after the first edge, after AZ phase %0d", (ba_fall - first_edge) / TCLK,
                    BA_LAST_PHASE));
    check(name, bz_fall - first_edge == (WAKE_CLOCKS - 255 + BZ_LAST_PHASE) * TCLK,
          $sformatf("bz falls %0.1f clocks after the first edge, after AZ phase %0d", (bz_fall - first_edge) / TCLK,
                    BZ_LAST_PHASE));
    check(name, ready_rise - first_edge == WAKE_CLOCKS * TCLK,
          $sformatf("ready rises %0.1f clocks after the first edge that sees pd low", (ready_rise - first_edge) / TCLK));
  endtask

  task automatic run_wake(input string name);
    $display("case %s", name);
    wake(1'b0, 1'b0, 2'd0, 0.0, 0.0, 0.0, 1'b0);
    time_wake();
    check_wake(name);
  endtask

  // Power down or reset inside the AZ of the idle period, check that bz and ba rise at once, and wake again
  task automatic run_abort_in_az(input string name, input bit use_reset, input int az_phase);
    bit stayed_high;
    $display("case %s", name);
    wake(1'b0, 1'b0, 2'd0, 10.0e-9, 0.0, 0.0, 1'b0);
    wait_valid(256 + 2 * WAKE_CLOCKS + VALID_DELAY);
    check(name, got_valid, "first window gave a valid");

    // Assert between edges in the given AZ phase
    repeat (az_phase - VALID_DELAY) @(negedge clk);
    #(TCLK / 5.0);
    check(name, az && !dut.in_window && dut.phase == az_phase
                && bz == (az_phase <= BZ_LAST_PHASE) && ba == (az_phase <= BA_LAST_PHASE),
          $sformatf("before the abort: az %0d in phase %0d, bz %0d ba %0d", az, dut.phase, bz, ba));
    if (use_reset)
      rst_n = 1'b0;
    else
      pd = 1'b1;
    #1;
    check(name, pda && bz && ba && !az, $sformatf("1 ns after the abort: pda %0d bz %0d ba %0d az %0d", pda, bz, ba, az));

    // Hold through more clocks than the AZ has left
    stayed_high = 1'b1;
    repeat (20) begin
      @(posedge clk);
      if (!pda || !bz || !ba || az)
        stayed_high = 1'b0;
    end
    check(name, stayed_high, "pda, bz and ba held high for 20 clocks");
    rst_n = 1'b1;

    wake(1'b0, 1'b0, 2'd0, 0.0, 0.0, 0.0, 1'b0);
    time_wake();
    check_wake(name);
  endtask

  // Stop the run if it hangs, so that the final line goes missing
  initial begin
    #(5.0e9);
    $display("timeout: bench stopped before its end");
    $finish;
  end

  initial begin
    real full;
    real residues[6];
    full = ideal_count(60.0e-9, 0.0, 1'b0, 1'b0, 1);
    residues = '{0.1, -0.1, 0.6, -0.6, 1.4, -1.4};

    $display("noniq_ctrl bench started");
    run_wake("wake_timing");

    // Check sign and scale (DR-1)
    run_counts("dr1_real_60na_gated", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b1, full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("dr1_real_60na_running", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0, full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("dr1_real_minus_60na", 1'b0, 1'b0, 2'd0, 60.0e-9, 180.0, 0.0, 1'b0, -full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("dr1_imag_lead_22deg", 1'b1, 1'b0, 2'd0, 60.0e-9, 22.0, 0.0, 1'b0,
               ideal_count(60.0e-9, 22.0, 1'b1, 1'b0, 1), COUNT_TOLERANCE + half_clock_charge(60.0e-9, 22.0, 1'b0), 1, 0,
               VALUE_TOLERANCE + half_clock_charge(60.0e-9, 22.0, 1'b0));
    run_counts("dr1_imag_lag_22deg", 1'b1, 1'b0, 2'd0, 60.0e-9, -22.0, 0.0, 1'b0,
               ideal_count(60.0e-9, -22.0, 1'b1, 1'b0, 1), COUNT_TOLERANCE + half_clock_charge(60.0e-9, -22.0, 1'b0), 1, 0,
               VALUE_TOLERANCE + half_clock_charge(60.0e-9, -22.0, 1'b0));
    run_counts("dr1_real_12na_range1", 1'b0, 1'b1, 2'd0, 12.0e-9, 0.0, 0.0, 1'b0,
               ideal_count(12.0e-9, 0.0, 1'b0, 1'b1, 1), COUNT_TOLERANCE_12NA, 1, 0, VALUE_TOLERANCE_12NA);

    // Check a resistive current in quadrature against clock alignment (DR-2)
    // A sine that starts 0.3 clock late lags the window by 0.42 deg, which is its exact imaginary count.
    for (int a = 0; a < 2; a++) begin
      for (int s = -1; s <= 1; s++) begin
        real amp, lag;
        amp = (a == 0) ? 40.0e-9 : 60.0e-9;
        lag = -0.3 * s * 360.0 / 256.0;
        run_counts($sformatf("dr2_quadrature_%0dna_shift_%0.1f", a == 0 ? 40 : 60, 0.3 * s),
                   1'b1, 1'b0, 2'd0, amp, 0.0, 0.3 * s, 1'b0, ideal_count(amp, lag, 1'b1, 1'b0, 1),
                   COUNT_TOLERANCE + half_clock_charge(amp, lag, 1'b0), 1, 0,
                   VALUE_TOLERANCE + half_clock_charge(amp, lag, 1'b0));
      end
    end

    // Read a resistor's imaginary count as 0 (DR-16)
    for (int a = 0; a < 5; a++) begin
      int nanoamps;
      nanoamps = (a == 0) ? 2 : (a == 1) ? 10 : (a == 2) ? 25 : (a == 3) ? 40 : 60;
      run_counts($sformatf("resistor_imag_zero_%0dna", nanoamps), 1'b1, 1'b0, 2'd0, nanoamps * 1.0e-9, 0.0, 0.0, 1'b0,
                 0.0, 0.0, 1, 0, VALUE_TOLERANCE);
    end
    run_counts("resistor_imag_zero_60na_nper4", 1'b1, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 0.0, 0.0, 1, 0,
               VALUE_TOLERANCE);
    run_counts("resistor_imag_zero_3na_range1", 1'b1, 1'b1, 2'd0, 3.0e-9, 0.0, 0.0, 1'b0, 0.0, 0.0, 1, 0,
               VALUE_TOLERANCE_12NA);
    run_counts("resistor_imag_zero_11na_range1", 1'b1, 1'b1, 2'd0, 11.0e-9, 0.0, 0.0, 1'b0, 0.0, 0.0, 1, 0,
               VALUE_TOLERANCE_12NA);

    // Check the overrange flag (DR-3)
    for (int a = 0; a < 3; a++) begin
      real amp;
      int  nanoamps;
      nanoamps = (a == 0) ? 47 : (a == 1) ? 50 : 60;
      amp = nanoamps * 1.0e-9;
      run_counts($sformatf("dr3_real_%0dna", nanoamps), 1'b0, 1'b0, 2'd0, amp, 0.0, 0.0, 1'b0,
                 ideal_count(amp, 0.0, 1'b0, 1'b0, 1), COUNT_TOLERANCE, 1, 0, VALUE_TOLERANCE);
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
                         COUNT_TOLERANCE_12NA);
    run_midwindow_change("dr7_range_1_to_0", CHANGE_RANGE, 1'b0, 1'b1, 2'd0, 10.0e-9, 0.0, 1'b0, 2'd0,
                         ideal_count(10.0e-9, 0.0, 1'b0, 1'b1, 1), ideal_count(10.0e-9, 0.0, 1'b0, 1'b0, 1),
                         COUNT_TOLERANCE_12NA);
    run_midwindow_change("mode_0_to_1", CHANGE_MODE, 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 1'b1, 2'd0,
                         full, 0.0, COUNT_TOLERANCE);
    run_midwindow_change("nper_1_to_4", CHANGE_NPER, 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 1'b0, 2'd1,
                         full, 4.0 * full, COUNT_TOLERANCE);

    // Run longer windows and repeats
    run_counts("nper4_60na", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("nper16_60na", 1'b0, 1'b0, 2'd2, 60.0e-9, 0.0, 0.0, 1'b0, 16.0 * full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("nper64_60na", 1'b0, 1'b0, 2'd3, 60.0e-9, 0.0, 0.0, 1'b0, 64.0 * full, COUNT_TOLERANCE, 1, 0,
               VALUE_TOLERANCE);
    run_counts("second_window_60na", 1'b0, 1'b0, 2'd0, 60.0e-9, 0.0, 0.0, 1'b0, full, COUNT_TOLERANCE, 3, 0,
               VALUE_TOLERANCE);

    // Abort a window and its extension by power-down and by reset
    run_abort("pd_mid_window", 1'b0, -1);
    run_abort("reset_mid_window", 1'b1, -1);
    run_abort("reset_extension_tail", 1'b1, 0);
    run_abort("pd_extension_full_phase", 1'b0, 5);
    run_abort("reset_extension_small_phase", 1'b1, 15);
    run_abort("pd_extension_last_clock", 1'b0, 24);
    run_abort("reset_extension_last_clock", 1'b1, 24);

    // Abort the AZ where the buffer's phases are low
    run_abort_in_az("pd_az_phase_251", 1'b0, 251);
    run_abort_in_az("reset_az_phase_254", 1'b1, 254);
    run_abort_in_az("pd_az_phase_255", 1'b0, 255);

    // Scale by the gain trim, both signs and the extreme codes, each against its known count
    trim_i = 9'sd100;
    run_counts("trim_plus_100", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full * (1.0 + 100 / 4096.0),
               count_bound(100), 1, 0, value_bound(100));
    check_known("trim_plus_100", 4.0 * full * (1.0 + 100 / 4096.0), resolution_bound(100));
    trim_i = -9'sd100;
    run_counts("trim_minus_100", 1'b0, 1'b0, 2'd1, 60.0e-9, 0.0, 0.0, 1'b0, 4.0 * full * (1.0 - 100 / 4096.0),
               count_bound(-100), 1, 0, value_bound(-100));
    check_known("trim_minus_100", 4.0 * full * (1.0 - 100 / 4096.0), resolution_bound(-100));
    trim_i = 9'sd255;
    run_counts("trim_plus_255", 1'b0, 1'b0, 2'd2, 60.0e-9, 180.0, 0.0, 1'b0, -16.0 * full * (1.0 + 255 / 4096.0),
               count_bound(255), 1, 0, value_bound(255));
    check_known("trim_plus_255", -16.0 * full * (1.0 + 255 / 4096.0), resolution_bound(255));
    trim_i = -9'sd256;
    run_counts("trim_minus_256", 1'b0, 1'b0, 2'd2, 60.0e-9, 0.0, 0.0, 1'b0, 16.0 * full * (1.0 - 256 / 4096.0),
               count_bound(-256), 1, 0, value_bound(-256));
    check_known("trim_minus_256", 16.0 * full * (1.0 - 256 / 4096.0), resolution_bound(-256));
    trim_i = 9'd0;
    run_forced_residue("trim_plus_255_residue_minus_0.6", 1'b0, 1'b0, -0.6, 255, VALUE_TOLERANCE, 0);
    run_forced_residue("trim_minus_256_residue_plus_1.4", 1'b1, 1'b0, 1.4, -256, VALUE_TOLERANCE, 0);

    // Force every packet of a window to one weight
    run_forced("forced_one_period_plus", 2'd0, 1'b1, 0, 1'b0);
    run_forced("forced_one_period_minus", 2'd0, 1'b0, 0, 1'b0);

    // Reach the largest counts, 16384 packets of one weight
    run_forced("largest_count_trim_plus_255", 2'd3, 1'b1, 255, 1'b0);
    run_forced("largest_negative_count_trim_plus_255", 2'd3, 1'b0, 255, 1'b0);
    run_forced("largest_count_trim_plus_255_range1", 2'd3, 1'b1, 255, 1'b1);
    run_forced("largest_count_trim_minus_256", 2'd3, 1'b1, -256, 1'b0);

    // Bound the count by the extension's resolution (DR-10, DR-16)
    run_residue_sweep("residue_trim_0", 0, 32);
    run_residue_sweep("residue_trim_plus_255", 255, 32);
    run_residue_sweep("residue_trim_minus_256", -256, 32);

    // Read forced residues through the extension, both modes and both ranges (DR-20)
    for (int r = 0; r < 6; r++) begin
      run_forced_residue($sformatf("extension_residue_%+0.1f_real", residues[r]), 1'b0, 1'b0, residues[r], 0,
                         VALUE_TOLERANCE, 0);
      run_forced_residue($sformatf("extension_residue_%+0.1f_imag", residues[r]), 1'b1, 1'b0, residues[r], 0,
                         VALUE_TOLERANCE, 0);
      run_forced_residue($sformatf("extension_residue_%+0.1f_real_range1", residues[r]), 1'b0, 1'b1, residues[r], 0,
                         VALUE_TOLERANCE_12NA, 0);
      run_forced_residue($sformatf("extension_residue_%+0.1f_imag_range1", residues[r]), 1'b1, 1'b1, residues[r], 0,
                         VALUE_TOLERANCE_12NA, 0);
    end

    // Check the 12.5 nA range for a systematic bias
    run_bias_sweep("range1_bias_plus", 1'b0, 32);
    run_bias_sweep("range1_bias_minus", 1'b1, 32);
    run_bias_residues("range1_bias_residues_real", 1'b0, 32);
    run_bias_residues("range1_bias_residues_imag", 1'b1, 32);

    // Flag a residue beyond the extension's reach
    run_forced_residue("extension_reach_plus_5.3", 1'b0, 1'b0, 5.3, 0, VALUE_TOLERANCE, 0);
    run_forced_residue("extension_reach_plus_6.9", 1'b0, 1'b0, 6.9, 0, VALUE_TOLERANCE, 0);
    run_forced_residue("extension_reach_minus_6.9", 1'b1, 1'b0, -6.9, 0, VALUE_TOLERANCE, 0);
    run_forced_residue("extension_beyond_reach_plus_8", 1'b0, 1'b0, 8.0, 0, -1.0, 1);
    run_forced_residue("extension_beyond_reach_minus_8", 1'b1, 1'b0, -8.0, 0, -1.0, 1);
    run_forced_residue("extension_beyond_reach_plus_13_range1", 1'b0, 1'b1, 13.0, 0, -1.0, 1);

    // Follow RANGE in the idle loop (DR-14)
    run_range_after_overrange("dr14_range_after_overrange");

    $display("noniq_ctrl bench finished, %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
