// MDLL logic package

package mdll_pkg;

  // Hold levels (HLEV)
  typedef enum logic [1:0] {
    HlevLow  = 2'b00,
    HlevMid  = 2'b01,
    HlevHigh = 2'b10
  } hlev_e;

  // Sequencer states, as read back from the STATE register
  typedef enum logic [3:0] {
    StIdle    = 4'd0,
    StSettle  = 4'd1,
    StSearch  = 4'd2,
    StAlign   = 4'd3,
    StAcquire = 4'd4,
    StLocked  = 4'd5,
    StRefWait = 4'd6,
    StFail    = 4'd7
  } sequence_state_e;

  // Register addresses
  localparam logic [3:0] RegCtrl      = 4'h0;
  localparam logic [3:0] RegOverride  = 4'h1;
  localparam logic [3:0] RegOverrideBand   = 4'h2;
  localparam logic [3:0] RegOverrideTrim   = 4'h3;
  localparam logic [3:0] RegOverrideIcp    = 4'h4;
  localparam logic [3:0] RegStatus    = 4'h5;
  localparam logic [3:0] RegState     = 4'h6;
  localparam logic [3:0] RegBand      = 4'h7;
  localparam logic [3:0] RegTrim      = 4'h8;
  localparam logic [3:0] RegIcp       = 4'h9;
  localparam logic [3:0] RegKappa     = 4'hA;
  localparam logic [3:0] RegCountLow  = 4'hB;
  localparam logic [3:0] RegCountHigh = 4'hC;
  localparam logic [3:0] RegLockCount = 4'hD;
  localparam logic [3:0] RegLolCount  = 4'hE;
  localparam logic [3:0] RegScratch   = 4'hF;

endpackage
