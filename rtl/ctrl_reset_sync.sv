// Reset that asserts at once and releases on the second edge of its own clock.
module ctrl_reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic meta;

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {rst_n_sync, meta} <= 2'b00;
        else        {rst_n_sync, meta} <= {meta, 1'b1};
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_n_sync, meta} <= 2'b00;
        else        {rst_n_sync, meta} <= {meta, 1'b1};
    end
  endgenerate

endmodule
