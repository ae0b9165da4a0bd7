// Band search

module mdll_band_search
  import mdll_pkg::*;
#(
  parameter int unsigned Width         = 9,
  parameter int unsigned TargetCount   = 64,
  parameter int unsigned SettlePeriods = 8
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic             meter_done_i,
  input  logic [Width-1:0] meter_count_i,
  output logic             meter_start_o,
  output logic [3:0]       band_o,
  output hlev_e            hlev_o,
  output logic             done_o,
  output logic             fail_o,
  output logic [Width-1:0] count_low_o,
  output logic [Width-1:0] count_high_o,
  output hlev_e            start_hlev_o
);

  localparam int unsigned SettleWidth = $clog2(SettlePeriods + 1);
  localparam logic [Width-1:0] Target = Width'(TargetCount);

  typedef enum logic [1:0] {
    PhIdle,
    PhSettle,
    PhCount
  } phase_e;

  typedef enum logic [1:0] {
    StepSar,
    StepLow,
    StepHigh
  } step_e;

  phase_e                 phase_q, phase_d;
  step_e                  step_q, step_d;
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [3:0]             band_q, band_d;
  logic [3:0]             trial_q, trial_d;
  logic [1:0]             bit_q, bit_d;
  logic                   neighbour_q, neighbour_d;
  logic [Width-1:0]       low_q, low_d;
  logic [Width-1:0]       high_q, high_d;
  hlev_e                  start_hlev_q, start_hlev_d;
  logic                   done_q, done_d;
  logic                   fail_q, fail_d;
  logic                   meter_start;
  logic                   contained;
  logic [Width+1:0]       above_low, spread;

  // Check containment between the hold levels
  assign contained = (low_q <= Target) && (meter_count_i >= Target);
  assign above_low = (Width + 2)'(Target - low_q);
  assign spread    = (Width + 2)'(meter_count_i - low_q);

  always_comb begin
    phase_d      = phase_q;
    step_d       = step_q;
    settle_d     = settle_q;
    band_d       = band_q;
    trial_d      = trial_q;
    bit_d        = bit_q;
    neighbour_d  = neighbour_q;
    low_d        = low_q;
    high_d       = high_q;
    start_hlev_d = start_hlev_q;
    done_d       = 1'b0;
    fail_d       = 1'b0;
    meter_start  = 1'b0;

    // Start, or start again from the top bit
    if (start_i) begin
      band_d      = 4'd0;
      trial_d     = 4'b1000;
      bit_d       = 2'd3;
      neighbour_d = 1'b0;
      step_d      = StepSar;
      settle_d    = SettleWidth'(SettlePeriods);
      phase_d     = PhSettle;
    end else begin
    unique case (phase_q)
      PhIdle: ;

      PhSettle: begin
        settle_d = settle_q - 1'b1;
        if (settle_q == SettleWidth'(1)) begin
          meter_start = 1'b1;
          phase_d     = PhCount;
        end
      end

      PhCount: begin
        if (meter_done_i) begin
          settle_d = SettleWidth'(SettlePeriods);
          phase_d  = PhSettle;

          unique case (step_q)
            // Keep the slowest band still at or above the target at the mid level
            StepSar: begin
              if (meter_count_i >= Target) begin
                band_d = trial_q;
              end
              if (bit_q == 2'd0) begin
                trial_d = (meter_count_i >= Target) ? trial_q : band_q;
                step_d  = StepLow;
              end else begin
                bit_d   = bit_q - 1'b1;
                trial_d = ((meter_count_i >= Target) ? trial_q : band_q)
                          | (4'b0001 << (bit_q - 1'b1));
              end
            end

            StepLow: begin
              low_d  = meter_count_i;
              step_d = StepHigh;
            end

            // Accept the band, else try the neighbour on the failing side once
            StepHigh: begin
              high_d = meter_count_i;
              if (contained) begin
                band_d = trial_q;
                phase_d = PhIdle;
                done_d  = 1'b1;
                if (3 * above_low < spread) begin
                  start_hlev_d = HlevLow;
                end else if (3 * above_low > 2 * spread) begin
                  start_hlev_d = HlevHigh;
                end else begin
                  start_hlev_d = HlevMid;
                end
              end else if (!neighbour_q && low_q > Target && trial_q != 4'd15) begin
                neighbour_d = 1'b1;
                trial_d     = trial_q + 1'b1;
                step_d      = StepLow;
              end else if (!neighbour_q && low_q <= Target && trial_q != 4'd0) begin
                neighbour_d = 1'b1;
                trial_d     = trial_q - 1'b1;
                step_d      = StepLow;
              end else begin
                phase_d = PhIdle;
                fail_d  = 1'b1;
              end
            end

            default: ;
          endcase
        end
      end

      default: phase_d = PhIdle;
    endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q      <= PhIdle;
      step_q       <= StepSar;
      settle_q     <= '0;
      band_q       <= '0;
      trial_q      <= '0;
      bit_q        <= '0;
      neighbour_q  <= 1'b0;
      low_q        <= '0;
      high_q       <= '0;
      start_hlev_q <= HlevMid;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      phase_q      <= phase_d;
      step_q       <= step_d;
      settle_q     <= settle_d;
      band_q       <= band_d;
      trial_q      <= trial_d;
      bit_q        <= bit_d;
      neighbour_q  <= neighbour_d;
      low_q        <= low_d;
      high_q       <= high_d;
      start_hlev_q <= start_hlev_d;
      done_q       <= done_d;
      fail_q       <= fail_d;
    end
  end

  // Drive the band and level under test, the result once done
  always_comb begin
    band_o = trial_q;
    hlev_o = HlevMid;
    if (phase_q != PhIdle) begin
      unique case (step_q)
        StepLow:  hlev_o = HlevLow;
        StepHigh: hlev_o = HlevHigh;
        default:  hlev_o = HlevMid;
      endcase
    end else begin
      band_o = band_q;
    end
  end

  assign meter_start_o = meter_start;
  assign done_o        = done_q;
  assign fail_o        = fail_q;
  assign count_low_o   = low_q;
  assign count_high_o  = high_q;
  assign start_hlev_o  = start_hlev_q;

endmodule
