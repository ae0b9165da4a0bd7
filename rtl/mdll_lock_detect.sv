// Lock and loss-of-lock detector

module mdll_lock_detect #(
  parameter int unsigned LossWindow = 16
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       wide_i,
  input  logic       slip_i,
  input  logic [7:0] lock_count_i,
  input  logic [7:0] loss_count_i,
  output logic       locked_o,
  output logic       lost_o
);

  localparam int unsigned CountWidth = $clog2(LossWindow + 1);

  logic                  wide_q, slip_q;
  logic                  wide_event, slip_event;
  logic [7:0]            clean_q, clean_d;
  logic [LossWindow-2:0] history_q, history_d;
  logic [CountWidth-1:0] wide_events;
  logic                  locked_q, locked_d;
  logic                  lost_q, lost_d;

  // Detect WIDE and SLIP toggles
  assign wide_event = wide_i ^ wide_q;
  assign slip_event = slip_i ^ slip_q;

  always_comb begin
    wide_events = '0;
    for (int i = 0; i < LossWindow - 1; i++) begin
      wide_events = wide_events + CountWidth'(history_q[i]);
    end
    wide_events = wide_events + CountWidth'(wide_event);
  end

  always_comb begin
    clean_d   = clean_q;
    history_d = {history_q[LossWindow-3:0], wide_event};
    locked_d  = locked_q;
    lost_d    = 1'b0;

    if (!enable_i) begin
      clean_d   = '0;
      history_d = '0;
      locked_d  = 1'b0;
    end else if (!locked_q) begin
      // Count clean periods up to the lock count
      if (wide_event || slip_event) begin
        clean_d = '0;
      end else if (clean_q != 8'hFF) begin
        clean_d = clean_q + 1'b1;
      end
      if (!(wide_event || slip_event) && clean_d >= lock_count_i) begin
        locked_d  = 1'b1;
        history_d = '0;
      end
    end else if (8'(wide_events) >= loss_count_i) begin
      // Drop lock on too many wide comparisons in the window
      locked_d = 1'b0;
      lost_d   = 1'b1;
      clean_d  = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wide_q    <= 1'b0;
      slip_q    <= 1'b0;
      clean_q   <= '0;
      history_q <= '0;
      locked_q  <= 1'b0;
      lost_q    <= 1'b0;
    end else begin
      wide_q    <= wide_i;
      slip_q    <= slip_i;
      clean_q   <= clean_d;
      history_q <= history_d;
      locked_q  <= locked_d;
      lost_q    <= lost_d;
    end
  end

  assign locked_o = locked_q;
  assign lost_o   = lost_q;

endmodule
