// Register block

module mdll_regs
  import mdll_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,

  // Bus, in the REF domain
  input  logic        we_i,
  input  logic [3:0]  addr_i,
  input  logic [7:0]  wdata_i,
  output logic [7:0]  rdata_o,

  // Control
  output logic        enable_o,
  output logic        restart_o,
  output logic        trim_enable_o,
  output logic [3:0]  override_o,
  output logic [3:0]  override_band_o,
  output logic [4:0]  override_trim_o,
  output logic [2:0]  override_icp_o,
  output logic [1:0]  override_hlev_o,
  output logic [7:0]  lock_count_o,
  output logic [7:0]  loss_count_o,

  // Status
  input  logic        locked_i,
  input  logic        lol_i,
  input  logic        cal_done_i,
  input  logic        cal_fail_i,
  input  logic        ref_lost_i,
  input  sequence_state_e  state_i,
  input  logic [3:0]  band_i,
  input  logic [4:0]  trim_i,
  input  logic [2:0]  icp_i,
  input  logic [8:0]  count_low_i,
  input  logic [8:0]  count_high_i
);

  logic [2:0] ctrl_q;
  logic       restart_q;
  logic [3:0] override_q;
  logic [3:0] override_band_q;
  logic [4:0] override_trim_q;
  logic [4:0] override_icp_q;
  logic [7:0] lock_count_q;
  logic [7:0] loss_count_q;
  logic [7:0] scratch_q;
  logic [8:0] spread;

  // Write registers
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q          <= 3'b101;
      restart_q       <= 1'b0;
      override_q      <= '0;
      override_band_q <= '0;
      override_trim_q <= '0;
      override_icp_q  <= 5'b01_011;
      lock_count_q    <= 8'd32;
      loss_count_q    <= 8'd4;
      scratch_q       <= '0;
    end else begin
      restart_q <= we_i && addr_i == RegCtrl && wdata_i[1];
      if (we_i) begin
        unique case (addr_i)
          RegCtrl:         ctrl_q          <= {wdata_i[2], 1'b0, wdata_i[0]};
          RegOverride:     override_q      <= wdata_i[3:0];
          RegOverrideBand: override_band_q <= wdata_i[3:0];
          RegOverrideTrim: override_trim_q <= wdata_i[4:0];
          RegOverrideIcp:  override_icp_q  <= wdata_i[4:0];
          RegLockCount:    lock_count_q    <= wdata_i;
          RegLolCount:     loss_count_q    <= wdata_i;
          RegScratch:      scratch_q       <= wdata_i;
          default: ;
        endcase
      end
    end
  end

  // Read registers
  assign spread = count_high_i - count_low_i;

  always_comb begin
    rdata_o = '0;
    unique case (addr_i)
      RegCtrl:         rdata_o = {5'b0, ctrl_q};
      RegOverride:     rdata_o = {4'b0, override_q};
      RegOverrideBand: rdata_o = {4'b0, override_band_q};
      RegOverrideTrim: rdata_o = {3'b0, override_trim_q};
      RegOverrideIcp:  rdata_o = {3'b0, override_icp_q};
      RegStatus:       rdata_o = {3'b0, ref_lost_i, cal_fail_i, cal_done_i, lol_i, locked_i};
      RegState:        rdata_o = {4'b0, state_i};
      RegBand:         rdata_o = {4'b0, band_i};
      RegTrim:         rdata_o = {3'b0, trim_i};
      RegIcp:          rdata_o = {5'b0, icp_i};
      RegKappa:        rdata_o = spread[8] ? 8'hFF : spread[7:0];
      RegCountLow:     rdata_o = count_low_i[8] ? 8'hFF : count_low_i[7:0];
      RegCountHigh:    rdata_o = count_high_i[8] ? 8'hFF : count_high_i[7:0];
      RegLockCount:    rdata_o = lock_count_q;
      RegLolCount:     rdata_o = loss_count_q;
      RegScratch:      rdata_o = scratch_q;
      default: ;
    endcase
  end

  assign enable_o        = ctrl_q[0];
  assign restart_o       = restart_q;
  assign trim_enable_o   = ctrl_q[2];
  assign override_o      = override_q;
  assign override_band_o = override_band_q;
  assign override_trim_o = override_trim_q;
  assign override_icp_o  = override_icp_q[2:0];
  assign override_hlev_o = override_icp_q[4:3];
  assign lock_count_o    = lock_count_q;
  assign loss_count_o    = loss_count_q;

endmodule
