// ---------------------------------------------------------------------------
// tarvik_ctrl.sv  Band search, lock detection and registers of the PLL
// ---------------------------------------------------------------------------

module tarvik_ctrl (
  input  logic       clk_i,
  input  logic       rst_ni,

  // Register port
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       write_i,
  output logic [7:0] rdata_o,

  // Analog core
  input  logic       fb_i,
  input  logic       above_i,
  input  logic       below_i,
  output logic [3:0] band_o,
  output logic [1:0] ratio_o,
  output logic [2:0] pcode_o,
  output logic [2:0] icode_o,
  output logic       preset_o,
  output logic       wide_o,
  output logic       settle_o
);

  logic       enable, restart, auto_recover, ratio_write;
  logic       override, band_write;
  logic [3:0] override_band;
  logic [7:0] hold;
  logic       fb_high;
  logic       locked, searching, failed;
  logic       lost_lock_set, search_failed_set;

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  tarvik_ctrl_regs u_regs (
    .clk_i,
    .rst_ni,
    .addr_i,
    .wdata_i,
    .write_i,
    .rdata_o,
    .locked_i            (locked),
    .searching_i         (searching),
    .failed_i            (failed),
    .band_i              (band_o),
    .lost_lock_set_i     (lost_lock_set),
    .search_failed_set_i (search_failed_set),
    .enable_o            (enable),
    .restart_o           (restart),
    .auto_recover_o      (auto_recover),
    .ratio_o,
    .ratio_write_o       (ratio_write),
    .override_o          (override),
    .band_write_o        (band_write),
    .override_band_o     (override_band),
    .pcode_o,
    .icode_o,
    .hold_o              (hold)
  );

  // -------------------------------------------------------------------------
  // Divided clock, sampled on the falling reference edge
  // -------------------------------------------------------------------------

  tarvik_ctrl_sync u_fb_sync (
    .clk_i,
    .rst_ni,
    .d_i (fb_i),
    .q_o (fb_high)
  );

  // -------------------------------------------------------------------------
  // Sequencer
  // -------------------------------------------------------------------------

  tarvik_ctrl_seq u_seq (
    .clk_i,
    .rst_ni,
    .enable_i            (enable),
    .restart_i           (restart),
    .ratio_write_i       (ratio_write),
    .band_write_i        (band_write),
    .auto_recover_i      (auto_recover),
    .override_i          (override),
    .override_band_i     (override_band),
    .hold_i              (hold),
    .fb_high_i           (fb_high),
    .above_i,
    .below_i,
    .band_o,
    .preset_o,
    .wide_o,
    .settle_o,
    .locked_o            (locked),
    .searching_o         (searching),
    .failed_o            (failed),
    .lost_lock_set_o     (lost_lock_set),
    .search_failed_set_o (search_failed_set)
  );

endmodule
