// Reference-present watch in the bus clock, so a start with no reference is seen too.
module ctrl_refpresent (
  input  logic pclk,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic ref_present
);

  logic       toggle_sync, toggle_last;
  logic [3:0] idle;

  ctrl_sync sync (.clk(pclk), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));

  // The toggle changes every 40 ns, so 16 bus cycles with no change means no reference.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      idle        <= 4'd15;
      ref_present <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_sync != toggle_last) begin
        idle        <= '0;
        ref_present <= 1'b1;
      end else if (idle == 4'd15) begin
        ref_present <= 1'b0;
      end else begin
        idle <= idle + 1'b1;
      end
    end

endmodule
