// xo_cal_fsm preloaded to HOLD at HOLD_CODE, for transients that start settled

`timescale 1ns / 1ps

module fsm_hold #(
    parameter int HOLD_CODE = -1
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       det,
    output logic [4:0] code_flip,
    output logic       ready_n,
    output logic       settled_n,
    output logic       squarer_en_n
);

  logic [4:0] code;
  logic       ready;
  logic       settled;
  logic       squarer_en;

  xo_cal_fsm fsm (
      .clk       (clk),
      .en        (en),
      .rst_n     (rst_n),
      .det       (det),
      .code      (code),
      .ready     (ready),
      .settled   (settled),
      .squarer_en(squarer_en)
  );

  // d_cosim drives every output low until the first accepted time step, so the
  // operating point would see code 0. The outputs are therefore sent relative to
  // the preload, and the bench's dac_bridge models flip the bits set in HOLD_CODE.
  assign code_flip    = code ^ 5'(HOLD_CODE);
  assign ready_n      = ~ready;
  assign settled_n    = ~settled;
  assign squarer_en_n = ~squarer_en;

  // preload
  initial begin
    if (HOLD_CODE < 0 || HOLD_CODE > 31) $fatal(1, "HOLD_CODE %0d not set or out of range", HOLD_CODE);
    fsm.power_sync = 2'b11;
    fsm.wake_sync  = 2'b11;
    fsm.det_sync   = 2'b00;
    fsm.count      = '0;
    fsm.trip_count = '0;
    fsm.direction  = fsm.NONE;
    fsm.state      = fsm.HOLD;
    fsm.code       = 5'(HOLD_CODE);
    fsm.ready      = 1'b1;
    fsm.settled    = 1'b1;
    fsm.squarer_en = 1'b1;
    fsm.kept       = 5'(HOLD_CODE);
    fsm.kept_valid = 1'b1;
  end

endmodule
