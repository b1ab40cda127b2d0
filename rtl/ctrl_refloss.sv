// Reference-loss watch: a reference/4 toggle sampled on the falling edge of fdiv.
module ctrl_refloss (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic div_clk,
  input  logic div_rst_n,
  output logic ref_toggle,     // ref_clk domain, changes every second reference cycle
  output logic ref_lost        // div_clk domain
);

  logic       divide;
  logic       toggle_sync, toggle_last;
  logic [3:0] idle;

  // REFERENCE/4 TOGGLE
  // A reference/2 toggle would look constant with the VCO at 25 MHz times N, which the band
  // search can pass through.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) {ref_toggle, divide} <= 2'b00;
    else            {ref_toggle, divide} <= {ref_toggle, divide} + 2'b01;

  // WATCH IN DIV_CLK
  ctrl_sync #(.FALLING(1'b1)) sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(ref_toggle), .q(toggle_sync)
  );

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      toggle_last <= 1'b0;
      idle        <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        idle     <= '0;
        ref_lost <= 1'b0;
      end else if (idle == 4'd15) begin
        ref_lost <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end

endmodule
