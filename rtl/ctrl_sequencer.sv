// Start-up sequencer: enables, band search, gain trim, window check and release.
module ctrl_sequencer #(
  parameter int WIDTH = 12
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             enable,       // synchronised
  input  logic [1:0]       nsel_in,      // quasi-static, taken while idle
  input  logic [12:0]      trim_k,
  input  logic [11:0]      trim_min,
  input  logic [11:0]      trim_max,
  input  logic [WIDTH-1:0] count,
  input  logic             ref_fault,
  input  logic [19:0]      fraction_in,  // {frac_en, dither, nint, f}, synchronised

  output logic             en_bias,
  output logic             en_vco,
  output logic             en_pump,
  output logic [5:0]       band,
  output logic [1:0]       nsel,
  output logic [4:0]       iptrim,
  output logic             cal_force,
  output logic [1:0]       cal_tap,
  output logic [19:0]      fraction,     // as fraction_in, once steady

  output logic             run,
  output logic             busy,
  output logic             cal_fail,
  output logic [3:0]       state,
  output logic [11:0]      count_search,
  output logic [11:0]      count_low,
  output logic [11:0]      count_high
);

  typedef enum logic [3:0] {
    IDLE         = 4'd0,
    BIAS_WAIT    = 4'd1,
    VCO_WAIT     = 4'd2,
    SEARCH_WAIT  = 4'd3,
    SEARCH_COUNT = 4'd4,
    LOW_WAIT     = 4'd5,
    LOW_COUNT    = 4'd6,
    HIGH_WAIT    = 4'd7,
    HIGH_COUNT   = 4'd8,
    TRIM         = 4'd9,
    CHECK        = 4'd10,
    RELEASE      = 4'd11,
    RUN          = 4'd12,
    FAIL         = 4'd13
  } state_t;

  localparam logic [1:0] TAP_LOW = 2'd0, TAP_MIDDLE = 2'd1, TAP_HIGH = 2'd2;

  // WAITS AND WINDOWS, IN REFERENCE CYCLES
  // The count reaches us two cycles late through its synchroniser, so every wait is two
  // cycles longer to keep four settled cycles ahead of the window.
  localparam int BIAS_CYCLES   = 50;
  localparam int VCO_CYCLES    = 16;
  localparam int SETTLE_CYCLES = 4 + 2;
  localparam int SEARCH_CYCLES = 64;
  localparam int TRIM_CYCLES   = 256;
  localparam int TAP_CYCLES    = 4;

  state_t           current;
  logic [8:0]       timer;
  logic [2:0]       bit_index;
  logic [WIDTH-1:0] start;
  logic [WIDTH-1:0] window;
  logic             moved;
  logic [12:0]      k_held;
  logic [11:0]      min_held, max_held;

  logic signed [13:0] difference;
  logic        [4:0]  trial;
  logic        [5:0]  factor;
  logic        [17:0] product;
  logic               low_ok, high_ok, bounds_ok;
  logic        [13:0] below, span;
  logic        [1:0]  nearest;

  logic [19:0] fraction_last;
  logic        fraction_steady, fraction_moved, restart;

  assign window  = count - start;
  assign state   = current;
  assign run     = (current == RUN);
  assign busy    = (current != IDLE) && (current != RUN) && (current != FAIL);

  // FRACTIONAL SETTING
  // The setting is taken after two equal samples, so a word caught mid-write is never used.
  // Only frac_en counts while it is low, because the other fields then reach nothing.
  assign fraction_steady = (fraction_in == fraction_last);
  assign fraction_moved  = fraction_steady && (fraction_in[19] || fraction[19])
                        && (fraction_in != fraction);
  assign restart         = fraction_moved && current != IDLE && current != BIAS_WAIT
                        && current != VCO_WAIT;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fraction_last <= {1'b0, 1'b1, 2'd2, 16'd0};
      fraction      <= {1'b0, 1'b1, 2'd2, 16'd0};
    end else begin
      fraction_last <= fraction_in;
      if (fraction_steady) fraction <= fraction_in;
    end

  // TRIM RULE
  // iptrim is the smallest code with (8 + code) * D >= TRIM_K, found by successive
  // approximation as the largest code with (7 + code) * D < TRIM_K, clamped to 0..31.
  assign difference = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign trial      = iptrim | (5'd16 >> timer[2:0]);
  assign factor     = 6'd7 + {1'b0, trial};
  assign product    = (difference > 0) ? factor * difference[11:0] : '0;

  // WINDOW CHECK
  // The bounds are widened by one count at each end because each of the two counts can be one
  // off at an arbitrary fdiv phase.
  assign low_ok    = count_low <= 12'd254;
  assign high_ok   = count_high >= 12'd258;
  assign bounds_ok = (difference >= $signed({2'b00, min_held}) - 14'sd1)
                  && (difference <= $signed({2'b00, max_held}) + 14'sd1);

  // Tap nearest the lock voltage, interpolated between the low and high counts.
  assign below   = 14'd256 - {2'b00, count_low};
  assign span    = 14'(difference);
  assign nearest = (4 * below < span)     ? TAP_LOW
                 : (4 * below > 3 * span) ? TAP_HIGH
                 :                          TAP_MIDDLE;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current      <= IDLE;
      timer        <= '0;
      bit_index    <= '0;
      start        <= '0;
      moved        <= 1'b0;
      k_held       <= '0;
      min_held     <= '0;
      max_held     <= '0;
      en_bias      <= 1'b0;
      en_vco       <= 1'b0;
      en_pump      <= 1'b0;
      band         <= 6'd32;
      nsel         <= '0;
      iptrim       <= '0;
      cal_force    <= 1'b0;
      cal_tap      <= TAP_MIDDLE;
      cal_fail     <= 1'b0;
      count_search <= '0;
      count_low    <= '0;
      count_high   <= '0;
    end else if (!enable) begin
      current   <= IDLE;
      timer     <= '0;
      en_bias   <= 1'b0;
      en_vco    <= 1'b0;
      en_pump   <= 1'b0;
      cal_force <= 1'b0;
      cal_tap   <= TAP_MIDDLE;
      nsel      <= nsel_in;
      k_held    <= trim_k;
      min_held  <= trim_min;
      max_held  <= trim_max;
    end else if (restart) begin
      // RECALIBRATE FOR A NEW RATIO
      // nsel, the trim constant and the bounds are taken again, because a change back to
      // integer mode carries its ratio and each mode has its own constant.
      current   <= SEARCH_WAIT;
      timer     <= '0;
      bit_index <= 3'd5;
      band      <= 6'd32;
      iptrim    <= '0;
      moved     <= 1'b0;
      en_pump   <= 1'b0;
      cal_force <= 1'b1;
      cal_tap   <= TAP_MIDDLE;
      cal_fail  <= 1'b0;
      nsel      <= nsel_in;
      k_held    <= trim_k;
      min_held  <= trim_min;
      max_held  <= trim_max;
    end else if (ref_fault && busy && current != BIAS_WAIT && current != VCO_WAIT) begin
      // RESTART THE SEARCH
      // A count that a reference pause has cut short is never used.
      current   <= SEARCH_WAIT;
      timer     <= '0;
      bit_index <= 3'd5;
      band      <= 6'd32;
      iptrim    <= '0;
      moved     <= 1'b0;
      cal_force <= 1'b1;
      cal_tap   <= TAP_MIDDLE;
    end else begin
      timer <= timer + 1'b1;
      case (current)
        IDLE: begin
          current   <= BIAS_WAIT;
          timer     <= '0;
          cal_fail  <= 1'b0;
          en_bias   <= 1'b1;
          cal_force <= 1'b1;
          cal_tap   <= TAP_MIDDLE;
          band      <= 6'd32;
          iptrim    <= '0;
        end

        BIAS_WAIT:
          if (timer == 9'(BIAS_CYCLES - 1)) begin
            current <= VCO_WAIT;
            timer   <= '0;
            en_vco  <= 1'b1;
          end

        VCO_WAIT:
          if (timer == 9'(VCO_CYCLES - 1)) begin
            current   <= SEARCH_WAIT;
            timer     <= '0;
            bit_index <= 3'd5;
            moved     <= 1'b0;
          end

        // BAND SEARCH
        // Band 0 is the fastest, so a count above the target keeps the trial bit.
        SEARCH_WAIT:
          if (timer == 9'(SETTLE_CYCLES - 1)) begin
            current <= SEARCH_COUNT;
            timer   <= '0;
            start   <= count;
          end

        SEARCH_COUNT:
          if (timer == 9'(SEARCH_CYCLES - 1)) begin
            count_search <= 12'(window);
            timer        <= '0;
            if (window <= WIDTH'(64))
              band[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              current <= LOW_WAIT;
              cal_tap <= TAP_LOW;
            end else begin
              current             <= SEARCH_WAIT;
              bit_index           <= bit_index - 1'b1;
              band[bit_index - 1] <= 1'b1;
            end
          end

        // GAIN TRIM COUNTS
        LOW_WAIT, HIGH_WAIT:
          if (timer == 9'(SETTLE_CYCLES - 1)) begin
            if (current == LOW_WAIT) current <= LOW_COUNT;
            else                     current <= HIGH_COUNT;
            timer   <= '0;
            start   <= count;
          end

        LOW_COUNT:
          if (timer == 9'(TRIM_CYCLES - 1)) begin
            count_low <= 12'(window);
            timer     <= '0;
            if (moved) begin
              current <= CHECK;
            end else begin
              current <= HIGH_WAIT;
              cal_tap <= TAP_HIGH;
            end
          end

        HIGH_COUNT:
          if (timer == 9'(TRIM_CYCLES - 1)) begin
            count_high <= 12'(window);
            timer      <= '0;
            if (moved) current <= CHECK;
            else       current <= TRIM;
          end

        TRIM: begin
          if (product < 18'(k_held))
            iptrim <= trial;
          if (timer == 9'd4)
            current <= CHECK;
        end

        // WINDOW CHECK
        // A failing end moves the band one code toward the target, keeps the trim and is
        // counted once more.
        CHECK: begin
          timer <= '0;
          if (!moved && !bounds_ok) begin
            current <= FAIL;
          end else if (low_ok && high_ok) begin
            current <= RELEASE;
            cal_tap <= nearest;
          end else if (moved || (!low_ok && !high_ok)) begin
            current <= FAIL;
          end else if (!low_ok) begin
            if (band == 6'd63) begin
              current <= FAIL;
            end else begin
              current <= LOW_WAIT;
              band    <= band + 1'b1;
              cal_tap <= TAP_LOW;
              moved   <= 1'b1;
            end
          end else begin
            if (band == 6'd0) begin
              current <= FAIL;
            end else begin
              current <= HIGH_WAIT;
              band    <= band - 1'b1;
              cal_tap <= TAP_HIGH;
              moved   <= 1'b1;
            end
          end
        end

        RELEASE:
          if (timer == 9'(TAP_CYCLES - 1)) begin
            current   <= RUN;
            cal_force <= 1'b0;
            en_pump   <= 1'b1;
          end

        RUN: ;

        FAIL: begin
          cal_fail  <= 1'b1;
          cal_tap   <= TAP_MIDDLE;
        end

        default: current <= IDLE;
      endcase
    end

endmodule
