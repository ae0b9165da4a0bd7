// CKD frequency meter

module mdll_freq_meter #(
  parameter int unsigned Width        = 9,
  parameter int unsigned CountPeriods = 64
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic [Width-1:0] ckd_gray_i,
  input  logic             start_i,
  output logic             done_o,
  output logic [Width-1:0] count_o
);

  localparam int unsigned PeriodWidth = $clog2(CountPeriods + 1);

  logic [Width-1:0]       ckd_bin;
  logic [Width-1:0]       base_q, base_d;
  logic [Width-1:0]       count_q, count_d;
  logic [PeriodWidth-1:0] periods_q, periods_d;
  logic                   busy_q, busy_d;
  logic                   done_q, done_d;

  // Convert the synchronised Gray count
  always_comb begin
    ckd_bin[Width-1] = ckd_gray_i[Width-1];
    for (int i = Width - 2; i >= 0; i--) begin
      ckd_bin[i] = ckd_bin[i + 1] ^ ckd_gray_i[i];
    end
  end

  // Count CKD edges over a fixed number of REF periods
  always_comb begin
    base_d    = base_q;
    count_d   = count_q;
    periods_d = periods_q;
    busy_d    = busy_q;
    done_d    = 1'b0;

    if (start_i) begin
      base_d    = ckd_bin;
      periods_d = PeriodWidth'(CountPeriods);
      busy_d    = 1'b1;
    end else if (busy_q) begin
      periods_d = periods_q - 1'b1;
      if (periods_q == PeriodWidth'(1)) begin
        count_d = ckd_bin - base_q;
        busy_d  = 1'b0;
        done_d  = 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      base_q    <= '0;
      count_q   <= '0;
      periods_q <= '0;
      busy_q    <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      base_q    <= base_d;
      count_q   <= count_d;
      periods_q <= periods_d;
      busy_q    <= busy_d;
      done_q    <= done_d;
    end
  end

  assign done_o  = done_q;
  assign count_o = count_q;

endmodule
