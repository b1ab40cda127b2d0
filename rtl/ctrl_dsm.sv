// MASH 1-1-1 modulator of the fractional divider's modulus, on the falling edge of fdiv.
module ctrl_dsm #(
  parameter logic [22:0] SEED = 23'h5AC3E1
) (
  input  logic        div_clk,
  input  logic        div_rst_n,
  input  logic        frac_en,     // quasi-static, from the reference domain
  input  logic        dither,
  input  logic [1:0]  nint,
  input  logic [15:0] f,
  output logic [4:0]  modulus      // N_int + y, 16 + nint with frac_en low
);

  localparam logic [19:0] SETTINGS_RESET = {1'b0, 1'b1, 2'd2, 16'd0};

  logic [19:0] sampled, sampled_last, settings;
  logic        steady, changed;
  logic        frac_on, dither_on;
  logic [1:0]  nint_on;
  logic [15:0] f_on;

  logic [22:0] lfsr;
  logic        dither_bit;
  logic [15:0] residue1, residue2, residue3;
  logic [16:0] sum1, sum2, sum3;
  logic [2:0]  carry1_history, carry2_history, carry3_history;
  logic [3:0]  step;           // signed, -3 to +4

  // SETTINGS INTO DIV_CLK
  // The settings pass a two-flop synchroniser and are taken only after two equal samples, so a
  // word caught while it changes is never used. Any change taken starts the modulator afresh.
  ctrl_sync #(.WIDTH(20), .FALLING(1'b1), .RESET(SETTINGS_RESET)) settings_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d({frac_en, dither, nint, f}), .q(sampled)
  );

  assign steady  = (sampled == sampled_last);
  assign changed = steady && (sampled != settings);

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      sampled_last <= SETTINGS_RESET;
      settings     <= SETTINGS_RESET;
    end else begin
      sampled_last <= sampled;
      if (steady) settings <= sampled;
    end

  assign {frac_on, dither_on, nint_on, f_on} = settings;

  // ACCUMULATORS
  // Each stage adds the previous stage's registered residue, so stage k runs k - 1 cycles
  // behind the first and the carries are realigned below.
  assign dither_bit = dither_on && lfsr[22];
  assign sum1 = {1'b0, residue1} + {1'b0, f_on} + 17'(dither_bit);
  assign sum2 = {1'b0, residue2} + {1'b0, residue1};
  assign sum3 = {1'b0, residue3} + {1'b0, residue2};

  // NOISE CANCELLATION
  // carry1_history[2] is c1[n], carry2_history[1] is c2[n] and carry3_history[0] is c3[n].
  assign step = 4'(carry1_history[2])
              + 4'(carry2_history[1]) - 4'(carry2_history[2])
              + 4'(carry3_history[0]) - {2'b00, carry3_history[1], 1'b0} + 4'(carry3_history[2]);

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      lfsr           <= SEED;
      residue1       <= '0;
      residue2       <= '0;
      residue3       <= '0;
      carry1_history <= '0;
      carry2_history <= '0;
      carry3_history <= '0;
      modulus        <= 5'd16 + {3'b000, SETTINGS_RESET[17:16]};
    end else if (changed || !frac_on) begin
      lfsr           <= SEED;
      residue1       <= '0;
      residue2       <= '0;
      residue3       <= '0;
      carry1_history <= '0;
      carry2_history <= '0;
      carry3_history <= '0;
      modulus        <= 5'd16 + {3'b000, nint_on};
    end else begin
      lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      residue1       <= sum1[15:0];
      residue2       <= sum2[15:0];
      residue3       <= sum3[15:0];
      carry1_history <= {carry1_history[1:0], sum1[16]};
      carry2_history <= {carry2_history[1:0], sum2[16]};
      carry3_history <= {carry3_history[1:0], sum3[16]};
      modulus        <= 5'd16 + {3'b000, nint_on} + {step[3], step};
    end

endmodule
