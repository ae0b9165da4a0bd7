// ICP from the band's hold-level counts

module mdll_icp_select #(
  parameter int unsigned Width = 9,
  parameter logic [55:0] IcpThresh = {8'd8, 8'd11, 8'd14, 8'd19, 8'd26, 8'd35, 8'd47}
) (
  input  logic [Width-1:0] count_low_i,
  input  logic [Width-1:0] count_high_i,
  output logic [2:0]       icp_o
);

  logic [Width-1:0] spread;

  // A steep band (large spread) gets a small pump current
  always_comb begin
    spread = (count_high_i > count_low_i) ? count_high_i - count_low_i : '0;
    icp_o  = '0;
    for (int i = 0; i < 7; i++) begin
      if (spread < Width'(IcpThresh[8*i +: 8])) begin
        icp_o = icp_o + 1'b1;
      end
    end
  end

endmodule
