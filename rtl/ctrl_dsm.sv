// MASH 1-1-1 modulator of the fractional divider's modulus, on the falling edge of fdiv.
module ctrl_dsm #(
  parameter logic [22:0] SEED = 23'h1AC3E1     // top bit clear, so the dither flop resets low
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

  logic [19:0] sampled, sampled_last, settings, settings_next;
  logic        steady, changed;
  logic        frac_on, dither_on;
  logic [1:0]  nint_on;
  logic [15:0] f_on;

  logic [22:0]          lfsr;
  logic                 dither_bit;          // dither_on && lfsr[22], registered
  logic [2:0]           primed;
  logic [3:0]           slice_on;            // slices that add F
  logic [2:0][15:0]     residue, residue_next, addend;   // stage, bit
  logic [2:0][2:0]      carry, carry_next;               // stage, slice
  logic [2:0][3:0]      carry_in;
  logic [2:0]           carry_out;
  logic [2:0]           carry1_history, carry2_history, carry3_history;
  logic [3:0]           step;                // signed, -3 to +4

  // SETTINGS INTO DIV_CLK
  // The settings pass a two-flop synchroniser and are taken only after two equal samples, so a
  // word caught while it changes is never used. Any change taken starts the modulator afresh.
  ctrl_sync #(.WIDTH(20), .FALLING(1'b1), .RESET(SETTINGS_RESET)) settings_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d({frac_en, dither, nint, f}), .q(sampled)
  );

  assign steady        = (sampled == sampled_last);
  assign changed       = steady && (sampled != settings);
  assign settings_next = steady ? sampled : settings;

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      sampled_last <= SETTINGS_RESET;
      settings     <= SETTINGS_RESET;
    end else begin
      sampled_last <= sampled;
      settings     <= settings_next;
    end

  assign {frac_on, dither_on, nint_on, f_on} = settings;

  // ACCUMULATORS
  // A 16-bit ripple add does not fit the divider period at the slow corner, so each accumulator
  // is cut into four 4-bit slices with a registered carry between them. Slice j then runs j cycles
  // behind slice 0, and stage k reads stage k - 1 through its registered residue, so every slice
  // meets the operands of its own step. Only F needs holding back, one slice more each cycle
  // after a start.
  assign slice_on = {primed, 1'b1};

  for (genvar j = 0; j < 4; j++) begin : g_addend
    assign addend[0][4*j +: 4] = slice_on[j] ? f_on[4*j +: 4] : 4'd0;
  end
  assign addend[1] = residue[0];
  assign addend[2] = residue[1];

  assign carry_in[0] = {carry[0], dither_bit};
  assign carry_in[1] = {carry[1], 1'b0};
  assign carry_in[2] = {carry[2], 1'b0};

  for (genvar s = 0; s < 3; s++) begin : g_stage
    for (genvar j = 0; j < 4; j++) begin : g_slice
      logic [4:0] partial;

      assign partial = {1'b0, residue[s][4*j +: 4]} + {1'b0, addend[s][4*j +: 4]} + 5'(carry_in[s][j]);
      assign residue_next[s][4*j +: 4] = partial[3:0];

      if (j < 3) begin : g_inner
        assign carry_next[s][j] = partial[4];
      end else begin : g_top
        assign carry_out[s] = partial[4];
      end
    end
  end

  // NOISE CANCELLATION
  // carry1_history[2] is c1[n], carry2_history[1] is c2[n] and carry3_history[0] is c3[n].
  assign step = 4'(carry1_history[2])
              + 4'(carry2_history[1]) - 4'(carry2_history[2])
              + 4'(carry3_history[0]) - {2'b00, carry3_history[1], 1'b0} + 4'(carry3_history[2]);

  // The dither bit is registered ahead of its cycle, because the first slice's carry chain
  // starts from it and has no time for the gate behind the LFSR.
  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      lfsr           <= SEED;
      dither_bit     <= SETTINGS_RESET[18] && SEED[22];
      primed         <= '0;
      residue        <= '0;
      carry          <= '0;
      carry1_history <= '0;
      carry2_history <= '0;
      carry3_history <= '0;
      modulus        <= 5'd16 + {3'b000, SETTINGS_RESET[17:16]};
    end else if (changed || !frac_on) begin
      lfsr           <= SEED;
      dither_bit     <= settings_next[18] && SEED[22];
      primed         <= '0;
      residue        <= '0;
      carry          <= '0;
      carry1_history <= '0;
      carry2_history <= '0;
      carry3_history <= '0;
      modulus        <= 5'd16 + {3'b000, nint_on};
    end else begin
      lfsr           <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      dither_bit     <= dither_on && lfsr[21];
      primed         <= {primed[1:0], 1'b1};
      residue        <= residue_next;
      carry          <= carry_next;
      carry1_history <= {carry1_history[1:0], carry_out[0]};
      carry2_history <= {carry2_history[1:0], carry_out[1]};
      carry3_history <= {carry3_history[1:0], carry_out[2]};
      modulus        <= 5'd16 + {3'b000, nint_on} + {step[3], step};
    end

endmodule
