// REF watchdog (CKD domain)

module mdll_ref_watchdog #(
  parameter int unsigned GrayWidth   = 3,
  parameter int unsigned TimeoutEdges = 8
) (
  input  logic                 clk_ckd_i,
  input  logic                 rst_ckd_ni,
  input  logic [GrayWidth-1:0] ref_gray_i,
  input  logic                 ack_i,
  output logic                 lost_o
);

  localparam int unsigned IdleWidth = $clog2(TimeoutEdges + 1);

  logic [GrayWidth-1:0] ref_gray_sync, ref_gray_q;
  logic                 ack_sync;
  logic [IdleWidth-1:0] idle_q, idle_d;
  logic                 lost_q, lost_d;

  mdll_sync #(
    .Width (GrayWidth)
  ) u_ref_gray_sync (
    .clk_i  (clk_ckd_i),
    .rst_ni (rst_ckd_ni),
    .d_i    (ref_gray_i),
    .q_o    (ref_gray_sync)
  );

  mdll_sync #(
    .Width (1)
  ) u_ack_sync (
    .clk_i  (clk_ckd_i),
    .rst_ni (rst_ckd_ni),
    .d_i    (ack_i),
    .q_o    (ack_sync)
  );

  // Count CKD edges since the REF count last moved
  always_comb begin
    idle_d = idle_q;
    if (ref_gray_sync != ref_gray_q) begin
      idle_d = '0;
    end else if (idle_q != IdleWidth'(TimeoutEdges)) begin
      idle_d = idle_q + 1'b1;
    end
  end

  // Hold the loss until the REF domain has acknowledged it
  always_comb begin
    lost_d = lost_q;
    if (ack_sync) begin
      lost_d = 1'b0;
    end else if (idle_q == IdleWidth'(TimeoutEdges)) begin
      lost_d = 1'b1;
    end
  end

  always_ff @(posedge clk_ckd_i or negedge rst_ckd_ni) begin
    if (!rst_ckd_ni) begin
      ref_gray_q <= '0;
      idle_q     <= '0;
      lost_q     <= 1'b0;
    end else begin
      ref_gray_q <= ref_gray_sync;
      idle_q     <= idle_d;
      lost_q     <= lost_d;
    end
  end

  assign lost_o = lost_q;

endmodule
