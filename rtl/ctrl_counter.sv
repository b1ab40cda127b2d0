// Free-running Gray count of fdiv cycles, read as binary in the reference domain.
module ctrl_counter #(
  parameter int WIDTH = 12
) (
  input  logic             div_clk,
  input  logic             div_rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count        // ref_clk domain, two cycles late
);

  logic [WIDTH-1:0] binary, binary_next, gray, gray_sync;

  // COUNT ON THE FALLING EDGE
  // In lock the rising edge of fdiv meets the reference edge that samples the count, so the
  // count moves half a divider period away from it.
  assign binary_next = binary + 1'b1;

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end

  // SAMPLE IN REF_CLK
  ctrl_sync #(.WIDTH(WIDTH)) sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(gray), .q(gray_sync)
  );

  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign count[i] = ^gray_sync[WIDTH-1:i];
  end

endmodule
