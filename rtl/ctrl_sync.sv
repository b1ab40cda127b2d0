// Two-flop synchroniser for single bits or quasi-static buses.
module ctrl_sync #(
  parameter int WIDTH = 1,
  parameter bit FALLING = 1'b0,            // clock on the falling edge
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta;

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= {RESET, RESET};
        else        {q, meta} <= {meta, d};
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q, meta} <= {RESET, RESET};
        else        {q, meta} <= {meta, d};
    end
  endgenerate

endmodule
