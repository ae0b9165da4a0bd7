// MDLL control logic

module mdll_logic
  import mdll_pkg::*;
#(
  parameter int unsigned CountPeriods   = 64,
  parameter int unsigned SettlePeriods  = 8,
  parameter int unsigned BiasPeriods    = 64,
  parameter int unsigned AlignPeriods   = 2,
  parameter int unsigned AcquirePeriods = 256,
  parameter int unsigned TrimPeriods    = 16,
  parameter int unsigned TrimChanges    = 4,
  parameter int unsigned LossWindow     = 16,
  parameter int unsigned WatchdogEdges  = 8,
  // ICP thresholds on the CKD count spread between VL and VH, lowest first: the model's table
  // at tt (run model, tt; model/sampled.py icp_thresholds)
  parameter logic [55:0] IcpThresh  = {8'd8, 8'd11, 8'd14, 8'd19, 8'd26, 8'd35, 8'd47}
) (
  input  logic       clk_ref_i,
  input  logic       clk_ckd_i,
  input  logic       rst_ni,

  // From the PFD and divider
  input  logic       early_i,
  input  logic       wide_i,
  input  logic       slip_i,

  // Register bus (REF domain)
  input  logic       reg_we_i,
  input  logic [3:0] reg_addr_i,
  input  logic [7:0] reg_wdata_i,
  output logic [7:0] reg_rdata_o,

  // Analog controls
  output logic [3:0] band_o,
  output logic [4:0] trim_o,
  output logic [2:0] icp_o,
  output logic [1:0] hlev_o,
  output logic       hold_o,
  output logic       inj_o,
  output logic       align_o,
  output logic       en_o,

  // Status
  output logic       locked_o,
  output logic       lol_o,
  output logic       cal_done_o,
  output logic       cal_fail_o
);

  localparam int unsigned CountWidth = 9;
  localparam int unsigned RefGrayWidth = 3;

  logic                    rst_ref_n, rst_ckd_n;
  logic [CountWidth-1:0]   ckd_gray, ckd_gray_sync;
  logic [RefGrayWidth-1:0] ref_gray;
  logic                    lost_ckd, lost_ref;
  logic                    ref_lost;
  logic [2:0]              flags_sync;
  logic                    early, wide, slip;

  logic       enable, restart, trim_enable;
  logic [3:0] override;
  logic [3:0] override_band;
  logic [4:0] override_trim;
  logic [2:0] override_icp;
  logic [1:0] override_hlev;
  logic [7:0] lock_count, loss_count;

  sequence_state_e       state;
  logic                  search_start, search_done, search_fail;
  logic                  meter_start, meter_done;
  logic [CountWidth-1:0] meter_count, count_low, count_high;
  logic [3:0]            search_band;
  hlev_e                 search_hlev, start_hlev;
  logic [2:0]            icp_select;
  logic [2:0]            icp_q;
  logic                  lock_enable, lock_locked, lock_lost;
  logic                  trim_run, trim_clear, trim_done, trim_fail;
  logic signed [4:0]     trim;
  logic                  sequence_en, sequence_align, sequence_inj, sequence_hold;
  logic                  sequence_locked, sequence_lol, sequence_cal_done, sequence_cal_fail;
  logic [3:0]            band;
  logic [4:0]            trim_code;
  logic [2:0]            icp;
  logic [1:0]            hlev;

  // Release reset per domain
  mdll_reset_sync u_rst_ref (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ref_n)
  );

  mdll_reset_sync u_rst_ckd (
    .clk_i  (clk_ckd_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ckd_n)
  );

  // Pass the CKD count to the REF domain
  mdll_gray_counter #(
    .Width (CountWidth)
  ) u_ckd_count (
    .clk_i  (clk_ckd_i),
    .rst_ni (rst_ckd_n),
    .gray_o (ckd_gray)
  );

  mdll_sync #(
    .Width (CountWidth)
  ) u_ckd_count_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    (ckd_gray),
    .q_o    (ckd_gray_sync)
  );

  // Pass the REF count to the watchdog
  mdll_gray_counter #(
    .Width (RefGrayWidth)
  ) u_ref_count (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .gray_o (ref_gray)
  );

  mdll_ref_watchdog #(
    .GrayWidth    (RefGrayWidth),
    .TimeoutEdges (WatchdogEdges)
  ) u_watchdog (
    .clk_ckd_i  (clk_ckd_i),
    .rst_ckd_ni (rst_ckd_n),
    .ref_gray_i (ref_gray),
    .ack_i      (lost_ref),
    .lost_o     (lost_ckd)
  );

  mdll_sync #(
    .Width (1)
  ) u_lost_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    (lost_ckd),
    .q_o    (lost_ref)
  );

  // The CKD-domain flop forces the outputs with no REF clock. Its REF-domain copy keeps them
  // forced until the sequencer has restarted.
  assign ref_lost = lost_ckd || lost_ref;

  // Synchronise the loop flags
  mdll_sync #(
    .Width (3)
  ) u_flag_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_n),
    .d_i    ({early_i, wide_i, slip_i}),
    .q_o    (flags_sync)
  );

  assign {early, wide, slip} = flags_sync;

  mdll_regs u_regs (
    .clk_i           (clk_ref_i),
    .rst_ni          (rst_ref_n),
    .we_i            (reg_we_i),
    .addr_i          (reg_addr_i),
    .wdata_i         (reg_wdata_i),
    .rdata_o         (reg_rdata_o),
    .enable_o        (enable),
    .restart_o       (restart),
    .trim_enable_o   (trim_enable),
    .override_o      (override),
    .override_band_o (override_band),
    .override_trim_o (override_trim),
    .override_icp_o  (override_icp),
    .override_hlev_o (override_hlev),
    .lock_count_o    (lock_count),
    .loss_count_o    (loss_count),
    .locked_i        (locked_o),
    .lol_i           (lol_o),
    .cal_done_i      (cal_done_o),
    .cal_fail_i      (cal_fail_o),
    .ref_lost_i      (lost_ref),
    .state_i         (state),
    .band_i          (band_o),
    .trim_i          (trim_o),
    .icp_i           (icp_o),
    .count_low_i     (count_low),
    .count_high_i    (count_high)
  );

  mdll_sequencer #(
    .BiasPeriods    (BiasPeriods),
    .AlignPeriods   (AlignPeriods),
    .AcquirePeriods (AcquirePeriods)
  ) u_sequencer (
    .clk_i          (clk_ref_i),
    .rst_ni         (rst_ref_n),
    .enable_i       (enable),
    .restart_i      (restart),
    .trim_enable_i  (trim_enable),
    .ref_lost_i     (lost_ref),
    .search_done_i  (search_done),
    .search_fail_i  (search_fail),
    .lock_locked_i  (lock_locked),
    .lock_lost_i    (lock_lost),
    .trim_done_i    (trim_done),
    .trim_fail_i    (trim_fail),
    .state_o        (state),
    .search_start_o (search_start),
    .lock_enable_o  (lock_enable),
    .trim_enable_o  (trim_run),
    .trim_clear_o   (trim_clear),
    .en_o           (sequence_en),
    .align_o        (sequence_align),
    .inj_o          (sequence_inj),
    .hold_o         (sequence_hold),
    .locked_o       (sequence_locked),
    .lol_o          (sequence_lol),
    .cal_done_o     (sequence_cal_done),
    .cal_fail_o     (sequence_cal_fail)
  );

  mdll_freq_meter #(
    .Width        (CountWidth),
    .CountPeriods (CountPeriods)
  ) u_meter (
    .clk_i      (clk_ref_i),
    .rst_ni     (rst_ref_n),
    .ckd_gray_i (ckd_gray_sync),
    .start_i    (meter_start),
    .done_o     (meter_done),
    .count_o    (meter_count)
  );

  mdll_band_search #(
    .Width         (CountWidth),
    .TargetCount   (CountPeriods),
    .SettlePeriods (SettlePeriods)
  ) u_search (
    .clk_i         (clk_ref_i),
    .rst_ni        (rst_ref_n),
    .start_i       (search_start),
    .meter_done_i  (meter_done),
    .meter_count_i (meter_count),
    .meter_start_o (meter_start),
    .band_o        (search_band),
    .hlev_o        (search_hlev),
    .done_o        (search_done),
    .fail_o        (search_fail),
    .count_low_o   (count_low),
    .count_high_o  (count_high),
    .start_hlev_o  (start_hlev)
  );

  mdll_icp_select #(
    .Width     (CountWidth),
    .IcpThresh (IcpThresh)
  ) u_icp (
    .count_low_i  (count_low),
    .count_high_i (count_high),
    .icp_o        (icp_select)
  );

  mdll_lock_detect #(
    .LossWindow (LossWindow)
  ) u_lock (
    .clk_i        (clk_ref_i),
    .rst_ni       (rst_ref_n),
    .enable_i     (lock_enable),
    .wide_i       (wide),
    .slip_i       (slip),
    .lock_count_i (lock_count),
    .loss_count_i (loss_count),
    .locked_o     (lock_locked),
    .lost_o       (lock_lost)
  );

  mdll_trim #(
    .StepPeriods (TrimPeriods),
    .SignChanges (TrimChanges)
  ) u_trim (
    .clk_i    (clk_ref_i),
    .rst_ni   (rst_ref_n),
    .clear_i  (trim_clear),
    .enable_i (trim_run),
    .early_i  (early),
    .trim_o   (trim),
    .done_o   (trim_done),
    .fail_o   (trim_fail)
  );

  // Take the pump current from each finished search, the middle code until then
  always_ff @(posedge clk_ref_i or negedge rst_ref_n) begin
    if (!rst_ref_n) begin
      icp_q <= 3'd3;
    end else if (search_done) begin
      icp_q <= icp_select;
    end
  end

  // Apply register overrides
  assign band      = override[0] ? override_band : search_band;
  assign icp       = override[1] ? override_icp : icp_q;
  assign trim_code = override[2] ? override_trim : trim;
  always_comb begin
    hlev = HlevMid;
    if (override[3]) begin
      hlev = override_hlev;
    end else if (state == StSearch) begin
      hlev = search_hlev;
    end else if (state == StAlign || state == StAcquire || state == StLocked) begin
      hlev = start_hlev;
    end
  end

  // Force safe outputs while REF is missing
  assign band_o     = band;
  assign trim_o     = trim_code;
  assign icp_o      = icp;
  assign hlev_o     = hlev;
  assign en_o       = sequence_en;
  assign align_o    = sequence_align && !ref_lost;
  assign inj_o      = sequence_inj && !ref_lost;
  assign hold_o     = sequence_hold || ref_lost;
  assign locked_o   = sequence_locked && !ref_lost;
  assign lol_o      = sequence_lol || ref_lost;
  assign cal_done_o = sequence_cal_done;
  assign cal_fail_o = sequence_cal_fail;

endmodule
