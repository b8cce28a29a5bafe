// noniq conversion control

`timescale 1ns/1ps

module noniq_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic        range_i,
  input  logic        mode_i,
  input  logic [1:0]  nper_i,
  input  logic [8:0]  trim_i,
  input  logic        cmp,
  output logic [15:0] count,
  output logic        valid,
  output logic        ready,
  output logic        ovr,
  output logic        sync,
  output logic        pda,
  output logic        az,
  output logic        flip,
  output logic        up,
  output logic        dn,
  output logic        rng
);

  localparam logic [7:0] AZ_FIRST_PHASE = 8'd248;
  localparam logic [6:0] OVR_RUN = 7'd112;
  localparam logic [3:0] LAST_STEP = 4'd12;

  // Clear every register at once on reset or power-down, also with a stopped clock
  logic clear;
  assign clear = pd | ~rst_n;

  // Output registers
  logic [15:0] count_q;
  logic        valid_q, ready_q, ovr_q, pda_q, az_q, flip_q, up_q, dn_q, rng_q;

  // Synchronise the release
  logic [1:0] release_sync;
  logic       awake;

  always_ff @(negedge clk or posedge clear) begin
    if (clear)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign awake = release_sync[1];

  // Window inputs and the period count
  logic       mode;
  logic       range_w;
  logic [1:0] nper;
  logic [8:0] trim;
  logic [5:0] last_period;

  always_comb begin
    case (nper)
      2'd0:    last_period = 6'd0;
      2'd1:    last_period = 6'd3;
      2'd2:    last_period = 6'd15;
      default: last_period = 6'd63;
    endcase
  end

  // Step the wake sequence and the phase counter
  logic       settling;
  logic [1:0] settle_count;
  logic       running;
  logic [7:0] phase;
  logic       in_window;
  logic [5:0] period;

  logic       tail;

  logic       settling_next;
  logic       running_next;
  logic [7:0] phase_next;
  logic       in_window_next;
  logic       window_start;
  logic       window_end;
  logic       az_start;
  logic       az_next;
  logic       loop_next;
  logic       idle_next;
  logic       mode_next;
  logic       flip_next;

  always_comb begin
    settling_next  = settling;
    running_next   = running;
    phase_next     = phase;
    in_window_next = in_window;
    window_start   = 1'b0;
    window_end     = 1'b0;
    az_start       = 1'b0;

    if (running) begin
      phase_next = phase + 8'd1;
      if (phase == 8'd255) begin
        if (!in_window) begin
          in_window_next = 1'b1;
          window_start   = 1'b1;
        end else if (period == last_period) begin
          in_window_next = 1'b0;
          window_end     = 1'b1;
        end
      end
      az_start = !in_window_next && phase_next == AZ_FIRST_PHASE;
    end else if (settling) begin
      if (settle_count == 2'd3) begin
        settling_next = 1'b0;
        running_next  = 1'b1;
        phase_next    = AZ_FIRST_PHASE;
        az_start      = 1'b1;
      end
    end else if (awake) begin
      settling_next = 1'b1;
    end
  end

  assign az_next   = settling_next || (running_next && !in_window_next && phase_next >= AZ_FIRST_PHASE);
  assign loop_next = running_next && !az_next;

  // Run the idle loop on the pins as they are, and the window on the latched values
  assign idle_next = loop_next && !in_window_next;
  assign mode_next = idle_next ? mode_i : mode;

  // Flip where the selected wave is -1: phi_I in mode 0, phi_Q in mode 1
  assign flip_next = loop_next && (mode_next ? phase_next[7] ^ phase_next[6] : phase_next[7]);

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      pda_q        <= 1'b1;
      settling     <= 1'b0;
      settle_count <= 2'd0;
      running      <= 1'b0;
      phase        <= 8'd0;
      in_window    <= 1'b0;
      period       <= 6'd0;
      mode         <= 1'b0;
      range_w      <= 1'b0;
      nper         <= 2'd0;
      trim         <= 9'd0;
      rng_q        <= 1'b0;
      tail         <= 1'b0;
      az_q         <= 1'b0;
      flip_q       <= 1'b0;
      up_q         <= 1'b0;
      dn_q         <= 1'b0;
      ready_q      <= 1'b0;
    end else begin
      if (awake)
        pda_q <= 1'b0;

      settling     <= settling_next;
      settle_count <= settling ? settle_count + 2'd1 : 2'd0;
      running      <= running_next;
      phase        <= phase_next;
      in_window    <= in_window_next;

      if (window_start)
        period <= 6'd0;
      else if (running && phase == 8'd255)
        period <= period + 6'd1;

      // Latch the inputs on the first AZ clock
      if (az_start) begin
        mode    <= mode_i;
        range_w <= range_i;
        nper    <= nper_i;
        trim    <= trim_i;
      end
      rng_q <= (idle_next || az_start) ? range_i : range_w;

      // Register the decision as the packet of the next clock
      // The clock after a window carries no packet, so that the decision at its end sees the
      // residue that the window left on the integrator.
      tail   <= window_end;
      az_q   <= az_next;
      flip_q <= flip_next;
      up_q   <= loop_next && !window_end && cmp;
      dn_q   <= loop_next && !window_end && !cmp;

      if (window_start)
        ready_q <= 1'b1;
    end
  end

  // Weigh the packet of the clock that just ended by its own flip phase
  logic               packet_in_window;
  logic signed [15:0] weight;
  logic signed [15:0] counter;
  logic signed [15:0] counter_next;

  assign packet_in_window = in_window && (up_q || dn_q);
  assign weight = (dn_q ^ flip_q) ? 16'sd1 : -16'sd1;
  assign counter_next = packet_in_window ? counter + weight : counter;

  // Track the run of equal decisions inside the window
  logic [6:0] run_length;
  logic [6:0] run_length_next;
  logic       overrange;
  logic       overrange_next;

  always_comb begin
    if (window_start || cmp != up_q)
      run_length_next = 7'd1;
    else if (run_length == OVR_RUN)
      run_length_next = run_length;
    else
      run_length_next = run_length + 7'd1;
    overrange_next = (overrange && !window_start) || run_length_next == OVR_RUN;
  end

  // Scale by 4096 + TRIM, one bit a clock, with 2 x counter + e as the multiplicand
  // The carries in add 4096 for e = +1 and 4095 for e = -1 before the last shift drops 13 bits,
  // so a result that falls exactly on a half count rounds toward the residue. At TRIM = 0 every
  // result is such a half, and the count then lands on counter + e.
  logic               residue_negative;
  logic               end_negative;
  logic               scaling;
  logic [3:0]         step;
  logic [12:0]        gain;
  logic signed [16:0] multiplicand;
  logic               carry_in;
  logic signed [17:0] product;
  logic signed [17:0] partial_sum;
  logic signed [17:0] product_next;

  assign residue_negative = cmp ^ flip_q;
  assign gain = 13'd4096 + {{4{trim[8]}}, trim};
  assign multiplicand = {counter, 1'b1};
  assign carry_in = (step == LAST_STEP) ^ end_negative;
  assign partial_sum = product + (gain[step] ? 18'(multiplicand) : 18'sd0) + 18'(carry_in);
  assign product_next = partial_sum >>> 1;

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      counter    <= 16'sd0;
      run_length <= 7'd0;
      overrange  <= 1'b0;
      scaling    <= 1'b0;
      end_negative <= 1'b0;
      step       <= 4'd0;
      product    <= 18'sd0;
      count_q    <= 16'd0;
      valid_q    <= 1'b0;
      ovr_q      <= 1'b0;
    end else begin
      // Take one off for a negative residue, so that {counter, 1} is 2 x counter + e
      if (window_start)
        counter <= 16'sd0;
      else if (tail && residue_negative)
        counter <= counter - 16'sd1;
      else
        counter <= counter_next;

      if (in_window_next) begin
        run_length <= run_length_next;
        overrange  <= overrange_next;
      end

      if (tail) begin
        end_negative <= residue_negative;
        scaling <= 1'b1;
        step    <= 4'd0;
        product <= 18'sd0;
      end else if (scaling) begin
        scaling <= step != LAST_STEP;
        step    <= step + 4'd1;
        product <= product_next;
      end

      // Publish the result with the last step
      valid_q <= scaling && step == LAST_STEP;
      if (scaling && step == LAST_STEP) begin
        count_q <= product_next[15:0];
        ovr_q   <= overrange;
      end
    end
  end

  // Gate every output with clear as well. The outputs then take their power-down values at once,
  // also at time zero in simulation, where a clear that is already high gives the registers no edge.
  assign count = clear ? 16'd0 : count_q;
  assign valid = valid_q && !clear;
  assign ready = ready_q && !clear;
  assign ovr   = ovr_q && !clear;
  assign sync  = running && !phase[7] && !clear;
  assign pda   = pda_q || clear;
  assign az    = az_q && !clear;
  assign flip  = flip_q && !clear;
  assign up    = up_q && !clear;
  assign dn    = dn_q && !clear;
  assign rng   = rng_q && !clear;

endmodule
