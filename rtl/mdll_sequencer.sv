// Start-up sequencer

module mdll_sequencer
  import mdll_pkg::*;
#(
  parameter int unsigned BiasPeriods    = 64,
  parameter int unsigned AlignPeriods   = 2,
  parameter int unsigned AcquirePeriods = 256
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       restart_i,
  input  logic       trim_enable_i,
  input  logic       ref_lost_i,
  input  logic       search_done_i,
  input  logic       search_fail_i,
  input  logic       lock_locked_i,
  input  logic       lock_lost_i,
  input  logic       trim_done_i,
  input  logic       trim_fail_i,
  output sequence_state_e state_o,
  output logic       search_start_o,
  output logic       lock_enable_o,
  output logic       trim_enable_o,
  output logic       trim_clear_o,
  output logic       en_o,
  output logic       align_o,
  output logic       inj_o,
  output logic       hold_o,
  output logic       locked_o,
  output logic       lol_o,
  output logic       cal_done_o,
  output logic       cal_fail_o
);

  localparam int unsigned TimerWidth = $clog2(BiasPeriods + AlignPeriods + AcquirePeriods + 1);

  sequence_state_e       state_q, state_d;
  logic [TimerWidth-1:0] timer_q, timer_d;
  logic                  searched_q, searched_d;
  logic                  search_fail_q, search_fail_d;
  logic                  lol_q, lol_d;
  logic                  retried_q, retried_d;
  logic                  trim_lost_q, trim_lost_d;
  logic                  search_start;
  logic                  trim_running;
  logic                  trim_clear;

  assign trim_running = trim_enable_i && !trim_done_i && !trim_fail_i;

  always_comb begin
    state_d       = state_q;
    timer_d       = timer_q;
    searched_d    = searched_q;
    search_fail_d = search_fail_q;
    lol_d         = lol_q;
    retried_d     = retried_q;
    trim_lost_d   = trim_lost_q && !trim_done_i;
    search_start  = 1'b0;
    trim_clear    = 1'b0;

    if (timer_q != '0) begin
      timer_d = timer_q - 1'b1;
    end

    if (!enable_i) begin
      state_d       = StIdle;
      searched_d    = 1'b0;
      search_fail_d = 1'b0;
      lol_d         = 1'b0;
      retried_d     = 1'b0;
      trim_lost_d   = 1'b0;
    end else if (restart_i) begin
      state_d       = StSettle;
      timer_d       = TimerWidth'(BiasPeriods);
      searched_d    = 1'b0;
      search_fail_d = 1'b0;
      lol_d         = 1'b0;
      retried_d     = 1'b0;
      trim_lost_d   = 1'b0;
    end else if (ref_lost_i && state_q != StIdle) begin
      // Wait with the loop held until the watchdog releases
      state_d = StRefWait;
      lol_d   = lol_q || state_q == StLocked;
    end else begin
      unique case (state_q)
        StIdle: begin
          state_d = StSettle;
          timer_d = TimerWidth'(BiasPeriods);
        end

        StSettle: begin
          if (timer_q == '0) begin
            state_d      = StSearch;
            search_start = 1'b1;
            trim_clear   = 1'b1;
          end
        end

        StSearch: begin
          if (search_fail_i) begin
            state_d       = StFail;
            search_fail_d = 1'b1;
          end else if (search_done_i) begin
            state_d    = StAlign;
            timer_d    = TimerWidth'(AlignPeriods - 1);
            searched_d = 1'b1;
          end
        end

        StAlign: begin
          if (timer_q == '0) begin
            state_d = StAcquire;
            timer_d = TimerWidth'(AcquirePeriods);
          end
        end

        // Search again if lock does not come in time, fail if it does not come after that
        StAcquire: begin
          if (lock_locked_i) begin
            state_d   = StLocked;
            lol_d     = 1'b0;
            retried_d = 1'b0;
          end else if (timer_q == '0 && retried_q) begin
            state_d       = StFail;
            search_fail_d = 1'b1;
          end else if (timer_q == '0) begin
            state_d      = StSearch;
            search_start = 1'b1;
            trim_clear   = 1'b1;
            searched_d   = 1'b0;
            retried_d    = 1'b1;
          end
        end

        // A second loss of lock while the trim runs means the trim itself drives the loop out
        StLocked: begin
          if (lock_lost_i && trim_running && trim_lost_q) begin
            state_d       = StFail;
            search_fail_d = 1'b1;
            lol_d         = 1'b1;
          end else if (lock_lost_i) begin
            state_d     = StAlign;
            timer_d     = TimerWidth'(AlignPeriods - 1);
            lol_d       = 1'b1;
            trim_lost_d = trim_lost_q || trim_running;
          end
        end

        StRefWait: begin
          if (searched_q) begin
            state_d = StAlign;
            timer_d = TimerWidth'(AlignPeriods - 1);
          end else begin
            state_d      = StSearch;
            search_start = 1'b1;
            trim_clear   = 1'b1;
          end
        end

        StFail: ;

        default: state_d = StIdle;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= StIdle;
      timer_q       <= '0;
      searched_q    <= 1'b0;
      search_fail_q <= 1'b0;
      lol_q         <= 1'b0;
      retried_q     <= 1'b0;
      trim_lost_q   <= 1'b0;
    end else begin
      state_q       <= state_d;
      timer_q       <= timer_d;
      searched_q    <= searched_d;
      search_fail_q <= search_fail_d;
      lol_q         <= lol_d;
      retried_q     <= retried_d;
      trim_lost_q   <= trim_lost_d;
    end
  end

  // Decode the analog controls
  always_comb begin
    en_o    = 1'b1;
    align_o = 1'b0;
    inj_o   = 1'b0;
    hold_o  = 1'b1;
    unique case (state_q)
      StIdle:    en_o    = 1'b0;
      StAlign:   align_o = 1'b1;
      StAcquire,
      StLocked: begin
        inj_o  = 1'b1;
        hold_o = 1'b0;
      end
      default: ;
    endcase
  end

  assign state_o        = state_q;
  assign search_start_o = search_start;
  assign trim_clear_o   = trim_clear || restart_i || !enable_i;
  assign lock_enable_o  = (state_q == StAcquire || state_q == StLocked) && !ref_lost_i;
  assign trim_enable_o  = state_q == StLocked && trim_enable_i && !ref_lost_i;
  assign locked_o       = state_q == StLocked;
  assign lol_o          = lol_q;
  assign cal_done_o     = searched_q && (trim_done_i || (!trim_enable_i && state_q == StLocked));
  assign cal_fail_o     = search_fail_q || trim_fail_i;

endmodule
