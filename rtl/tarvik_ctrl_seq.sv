// ---------------------------------------------------------------------------
// tarvik_ctrl_seq.sv  Start-up sequencer, band search and lock detectors
// ---------------------------------------------------------------------------

module tarvik_ctrl_seq #(
  parameter int unsigned SettleCycles = 160,
  parameter int unsigned PresetCycles = 8,
  parameter int unsigned LockCycles   = 64,
  parameter int unsigned ClearRun     = 8,
  parameter int unsigned DwellCycles  = 1024,
  parameter int unsigned MaxSteps     = 24,
  parameter logic [3:0]  StartBand    = 4'd8
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  // Settings
  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       ratio_write_i,
  input  logic       band_write_i,
  input  logic       auto_recover_i,
  input  logic       override_i,
  input  logic [3:0] override_band_i,
  input  logic [7:0] hold_i,

  // Analog core
  input  logic       fb_high_i,
  input  logic       above_i,
  input  logic       below_i,
  output logic [3:0] band_o,
  output logic       preset_o,
  output logic       wide_o,
  output logic       settle_o,

  // Status
  output logic       locked_o,
  output logic       searching_o,
  output logic       failed_o,
  output logic       lost_lock_set_o,
  output logic       search_failed_set_o
);

  typedef enum logic [2:0] {
    StIdle,
    StSettle,
    StPreset,
    StSearch,
    StLocked,
    StLost,
    StFailed
  } state_e;

  localparam int unsigned TimerTop  = (DwellCycles > SettleCycles) ? DwellCycles
                                                                     : SettleCycles;
  localparam int unsigned CountBits = 8;
  localparam int unsigned LockBits  = $clog2(LockCycles + 1);
  localparam int unsigned StepBits  = $clog2(MaxSteps + 1);
  localparam int unsigned TimerBits = $clog2(TimerTop + 1);

  localparam logic [CountBits-1:0] CountMax   = '1;
  localparam logic [CountBits-1:0] ClearLimit = CountBits'(ClearRun);
  localparam logic [LockBits-1:0]  LockLimit  = LockBits'(LockCycles);
  localparam logic [StepBits-1:0]  StepLimit  = StepBits'(MaxSteps);
  localparam logic [TimerBits-1:0] SettleLast = TimerBits'(SettleCycles - 1);
  localparam logic [TimerBits-1:0] PresetLast = TimerBits'(PresetCycles - 1);
  localparam logic [TimerBits-1:0] DwellLast  = TimerBits'(DwellCycles - 1);

  state_e               state_d, state_q;
  logic [TimerBits-1:0] timer_d, timer_q;
  logic [CountBits-1:0] above_count_d, above_count_q;
  logic [CountBits-1:0] below_count_d, below_count_q;
  logic [LockBits-1:0]  lock_count_d, lock_count_q;
  logic [StepBits-1:0]  steps_d, steps_q;
  logic [3:0]           band_d, band_q;
  logic                 preset_d, preset_q;
  logic                 wide_d, wide_q;
  logic                 settle_d, settle_q;
  logic                 lost_lock_set, search_failed_set;

  logic [CountBits-1:0] hold;
  logic                 above_held, below_held, comparator_clear, comparators_quiet;
  logic                 step_failed, start_search;

  // -------------------------------------------------------------------------
  // Comparator hold counts
  // -------------------------------------------------------------------------

  // Up on a high sample, down by one on a low sample, held at both ends
  function automatic logic [CountBits-1:0] count_next(input logic [CountBits-1:0] count,
                                                      input logic                 high);
    if (high) return (count == CountMax) ? count : count + 1'b1;
    return (count == '0) ? count : count - 1'b1;
  endfunction

  // A hold count of zero acts as one, so that a step always needs a decision.
  assign hold = (hold_i == 8'd0) ? CountBits'(1) : hold_i;

  assign above_held        = above_count_q >= hold;
  assign below_held        = below_count_q >= hold;
  assign comparator_clear  = (above_count_q >= ClearLimit) || (below_count_q >= ClearLimit);
  assign comparators_quiet = (above_count_q == '0) && (below_count_q == '0);

  assign step_failed  = steps_q + 1'b1 >= StepLimit;
  assign start_search = restart_i || ratio_write_i || band_write_i;

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------

  always_comb begin
    state_d           = state_q;
    timer_d           = timer_q;
    lock_count_d      = lock_count_q;
    steps_d           = steps_q;
    band_d            = band_q;
    lost_lock_set     = 1'b0;
    search_failed_set = 1'b0;

    above_count_d = count_next(above_count_q, above_i);
    below_count_d = count_next(below_count_q, below_i);

    unique case (state_q)
      StIdle: begin
        band_d  = StartBand;
        timer_d = '0;
        if (enable_i) state_d = StSettle;
      end

      StSettle: begin
        timer_d = timer_q + 1'b1;
        if (timer_q == SettleLast) begin
          state_d = StPreset;
          timer_d = '0;
          band_d  = StartBand;
          steps_d = '0;
        end
      end

      // vint is tied to vmid, so every count starts from zero afterwards
      StPreset: begin
        timer_d      = timer_q + 1'b1;
        lock_count_d = '0;
        if (timer_q == PresetLast) begin
          state_d = StSearch;
          timer_d = '0;
        end
      end

      StSearch: begin
        timer_d = timer_q + 1'b1;
        if (above_held || below_held) begin
          if (override_i) begin
            state_d           = StFailed;
            search_failed_set = 1'b1;
          end else if ((above_held && band_q == 4'd15) || (!above_held && band_q == 4'd0)) begin
            state_d           = StFailed;
            search_failed_set = 1'b1;
          end else if (step_failed) begin
            state_d           = StFailed;
            search_failed_set = 1'b1;
          end else begin
            state_d = StPreset;
            timer_d = '0;
            steps_d = steps_q + 1'b1;
            band_d  = above_held ? band_q + 1'b1 : band_q - 1'b1;
          end
        end else if (fb_high_i && !comparator_clear && lock_count_q + 1'b1 >= LockLimit
                     && comparators_quiet) begin
          // A full count waits for both hold counts at zero, so that vint
          // crossing a tap in the last cycles can still step the band.
          state_d      = StLocked;
          lock_count_d = '0;
        end else if (timer_q == DwellLast) begin
          // The band is preset again and the dwell counts as a step, so that a
          // band where neither a step nor lock comes still ends the search.
          if (step_failed) begin
            state_d           = StFailed;
            search_failed_set = 1'b1;
          end else begin
            state_d = StPreset;
            timer_d = '0;
            steps_d = steps_q + 1'b1;
          end
        end else if (!fb_high_i || comparator_clear) begin
          lock_count_d = '0;
        end else if (lock_count_q + 1'b1 < LockLimit) begin
          lock_count_d = lock_count_q + 1'b1;
        end
      end

      StLocked: begin
        if (above_held || below_held) begin
          lost_lock_set = 1'b1;
          if (auto_recover_i) begin
            state_d = StPreset;
            timer_d = '0;
            steps_d = '0;
          end else begin
            state_d = StLost;
          end
        end
      end

      StLost, StFailed: ;

      default: state_d = StIdle;
    endcase

    // Restarts, from any active state
    if (state_q != StIdle && state_q != StSettle && start_search) begin
      state_d = StPreset;
      timer_d = '0;
      steps_d = '0;
      band_d  = StartBand;
    end
    if (!enable_i) state_d = StIdle;

    // Hold counts start afresh in every new state
    if (state_d != state_q || state_q == StPreset || state_q == StIdle
        || state_q == StSettle) begin
      above_count_d = '0;
      below_count_d = '0;
    end

    if (override_i) band_d = override_band_i;

    preset_d = (state_d == StIdle) || (state_d == StSettle) || (state_d == StPreset);
    wide_d   = (state_d == StLocked) || (state_d == StLost);
    settle_d = state_d == StSettle;
  end

  // -------------------------------------------------------------------------
  // Registers
  // -------------------------------------------------------------------------

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      timer_q       <= '0;
      above_count_q <= '0;
      below_count_q <= '0;
      lock_count_q  <= '0;
      steps_q       <= '0;
      band_q        <= StartBand;
      preset_q      <= 1'b1;
      wide_q        <= 1'b0;
      settle_q      <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      above_count_q <= above_count_d;
      below_count_q <= below_count_d;
      lock_count_q  <= lock_count_d;
      steps_q       <= steps_d;
      band_q        <= band_d;
      preset_q      <= preset_d;
      wide_q        <= wide_d;
      settle_q      <= settle_d;
    end
  end

  // -------------------------------------------------------------------------
  // Outputs
  // -------------------------------------------------------------------------

  assign band_o              = band_q;
  assign preset_o            = preset_q;
  assign wide_o              = wide_q;
  assign settle_o            = settle_q;
  assign locked_o            = state_q == StLocked;
  assign searching_o         = (state_q == StSettle) || (state_q == StPreset)
                              || (state_q == StSearch);
  assign failed_o            = state_q == StFailed;
  assign lost_lock_set_o     = lost_lock_set;
  assign search_failed_set_o = search_failed_set;

endmodule
