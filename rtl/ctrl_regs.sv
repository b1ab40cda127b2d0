// Register block in the bus clock, with the synchronisers to and from the other domains.
module ctrl_regs (
  input  logic        pclk,
  input  logic        rst_n,         // pclk domain
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        irq,

  // to the reference domain
  output logic        enable,        // synchronised
  output logic [1:0]  nsel,          // quasi-static, taken by the sequencer while idle
  output logic [12:0] trim_k,
  output logic [11:0] trim_min,
  output logic [11:0] trim_max,
  output logic [19:0] fraction,      // {frac_en, dither, nint, f}, synchronised, quasi-static

  // from the reference and divider domains
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        busy,
  input  logic [3:0]  state,
  input  logic [5:0]  band,
  input  logic [4:0]  iptrim,
  input  logic [11:0] count_search,
  input  logic [11:0] count_low,
  input  logic [11:0] count_high,
  input  logic        ref_lost,
  input  logic        ref_present
);

  logic        control_enable;
  logic        lock_sync, cal_fail_sync, busy_sync, ref_lost_sync;
  logic [3:0]  state_sync;
  logic [5:0]  band_sync;
  logic [4:0]  iptrim_sync;
  logic [11:0] count_search_sync, count_low_sync, count_high_sync;
  logic        lock_shown, lock_shown_last;
  logic        frac_en, dither;
  logic [1:0]  nint;
  logic [15:0] f;
  logic        irq_enable_lock_lost, irq_enable_ref_lost;
  logic        irq_status_lock_lost, irq_status_ref_lost;
  logic        lock_lost_set, ref_lost_set;

  assign pready = 1'b1;

  // INTO THE REFERENCE DOMAIN
  ctrl_sync enable_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(control_enable), .q(enable));

  ctrl_sync #(.WIDTH(20), .RESET({1'b0, 1'b1, 2'd2, 16'd0})) fraction_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d({frac_en, dither, nint, f}), .q(fraction)
  );

  // INTO THE BUS DOMAIN
  // Band, trim and counts are held for many reference cycles between changes, so a plain
  // synchroniser a bit is enough for a value read after busy has cleared.
  ctrl_sync #(.WIDTH(55), .RESET({3'b000, 4'd0, 6'd32, 5'd0, 36'd0, 1'b0})) status_sync (
    .clk(pclk), .rst_n(rst_n),
    .d({lock, cal_fail, busy, state, band, iptrim, count_search, count_low, count_high, ref_lost}),
    .q({lock_sync, cal_fail_sync, busy_sync, state_sync, band_sync, iptrim_sync,
        count_search_sync, count_low_sync, count_high_sync, ref_lost_sync})
  );

  // Lock is shown only while the reference is present, because with no reference no lock
  // window ends and the reference-domain flag stays set.
  assign lock_shown = lock_sync && ref_present && !ref_lost_sync;

  // INTERRUPTS
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) lock_shown_last <= 1'b0;
    else        lock_shown_last <= lock_shown;

  assign lock_lost_set = control_enable && lock_shown_last && !lock_shown;
  assign ref_lost_set  = control_enable && (ref_lost_sync || !ref_present);

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) irq <= 1'b0;
    else        irq <= control_enable && ((irq_status_lock_lost && irq_enable_lock_lost)
                                       || (irq_status_ref_lost && irq_enable_ref_lost));

  // REGISTERS
  ctrl_regs_map map (
    .pclk(pclk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata),
    .control_enable(control_enable),
    .control_nsel(nsel),
    .status_lock(lock_shown),
    .status_cal_fail(cal_fail_sync),
    .status_ref_present(ref_present),
    .status_ref_lost(ref_lost_sync),
    .status_busy(busy_sync),
    .status_state(state_sync),
    .band_band(band_sync),
    .trim_iptrim(iptrim_sync),
    .count_search_count(count_search_sync),
    .count_trim_low(count_low_sync),
    .count_trim_high(count_high_sync),
    .trim_bounds_min(trim_min),
    .trim_bounds_max(trim_max),
    .trim_k_k(trim_k),
    .irq_enable_lock_lost(irq_enable_lock_lost),
    .irq_enable_ref_lost(irq_enable_ref_lost),
    .irq_status_lock_lost_set(lock_lost_set),
    .irq_status_lock_lost(irq_status_lock_lost),
    .irq_status_ref_lost_set(ref_lost_set),
    .irq_status_ref_lost(irq_status_ref_lost),
    .fraction_frac_en(frac_en),
    .fraction_dither(dither),
    .fraction_nint(nint),
    .fraction_f(f)
  );

endmodule
