// xo_cal_fsm preloaded to HOLD at HOLD_CODE, for transients that start settled

`timescale 1ns / 1ps

module fsm_hold #(
    parameter int HOLD_CODE = -1
) (
    input  logic       clk,
    input  logic       en,
    input  logic       det,
    output logic [4:0] code_flip,
    output logic       ready_n
);

  logic [4:0] code;
  logic       ready;

  xo_cal_fsm fsm (
      .clk  (clk),
      .en   (en),
      .det  (det),
      .code (code),
      .ready(ready)
  );

  // d_cosim drives every output low until the first accepted time step, so the
  // operating point would see code 0. The outputs are therefore sent relative to
  // the preload, and the bench's dac_bridge models flip the bits set in HOLD_CODE.
  assign code_flip = code ^ 5'(HOLD_CODE);
  assign ready_n   = ~ready;

  // preload
  initial begin
    if (HOLD_CODE < 0 || HOLD_CODE > 31) $fatal(1, "HOLD_CODE %0d not set or out of range", HOLD_CODE);
    fsm.reset_sync = 2'b11;
    fsm.det_sync   = 2'b00;
    fsm.count      = '0;
    fsm.trip_count = '0;
    fsm.state      = fsm.HOLD;
    fsm.code       = 5'(HOLD_CODE);
    fsm.ready      = 1'b1;
  end

endmodule
