// Reset test for the MDLL logic

`timescale 1ns / 1ps

module mdll_reset_tb;

  logic       clk_ref, clk_ckd, rst_n;
  logic       early, wide, slip;
  logic       reg_we;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [3:0] band;
  logic [4:0] trim;
  logic [2:0] icp;
  logic [1:0] hlev;
  logic       hold, inj, align, en;
  logic       locked, lol, cal_done, cal_fail;
  int         unknowns;
  int         checks;

  mdll_logic u_dut (
    .clk_ref_i  (clk_ref),
    .clk_ckd_i  (clk_ckd),
    .rst_ni     (rst_n),
    .early_i    (early),
    .wide_i     (wide),
    .slip_i     (slip),
    .reg_we_i   (reg_we),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_rdata_o(reg_rdata),
    .band_o     (band),
    .trim_o     (trim),
    .icp_o      (icp),
    .hlev_o     (hlev),
    .hold_o     (hold),
    .inj_o      (inj),
    .align_o    (align),
    .en_o       (en),
    .locked_o   (locked),
    .lol_o      (lol),
    .cal_done_o (cal_done),
    .cal_fail_o (cal_fail)
  );

  // Count the output bits that are X or Z
  task automatic check(input string when);
    int bits;
    bits = 0;
    for (int i = 0; i < 4; i++) bits += $isunknown(band[i]);
    for (int i = 0; i < 5; i++) bits += $isunknown(trim[i]);
    for (int i = 0; i < 3; i++) bits += $isunknown(icp[i]);
    for (int i = 0; i < 2; i++) bits += $isunknown(hlev[i]);
    for (int i = 0; i < 8; i++) bits += $isunknown(reg_rdata[i]);
    bits += $isunknown(hold) + $isunknown(inj) + $isunknown(align) + $isunknown(en);
    bits += $isunknown(locked) + $isunknown(lol) + $isunknown(cal_done) + $isunknown(cal_fail);
    $display({"%s: band %b trim %b icp %b hlev %b hold %b inj %b align %b en %b locked %b ",
              "lol %b cal_done %b cal_fail %b rdata %b: %0d unknown"},
             when, band, trim, icp, hlev, hold, inj, align, en, locked, lol, cal_done, cal_fail,
             reg_rdata, bits);
    unknowns += bits;
    checks++;
  endtask

  initial begin
    unknowns = 0;
    checks = 0;

    // Hold reset from time zero, inputs known, clocks stopped
    clk_ref   = 1'b0;
    clk_ckd   = 1'b0;
    rst_n     = 1'b0;
    early     = 1'b0;
    wide      = 1'b0;
    slip      = 1'b0;
    reg_we    = 1'b0;
    reg_wdata = 8'h00;
    reg_addr  = 4'h0;
    #20 check("reset, no clock");

    // Start the clocks in reset
    fork
      forever #5 clk_ref = ~clk_ref;
      forever #4.1 clk_ckd = ~clk_ckd;
    join_none
    #200 check("reset, clocks running");

    // Read every register address in reset
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #1 check($sformatf("reset, register %0d", a));
    end
    reg_addr = 4'h0;

    // Release reset and let the sequence start
    rst_n = 1'b1;
    #30 check("released, 3 REF periods");
    #2000 check("released, 200 REF periods");
    rst_n = 1'b0;
    #1 check("asserted again while running");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
