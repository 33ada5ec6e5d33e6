// ---------------------------------------------------------------------------
// ctrl_registers_tb.sv  Register map and sequence of tarvik_ctrl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module ctrl_registers_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] addr = 4'd5;
  logic [7:0] wdata = 8'd0;
  logic       write = 1'b0;
  logic       fb = 1'b1;
  logic       above = 1'b0;
  logic       below = 1'b0;
  logic [7:0] rdata;
  logic [3:0] band;
  logic [1:0] ratio;
  logic [2:0] pcode, icode;
  logic       preset, wide, settle;
  int         errors = 0;

  always #1.6 clk = ~clk;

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
  // Bus
  // -------------------------------------------------------------------------

  task automatic put(input logic [3:0] address, input logic [7:0] data);
    @(negedge clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic get(input logic [3:0] address, output logic [7:0] data);
    @(negedge clk);
    addr = address;
    @(negedge clk);
    data = rdata;
  endtask

  task automatic expect_read(input string what, input logic [3:0] address,
                             input logic [7:0] mask, input logic [7:0] value);
    logic [7:0] data;
    get(address, data);
    if ((data & mask) !== value) begin
      errors++;
      $display("error: %s reads %02h under mask %02h, expected %02h", what, data, mask, value);
    end
  endtask

  task automatic expect_true(input string what, input logic condition);
    if (condition !== 1'b1) begin
      errors++;
      $display("error: %s", what);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // Comparator pattern: HIGH cycles high then LOW cycles low, repeated, on
  // comp_low when ON_BELOW is set, else on comp_high. The pattern stops at
  // the first band change or after COUNT cycles, and TAKEN gives the cycles
  // run.
  task automatic drive(input bit on_below, input int high, input int low,
                       input int count, output int taken);
    logic [3:0] start;
    start = band;
    taken = count;
    for (int cycle = 0; cycle < count; cycle++) begin
      if (on_below) below = (cycle % (high + low)) < high;
      else          above = (cycle % (high + low)) < high;
      @(negedge clk);
      if (band != start) begin
        taken = cycle + 1;
        break;
      end
    end
    above = 1'b0;
    below = 1'b0;
  endtask

  // Restart with auto_recover set, then wait out the preset
  task automatic restart_search();
    put(4'd0, 8'h07);
    cycles(9);
  endtask

  // Rising edges of preset over COUNT cycles
  task automatic count_presets(input int count, output int presets);
    logic was_high;
    presets = 0;
    was_high  = preset;
    repeat (count) begin
      @(negedge clk);
      if (preset && !was_high) presets++;
      was_high = preset;
    end
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------

  initial begin
    logic [7:0] data;
    int         taken, presets;
    cycles(2);
    rst_n = 1'b1;
    cycles(2);

    // Reset values
    expect_read("control", 4'd0, 8'hff, 8'h00);
    expect_read("ratio", 4'd1, 8'hff, 8'h03);
    expect_read("band", 4'd2, 8'hff, 8'h00);
    expect_read("pump", 4'd3, 8'hff, {1'b0, 3'd7, 3'd7, 1'b0});
    expect_read("window", 4'd4, 8'hff, 8'd16);
    expect_read("status", 4'd5, 8'hff, {1'b0, 3'b000, 4'd8});
    expect_read("sticky", 4'd6, 8'hff, 8'h00);
    expect_read("unused", 4'd9, 8'hff, 8'h00);
    expect_true("preset high when idle", preset && !wide && !settle);

    // Pump codes by ratio, then manual
    for (int code = 0; code < 4; code++) begin
      put(4'd1, 8'(code));
      cycles(1);
      expect_true($sformatf("pump codes at ratio code %0d", code),
                  pcode == icode && pcode == (code == 0 ? 3'd3 : code == 1 ? 3'd4 :
                                              code == 2 ? 3'd5 : 3'd7));
    end
    put(4'd3, {1'b0, 3'd2, 3'd6, 1'b1});
    cycles(1);
    expect_true("manual pump codes", pcode == 3'd2 && icode == 3'd6);
    put(4'd3, 8'h00);
    put(4'd1, 8'd3);

    // Enable: settle for 160 cycles, then the search at band 8
    put(4'd0, 8'h05);
    cycles(2);
    expect_true("settle after enable", settle && preset);
    expect_read("status while settling", 4'd5, 8'h20, 8'h20);
    expect_read("restart reads 0", 4'd0, 8'hff, 8'h05);
    cycles(150);
    expect_true("settle still held", settle);
    cycles(20);
    expect_true("settle over", !settle);

    // A quiet, high divided clock locks after 64 cycles
    cycles(80);
    expect_read("locked in band 8", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd8});
    expect_true("wide while locked", wide && !preset);

    // Loss of lock with auto_recover set: sticky flag, search again
    above = 1'b1;
    cycles(20);
    above = 1'b0;
    expect_read("lost_lock sticky", 4'd6, 8'h03, 8'h02);
    get(4'd5, data);
    expect_true("searching after loss of lock", data[5] && !data[6]);
    put(4'd6, 8'h01);
    expect_read("writing 1 to search_failed keeps lost_lock", 4'd6, 8'h03, 8'h02);
    put(4'd6, 8'h02);
    expect_read("lost_lock cleared", 4'd6, 8'h03, 8'h00);

    // Without lock, a held comparator steps the band up, then below steps it down
    fb = 1'b0;
    put(4'd0, 8'h07);
    cycles(12);
    above = 1'b1;
    cycles(17);
    above = 1'b0;
    cycles(2);
    expect_true("stepped up to 9", band == 4'd9 && preset);
    cycles(12);
    below = 1'b1;
    cycles(17);
    below = 1'b0;
    cycles(2);
    expect_true("stepped down to 8", band == 4'd8);
    fb = 1'b1;

    // A ratio write restarts the search at band 8
    cycles(100);
    put(4'd1, 8'd0);
    cycles(2);
    expect_true("ratio write restarts", preset && band == 4'd8);

    // Override to band 3, comparator holds: search_failed
    put(4'd2, 8'h13);
    put(4'd0, 8'h07);
    cycles(12);
    expect_true("override band", band == 4'd3);
    above = 1'b1;
    cycles(20);
    above = 1'b0;
    expect_read("failed under override", 4'd5, 8'h1f, 8'h13);
    expect_read("search_failed sticky", 4'd6, 8'h01, 8'h01);

    // Hold counts fall by one on a low sample: comp_high 10 high, 1 low steps up
    put(4'd2, 8'h00);
    put(4'd6, 8'h03);
    restart_search();
    expect_true("search at band 8 after restart", band == 4'd8 && !preset);
    drive(1'b0, 10, 1, 60, taken);
    expect_true($sformatf("10 high, 1 low on comp_high steps to 9 (band %0d after %0d cycles)",
                          band, taken), band == 4'd9 && taken <= 25);

    // The same pattern on comp_low while locked raises lost_lock
    cycles(80);
    expect_read("locked in band 9", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd9});
    put(4'd0, 8'h04);
    drive(1'b1, 15, 1, 40, taken);
    expect_read("15 high, 1 low on comp_low while locked: lost_lock", 4'd6, 8'h03, 8'h02);
    expect_read("waiting after loss of lock, auto_recover clear", 4'd5, 8'h70, 8'h00);
    put(4'd6, 8'h03);

    // Lock with comp_high high 1 cycle in 8 and every other cycle, a step at 7 in 8
    restart_search();
    drive(1'b0, 1, 7, 100, taken);
    expect_read("1 high, 7 low on comp_high: locked in band 8", 4'd5, 8'h7f,
                {1'b1, 2'b00, 4'd8});
    restart_search();
    drive(1'b0, 1, 1, 100, taken);
    expect_read("comp_high toggling: locked in band 8", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd8});
    restart_search();
    drive(1'b0, 7, 1, 100, taken);
    expect_true($sformatf("7 high, 1 low on comp_high steps to 9 (band %0d)", band),
                band == 4'd9);

    // A band written under override while locked restarts the search there
    restart_search();
    cycles(80);
    expect_read("locked in band 8 before the override", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd8});
    put(4'd2, 8'h15);
    cycles(1);
    expect_true("override while locked: preset at once in band 5", preset && !wide
                && band == 4'd5);
    expect_read("override while locked: searching, not locked", 4'd5, 8'h7f,
                {1'b0, 2'b10, 4'd5});
    cycles(80);
    expect_read("locked again in the written band", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd5});
    put(4'd2, 8'h05);
    cycles(4);
    expect_read("override cleared: band held, still locked", 4'd5, 8'h7f,
                {1'b1, 2'b00, 4'd5});

    // An acquisition shorter than the dwell limit is not cut short
    fb = 1'b0;
    restart_search();
    count_presets(900, presets);
    fb = 1'b1;
    cycles(80);
    expect_read("locked after 900 cycles of search", 4'd5, 8'h7f, {1'b1, 2'b00, 4'd8});
    expect_true($sformatf("no preset within 900 cycles of search (%0d)", presets),
                presets == 0);

    // A band that neither steps nor locks: a preset every dwell, then search_failed
    fb = 1'b0;
    restart_search();
    count_presets(23 * 1032 + 100, presets);
    expect_read("still searching before the 24th dwell", 4'd5, 8'h7f, {1'b0, 2'b10, 4'd8});
    expect_true($sformatf("23 dwells preset band 8 again (%0d presets)", presets),
                presets == 23);
    cycles(1000);
    expect_read("search_failed after the 24th dwell", 4'd5, 8'h7f, {1'b0, 2'b01, 4'd8});
    expect_read("search_failed sticky after the dwells", 4'd6, 8'h03, 8'h01);
    fb = 1'b1;

    $display("register_errors = %0d", errors);
    $finish;
  end

endmodule
