// Control logic of the clock generator: sequencer, counters, detectors and registers.
module picklock_ctrl (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        pclk,
  input  logic        rst_n,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  output logic        en_bias,
  output logic        en_vco,
  output logic        en_pump,
  output logic [5:0]  band,
  output logic [1:0]  nsel,
  output logic [4:0]  iptrim,
  output logic        cal_force,
  output logic [1:0]  cal_tap,
  output logic        frac_en,
  output logic [4:0]  modulus,
  output logic        irq
);

  logic        ref_rst_n, div_rst_n, pclk_rst_n;
  logic [11:0] count;
  logic        ref_toggle, ref_lost, ref_present;
  logic        ref_lost_ref, ref_absent_ref, ref_fault;
  logic        enable;
  logic [1:0]  nsel_reg;
  logic [12:0] trim_k;
  logic [11:0] trim_min, trim_max;
  logic        run, busy, cal_fail, lock;
  logic [3:0]  state;
  logic [11:0] count_search, count_low, count_high;
  logic [19:0] fraction_reg, fraction;

  // RESETS
  ctrl_reset_sync ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  ctrl_reset_sync #(.FALLING(1'b1)) div_reset (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(div_rst_n));
  ctrl_reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_n_sync(pclk_rst_n));

  // FDIV COUNT
  ctrl_counter counter (
    .div_clk(div_clk), .div_rst_n(div_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .count(count)
  );

  // REFERENCE DETECTORS
  ctrl_refloss refloss (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .div_clk(div_clk), .div_rst_n(div_rst_n),
    .ref_toggle(ref_toggle), .ref_lost(ref_lost)
  );

  ctrl_refpresent refpresent (
    .pclk(pclk), .rst_n(pclk_rst_n), .ref_toggle(ref_toggle), .ref_present(ref_present)
  );

  ctrl_sync #(.WIDTH(2), .RESET(2'b01)) fault_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({ref_lost, !ref_present}), .q({ref_lost_ref, ref_absent_ref})
  );

  assign ref_fault = ref_lost_ref || ref_absent_ref;

  // SEQUENCER
  ctrl_sequencer sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .nsel_in(nsel_reg), .trim_k(trim_k), .trim_min(trim_min), .trim_max(trim_max),
    .count(count), .ref_fault(ref_fault), .fraction_in(fraction_reg),
    .en_bias(en_bias), .en_vco(en_vco), .en_pump(en_pump), .band(band), .nsel(nsel),
    .iptrim(iptrim), .cal_force(cal_force), .cal_tap(cal_tap), .fraction(fraction),
    .run(run), .busy(busy), .cal_fail(cal_fail), .state(state),
    .count_search(count_search), .count_low(count_low), .count_high(count_high)
  );

  assign frac_en = fraction[19];

  // MODULATOR
  ctrl_dsm dsm (
    .div_clk(div_clk), .div_rst_n(div_rst_n),
    .frac_en(fraction[19]), .dither(fraction[18]), .nint(fraction[17:16]), .f(fraction[15:0]),
    .modulus(modulus)
  );

  // LOCK
  ctrl_lock lock_detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .run(run), .ref_fault(ref_fault), .count(count),
    .lock(lock)
  );

  // REGISTERS
  ctrl_regs regs (
    .pclk(pclk), .rst_n(pclk_rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .irq(irq),
    .enable(enable), .nsel(nsel_reg), .trim_k(trim_k), .trim_min(trim_min), .trim_max(trim_max),
    .fraction(fraction_reg),
    .lock(lock), .cal_fail(cal_fail), .busy(busy), .state(state), .band(band), .iptrim(iptrim),
    .count_search(count_search), .count_low(count_low), .count_high(count_high),
    .ref_lost(ref_lost), .ref_present(ref_present)
  );

endmodule
