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
  output logic        bz,
  output logic        ba,
  output logic        flip,
  output logic        up,
  output logic        dn,
  output logic        rng
);

  localparam logic [7:0] AZ_FIRST_PHASE = 8'd248;
  localparam logic [7:0] BZ_LAST_PHASE = 8'd253;
  localparam logic [7:0] BA_LAST_PHASE = 8'd250;
  localparam logic [6:0] OVR_RUN = 7'd112;
  localparam logic [7:0] LAST_FULL_DECISION = 8'd12;
  localparam logic [7:0] LAST_EXTENSION_PHASE = 8'd24;

  // Extension stages
  localparam logic [1:0] STAGE_FULL = 2'd0;
  localparam logic [1:0] STAGE_SWITCH = 2'd1;
  localparam logic [1:0] STAGE_SMALL = 2'd2;

  // Clear every register at once on reset or power-down, also with a stopped clock
  logic clear;
  assign clear = pd | ~rst_n;

  // Output registers
  logic [15:0] count_q;
  logic        valid_q, ready_q, ovr_q, pda_q, az_q, bz_q, ba_q, flip_q, up_q, dn_q, rng_q;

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

  // Auto-zero the input buffer from power-down through AZ phase 253 (bz) and 250 (ba)
  // Both fall before AZ ends, so that the buffer is connected while Cf is still reset.
  logic bz_next;
  logic ba_next;

  assign bz_next = !running_next || (az_next && phase_next <= BZ_LAST_PHASE);
  assign ba_next = !running_next || (az_next && phase_next <= BA_LAST_PHASE);

  // Run the idle loop on the pins as they are, and the window on the latched values
  assign idle_next = loop_next && !in_window_next;
  assign mode_next = idle_next ? mode_i : mode;

  // Find the extension, idle phases 0 to 24 after every window
  logic extension;
  logic extension_next;
  logic extension_last;

  assign extension      = running && !in_window && phase <= LAST_EXTENSION_PHASE;
  assign extension_next = running_next && !in_window_next && phase_next <= LAST_EXTENSION_PHASE;
  assign extension_last = extension && phase == LAST_EXTENSION_PHASE;

  // Schedule the extension from the decision of the clock that is ending
  // After the quiet tail, full packets alternate with quiet clocks until a decision changes sign
  // or six have flowed. A quiet switch clock then moves the source to 12.5 nA, and small packets
  // alternate with quiet clocks up to phase 24. Every extension packet starts on a flip edge,
  // which mirrors OUT about VCM, so it is steered by the decision inverted (dn = cmp).
  logic       residue_negative;
  logic [1:0] stage;
  logic [1:0] stage_next;
  logic       tail_negative;
  logic       steer_negative;
  logic       signs_equal;
  logic       packet_next;
  logic       phase_odd;

  assign residue_negative = cmp ^ flip_q;
  assign phase_odd = phase[0];

  always_comb begin
    stage_next  = stage;
    packet_next = 1'b0;
    if (window_end) begin
      stage_next = STAGE_FULL;
    end else if (extension && !extension_last) begin
      case (stage)
        STAGE_FULL:
          if (phase == 8'd0)
            packet_next = 1'b1;
          else if (!phase_odd) begin
            if (residue_negative != tail_negative || phase == LAST_FULL_DECISION)
              stage_next = STAGE_SWITCH;
            else
              packet_next = 1'b1;
          end
        STAGE_SWITCH: begin
          stage_next  = STAGE_SMALL;
          packet_next = 1'b1;
        end
        default:
          packet_next = phase_odd;
      endcase
    end
  end

  // Flip where the selected wave is -1: phi_I in mode 0, phi_Q in mode 1
  // The tail keeps the flip of the window's last clock, and the extension flips on every edge
  // after it, so that the electrode's charge cancels pairwise.
  assign flip_next = window_end     ? flip_q :
                     extension_next ? !flip_q :
                     loop_next && (mode_next ? phase_next[7] ^ phase_next[6] : phase_next[7]);

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      pda_q          <= 1'b1;
      settling       <= 1'b0;
      settle_count   <= 2'd0;
      running        <= 1'b0;
      phase          <= 8'd0;
      in_window      <= 1'b0;
      period         <= 6'd0;
      mode           <= 1'b0;
      range_w        <= 1'b0;
      nper           <= 2'd0;
      trim           <= 9'd0;
      rng_q          <= 1'b0;
      stage          <= STAGE_FULL;
      tail_negative  <= 1'b0;
      steer_negative <= 1'b0;
      signs_equal    <= 1'b0;
      az_q           <= 1'b0;
      bz_q           <= 1'b1;
      ba_q           <= 1'b1;
      flip_q         <= 1'b0;
      up_q           <= 1'b0;
      dn_q           <= 1'b0;
      ready_q        <= 1'b0;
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

      // Switch to the 12.5 nA unit one clock ahead of the first small packet
      if (extension_next)
        rng_q <= range_w || stage_next != STAGE_FULL;
      else
        rng_q <= (idle_next || az_start) ? range_i : range_w;

      // Keep the signs that end the full phase and mark an unresolved residue
      stage <= stage_next;
      if (extension && stage == STAGE_FULL && phase == 8'd0)
        tail_negative <= residue_negative;
      if (extension && stage == STAGE_SWITCH) begin
        steer_negative <= residue_negative;
        signs_equal    <= 1'b1;
      end else if (extension && stage == STAGE_SMALL && phase_odd) begin
        steer_negative <= residue_negative;
        signs_equal    <= signs_equal && residue_negative == steer_negative;
      end

      // Register the decision as the packet of the next clock
      az_q   <= az_next;
      bz_q   <= bz_next;
      ba_q   <= ba_next;
      flip_q <= flip_next;
      if (extension_next) begin
        up_q <= packet_next && !cmp;
        dn_q <= packet_next && cmp;
      end else begin
        up_q <= loop_next && cmp;
        dn_q <= loop_next && !cmp;
      end

      if (window_start)
        ready_q <= 1'b1;
    end
  end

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

  // Weigh each packet by its own flip phase, in sixteenths of a count times 4096 + TRIM
  // The last small packet is added at half its weight as it starts, because the final strobe
  // sees it half flowed, and the final decision adds a quarter of it. Together they make the
  // end correction (m - 2 s) u / 4 with one shifted gain per clock.
  logic               packet_positive;
  logic [12:0]        gain;
  logic               term_add;
  logic               term_negative;
  logic [2:0]         term_shift;
  logic signed [31:0] term;
  logic signed [31:0] accumulator;
  logic signed [31:0] accumulator_next;

  assign packet_positive = dn_q ^ flip_q;
  assign gain = 13'd4096 + {{4{trim[8]}}, trim};

  always_comb begin
    term_add      = 1'b0;
    term_negative = 1'b0;
    term_shift    = 3'd4;
    if (in_window && (up_q || dn_q)) begin
      term_add      = 1'b1;
      term_negative = !packet_positive;
    end else if (extension && phase == LAST_EXTENSION_PHASE - 8'd1) begin
      term_add      = 1'b1;
      term_negative = residue_negative;
      term_shift    = range_w ? 3'd3 : 3'd1;
    end else if (extension_last) begin
      term_add      = 1'b1;
      term_negative = residue_negative;
      term_shift    = range_w ? 3'd2 : 3'd0;
    end else if (extension && (up_q || dn_q)) begin
      term_add      = 1'b1;
      term_negative = !packet_positive;
      term_shift    = (stage == STAGE_FULL || range_w) ? 3'd4 : 3'd2;
    end
  end

  assign term = 32'(gain) << term_shift;
  assign accumulator_next = !term_add ? accumulator : term_negative ? accumulator - term : accumulator + term;

  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      accumulator <= 32'sd0;
      run_length  <= 7'd0;
      overrange   <= 1'b0;
      count_q     <= 16'd0;
      valid_q     <= 1'b0;
      ovr_q       <= 1'b0;
    end else begin
      // Start at half a count, so that the top bits round half up
      if (window_start)
        accumulator <= 32'sd32768;
      else
        accumulator <= accumulator_next;

      if (in_window_next) begin
        run_length <= run_length_next;
        overrange  <= overrange_next;
      end

      // Publish with the last extension clock
      valid_q <= extension_last;
      if (extension_last) begin
        count_q <= accumulator_next[31:16];
        ovr_q   <= overrange || signs_equal;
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
  assign bz    = bz_q || clear;
  assign ba    = ba_q || clear;
  assign flip  = flip_q && !clear;
  assign up    = up_q && !clear;
  assign dn    = dn_q && !clear;
  assign rng   = rng_q && !clear;

endmodule
