// Sign-sign pump-offset trim

module mdll_trim #(
  parameter int unsigned StepPeriods = 16,
  parameter int unsigned SignChanges = 4
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              clear_i,
  input  logic              enable_i,
  input  logic              early_i,
  output logic signed [4:0] trim_o,
  output logic              done_o,
  output logic              fail_o
);

  localparam int unsigned       StepWidth   = $clog2(StepPeriods + 1);
  localparam int unsigned       ChangeWidth = $clog2(SignChanges + 1);
  localparam logic signed [4:0] TrimMax     = 5'sd15;
  localparam logic signed [4:0] TrimMin     = -5'sd16;

  logic signed [4:0]      trim_q, trim_d;
  logic [StepWidth-1:0]   wait_q, wait_d;
  logic [ChangeWidth-1:0] changes_q, changes_d;
  logic                   last_early_q, last_early_d;
  logic                   stepped_q, stepped_d;
  logic                   done_q, done_d;
  logic                   fail_q, fail_d;
  logic                   reversal;

  assign reversal = stepped_q && early_i != last_early_q;

  always_comb begin
    trim_d       = trim_q;
    wait_d       = wait_q;
    changes_d    = changes_q;
    last_early_d = last_early_q;
    stepped_d    = stepped_q;
    done_d       = done_q;
    fail_d       = fail_q;

    if (clear_i) begin
      trim_d    = '0;
      wait_d    = StepWidth'(StepPeriods);
      changes_d = '0;
      stepped_d = 1'b0;
      done_d    = 1'b0;
      fail_d    = 1'b0;
    end else if (enable_i && !done_q && !fail_q) begin
      wait_d = wait_q - 1'b1;
      if (wait_q == StepWidth'(1)) begin
        wait_d       = StepWidth'(StepPeriods);
        last_early_d = early_i;
        stepped_d    = 1'b1;

        // Count reversals of the step direction
        if (reversal) begin
          changes_d = changes_q + 1'b1;
        end

        // REF early raises the UP-side trim current, REF late lowers it
        if (reversal && changes_q == ChangeWidth'(SignChanges - 1)) begin
          done_d = 1'b1;
        end else if (early_i) begin
          if (trim_q == TrimMax) begin
            fail_d = 1'b1;
          end else begin
            trim_d = trim_q + 5'sd1;
          end
        end else begin
          if (trim_q == TrimMin) begin
            fail_d = 1'b1;
          end else begin
            trim_d = trim_q - 5'sd1;
          end
        end
      end
    end else if (!enable_i) begin
      wait_d = StepWidth'(StepPeriods);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      trim_q       <= '0;
      wait_q       <= StepWidth'(StepPeriods);
      changes_q    <= '0;
      last_early_q <= 1'b0;
      stepped_q    <= 1'b0;
      done_q       <= 1'b0;
      fail_q       <= 1'b0;
    end else begin
      trim_q       <= trim_d;
      wait_q       <= wait_d;
      changes_q    <= changes_d;
      last_early_q <= last_early_d;
      stepped_q    <= stepped_d;
      done_q       <= done_d;
      fail_q       <= fail_d;
    end
  end

  assign trim_o = trim_q;
  assign done_o = done_q;
  assign fail_o = fail_q;

endmodule
