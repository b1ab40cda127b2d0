// Testbench top for ctrl_dsm alone that writes its modulus to a file at every rising edge of div_clk.
module dsm_log (
  input  logic        div_clk,
  input  logic        div_rst_n,
  input  logic        frac_en,
  input  logic        dither,
  input  logic [1:0]  nint,
  input  logic [15:0] f,
  input  logic [31:0] log_cycles,   // rising edges to log, 0 clears the count
  output logic [4:0]  modulus,
  output logic        log_done
);

  integer      log_file;
  logic [31:0] logged = '0;

  ctrl_dsm dsm (
    .div_clk(div_clk), .div_rst_n(div_rst_n), .frac_en(frac_en), .dither(dither), .nint(nint), .f(f),
    .modulus(modulus)
  );

  initial log_file = $fopen("dsm_modulus.txt", "w");

  // The modulus moves on the falling edge, so it is steady when it is written here.
  always @(posedge div_clk)
    if (log_cycles == 0)
      logged <= '0;
    else if (logged < log_cycles) begin
      $fdisplay(log_file, "%b", modulus);
      if (logged + 1 == log_cycles)
        $fflush(log_file);
      logged <= logged + 1;
    end

  assign log_done = log_cycles != 0 && logged == log_cycles;

endmodule
