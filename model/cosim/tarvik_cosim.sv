// ---------------------------------------------------------------------------
// tarvik_cosim.sv  tarvik_ctrl and its bring-up code for d_cosim
// ---------------------------------------------------------------------------

module tarvik_cosim (
  input  logic [4:0]  in_i,
  output logic [19:0] out_o
);

  import "DPI-C" function int unsigned tarvik_bringup_cycle(input int unsigned rdata);

  logic        rst_n, clk, fb, above, below;
  logic [3:0]  addr_q;
  logic [7:0]  wdata_q;
  logic        write_q;
  logic [7:0]  rdata;
  logic [3:0]  band;
  logic [1:0]  ratio;
  logic [2:0]  pcode, icode;
  logic        preset, wide, settle;
  logic [12:0] bus;

  assign {rst_n, clk, fb, above, below} = in_i;

  // -------------------------------------------------------------------------
  // Logic under test
  // -------------------------------------------------------------------------

  tarvik_ctrl u_ctrl (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .addr_i   (addr_q),
    .wdata_i  (wdata_q),
    .write_i  (write_q),
    .rdata_o  (rdata),
    .fb_i     (fb),
    .above_i  (above),
    .below_i  (below),
    .band_o   (band),
    .ratio_o  (ratio),
    .pcode_o  (pcode),
    .icode_o  (icode),
    .preset_o (preset),
    .wide_o   (wide),
    .settle_o (settle)
  );

  // -------------------------------------------------------------------------
  // Bring-up code, one call a reference cycle
  // -------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus <= 13'h5;
    end else begin
      bus <= 13'(tarvik_bringup_cycle({24'b0, rdata}));
    end
  end

  assign addr_q  = bus[3:0];
  assign wdata_q = bus[11:4];
  assign write_q = bus[12];

  // -------------------------------------------------------------------------
  // Outputs, most significant first in the deck's vector
  // -------------------------------------------------------------------------

  assign out_o = {band, ratio, pcode, icode, preset, wide, settle,
                  u_ctrl.locked, u_ctrl.searching, u_ctrl.failed,
                  u_ctrl.u_regs.lost_lock_q, u_ctrl.u_regs.search_failed_q};

endmodule
