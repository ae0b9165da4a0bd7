// Gray edge counter

module mdll_gray_counter #(
  parameter int unsigned Width = 9
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [Width-1:0] gray_o
);

  logic [Width-1:0] count_q, count_d, gray_q;

  assign count_d = count_q + 1'b1;

  // Register the Gray code so only one bit changes per edge
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
      gray_q  <= '0;
    end else begin
      count_q <= count_d;
      gray_q  <= count_d ^ (count_d >> 1);
    end
  end

  assign gray_o = gray_q;

endmodule
