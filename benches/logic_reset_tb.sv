// ---------------------------------------------------------------------------
// logic_reset_tb.sv  Unknown outputs of tarvik_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real HalfPeriod = 1.6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       write;
  logic       fb, above, below;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [1:0] ratio;
  logic [2:0] pcode, icode;
  logic       preset, wide, settle;
  int         unknowns = 0;

  always #(HalfPeriod) clk = ~clk;

  tarvik_ctrl dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .addr_i   (addr),
    .wdata_i  (wdata),
    .write_i  (write),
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
  // Checks
  // -------------------------------------------------------------------------

  task automatic count_unknown(input string name, input logic [7:0] value, input int width);
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      if ($isunknown(value[bit_index])) begin
        unknowns++;
        $display("unknown: %s[%0d]", name, bit_index);
      end
    end
  endtask

  task automatic check_outputs(input string when);
    count_unknown({when, " band"},   {4'b0, band},   4);
    count_unknown({when, " ratio"},  {6'b0, ratio},  2);
    count_unknown({when, " pcode"},  {5'b0, pcode},  3);
    count_unknown({when, " icode"},  {5'b0, icode},  3);
    count_unknown({when, " preset"}, {7'b0, preset}, 1);
    count_unknown({when, " wide"},   {7'b0, wide},   1);
    count_unknown({when, " settle"}, {7'b0, settle}, 1);
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------

  initial begin
    // every input unknown while reset is held
    rst_n = 1'b0;
    addr  = 'x;
    wdata = 'x;
    write = 1'bx;
    fb    = 1'bx;
    above = 1'bx;
    below = 1'bx;
    repeat (3) @(posedge clk);
    #0.5 check_outputs("in reset");

    // quiet inputs, then release between clock edges
    addr  = 4'd5;
    wdata = 8'd0;
    write = 1'b0;
    fb    = 1'b0;
    above = 1'b0;
    below = 1'b0;
    @(negedge clk);
    #0.4 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #0.5 check_outputs("after reset");

    // every register address, read back
    for (int address = 0; address < 16; address++) begin
      addr = 4'(address);
      @(posedge clk);
      #0.5 count_unknown($sformatf("rdata at %0d", address), rdata, 8);
      $display("read %0d: %02h", address, rdata);
    end
    $display("outputs: band %0d ratio %0d pcode %0d icode %0d preset %b wide %b settle %b",
             band, ratio, pcode, icode, preset, wide, settle);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
