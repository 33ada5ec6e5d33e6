// ---------------------------------------------------------------------------
// tarvik_ctrl_regs.sv  Register block of the PLL control logic
// ---------------------------------------------------------------------------

module tarvik_ctrl_regs (
  input  logic       clk_i,
  input  logic       rst_ni,

  // Register port
  input  logic [3:0] addr_i,
  input  logic [7:0] wdata_i,
  input  logic       write_i,
  output logic [7:0] rdata_o,

  // Status from the sequencer
  input  logic       locked_i,
  input  logic       searching_i,
  input  logic       failed_i,
  input  logic [3:0] band_i,
  input  logic       lost_lock_set_i,
  input  logic       search_failed_set_i,

  // Settings
  output logic       enable_o,
  output logic       restart_o,
  output logic       auto_recover_o,
  output logic [1:0] ratio_o,
  output logic       ratio_write_o,
  output logic       override_o,
  output logic       band_write_o,
  output logic [3:0] override_band_o,
  output logic [2:0] pcode_o,
  output logic [2:0] icode_o,
  output logic [7:0] hold_o
);

  // -------------------------------------------------------------------------
  // Map
  // -------------------------------------------------------------------------

  localparam logic [3:0] AddrControl = 4'd0;
  localparam logic [3:0] AddrRatio   = 4'd1;
  localparam logic [3:0] AddrBand    = 4'd2;
  localparam logic [3:0] AddrPump    = 4'd3;
  localparam logic [3:0] AddrWindow  = 4'd4;
  localparam logic [3:0] AddrStatus  = 4'd5;
  localparam logic [3:0] AddrSticky  = 4'd6;

  localparam logic [1:0] RatioReset  = 2'd3;
  localparam logic [7:0] HoldReset   = 8'd16;
  localparam logic [2:0] PumpReset   = 3'd7;

  logic       enable_d, enable_q;
  logic       auto_recover_d, auto_recover_q;
  logic       restart_d, restart_q;
  logic [1:0] ratio_d, ratio_q;
  logic       ratio_write_d, ratio_write_q;
  logic       override_d, override_q;
  logic       band_write_d, band_write_q;
  logic [3:0] band_d, band_q;
  logic [2:0] prop_d, prop_q;
  logic [2:0] int_d, int_q;
  logic       manual_d, manual_q;
  logic [7:0] hold_d, hold_q;
  logic       lost_lock_d, lost_lock_q;
  logic       search_failed_d, search_failed_q;
  logic [7:0] rdata_d, rdata_q;
  logic [2:0] default_code;
  logic [2:0] pcode_d, pcode_q;
  logic [2:0] icode_d, icode_q;

  // -------------------------------------------------------------------------
  // Writes
  // -------------------------------------------------------------------------

  always_comb begin
    enable_d        = enable_q;
    auto_recover_d  = auto_recover_q;
    restart_d       = 1'b0;
    ratio_d         = ratio_q;
    ratio_write_d   = 1'b0;
    override_d      = override_q;
    band_write_d    = 1'b0;
    band_d          = band_q;
    prop_d          = prop_q;
    int_d           = int_q;
    manual_d        = manual_q;
    hold_d          = hold_q;
    lost_lock_d     = lost_lock_q;
    search_failed_d = search_failed_q;

    if (write_i) begin
      unique case (addr_i)
        AddrControl: begin
          enable_d       = wdata_i[2];
          restart_d      = wdata_i[1];
          auto_recover_d = wdata_i[0];
        end
        AddrRatio: begin
          ratio_d       = wdata_i[1:0];
          ratio_write_d = 1'b1;
        end
        AddrBand: begin
          override_d   = wdata_i[4];
          band_write_d = wdata_i[4];
          band_d       = wdata_i[3:0];
        end
        AddrPump: begin
          prop_d   = wdata_i[6:4];
          int_d    = wdata_i[3:1];
          manual_d = wdata_i[0];
        end
        AddrWindow: hold_d = wdata_i;
        AddrSticky: begin
          if (wdata_i[1]) lost_lock_d = 1'b0;
          if (wdata_i[0]) search_failed_d = 1'b0;
        end
        default: ;
      endcase
    end

    // a flag raised in the cycle of a clearing write stays raised
    if (lost_lock_set_i)     lost_lock_d     = 1'b1;
    if (search_failed_set_i) search_failed_d = 1'b1;
  end

  // -------------------------------------------------------------------------
  // Pump codes by ratio
  // -------------------------------------------------------------------------

  // Codes follow the written settings a cycle later, from flops, so that the
  // pump switches never see a glitch of the selection.
  always_comb begin
    unique case (ratio_d)
      2'd0:    default_code = 3'd3;
      2'd1:    default_code = 3'd4;
      2'd2:    default_code = 3'd5;
      default: default_code = 3'd7;
    endcase
    pcode_d = manual_d ? prop_d : default_code;
    icode_d = manual_d ? int_d  : default_code;
  end

  // -------------------------------------------------------------------------
  // Reads
  // -------------------------------------------------------------------------

  always_comb begin
    unique case (addr_i)
      AddrControl: rdata_d = {5'b0, enable_q, 1'b0, auto_recover_q};
      AddrRatio:   rdata_d = {6'b0, ratio_q};
      AddrBand:    rdata_d = {3'b0, override_q, band_q};
      AddrPump:    rdata_d = {1'b0, pcode_q, icode_q, manual_q};
      AddrWindow:  rdata_d = hold_q;
      AddrStatus:  rdata_d = {1'b0, locked_i, searching_i, failed_i, band_i};
      AddrSticky:  rdata_d = {6'b0, lost_lock_q, search_failed_q};
      default:     rdata_d = 8'b0;
    endcase
  end

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_q        <= 1'b0;
      auto_recover_q  <= 1'b0;
      restart_q       <= 1'b0;
      ratio_q         <= RatioReset;
      ratio_write_q   <= 1'b0;
      override_q      <= 1'b0;
      band_write_q    <= 1'b0;
      band_q          <= 4'd0;
      prop_q          <= PumpReset;
      int_q           <= PumpReset;
      manual_q        <= 1'b0;
      hold_q          <= HoldReset;
      lost_lock_q     <= 1'b0;
      search_failed_q <= 1'b0;
      pcode_q         <= PumpReset;
      icode_q         <= PumpReset;
      rdata_q         <= 8'b0;
    end else begin
      enable_q        <= enable_d;
      auto_recover_q  <= auto_recover_d;
      restart_q       <= restart_d;
      ratio_q         <= ratio_d;
      ratio_write_q   <= ratio_write_d;
      override_q      <= override_d;
      band_write_q    <= band_write_d;
      band_q          <= band_d;
      prop_q          <= prop_d;
      int_q           <= int_d;
      manual_q        <= manual_d;
      hold_q          <= hold_d;
      lost_lock_q     <= lost_lock_d;
      search_failed_q <= search_failed_d;
      pcode_q         <= pcode_d;
      icode_q         <= icode_d;
      rdata_q         <= rdata_d;
    end
  end

  assign rdata_o         = rdata_q;
  assign enable_o        = enable_q;
  assign restart_o       = restart_q;
  assign auto_recover_o  = auto_recover_q;
  assign ratio_o         = ratio_q;
  assign ratio_write_o   = ratio_write_q;
  assign override_o      = override_q;
  assign band_write_o    = band_write_q;
  assign override_band_o = band_q;
  assign hold_o          = hold_q;
  assign pcode_o         = pcode_q;
  assign icode_o         = icode_q;

endmodule
