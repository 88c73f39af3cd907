// Calibration controller for the Pierce core's gm code, clocked by the 1 MHz CLK_AON.
// After EN rises and a blanking time it boosts at code 31 until DET is seen high four
// samples in a row, then raises READY and jumps to a start code: START_CODE on a cold wake,
// the code it last held on a warm one. From there it moves one code a dwell, down while DET
// is high and up while it is low, and holds where the direction turns or a limit stops it.
// EN low resets the walk and keeps the held code, and RST_N low clears that code as well.

`timescale 1ns / 1ps

module xo_cal_fsm #(
    parameter int DWELL_CYCLES = 8192,
    parameter int BLANK_CYCLES = 128,
    parameter int FLOOR_CODE   = 8,
    parameter int START_CODE   = 12
) (
    input  logic       clk,
    input  logic       en,
    input  logic       rst_n,
    input  logic       det,
    output logic [4:0] code,
    output logic       ready,
    output logic       settled,
    output logic       squarer_en
);

  localparam int COUNT_MAX    = (DWELL_CYCLES > BLANK_CYCLES) ? DWELL_CYCLES : BLANK_CYCLES;
  localparam int COUNT_WIDTH  = $clog2(COUNT_MAX + 1);
  localparam int TRIP_SAMPLES = 4;
  localparam logic [4:0] TOP_CODE = 5'd31;

  typedef enum logic [1:0] {
    BLANK = 2'd0,
    BOOST = 2'd1,
    DWELL = 2'd2,
    HOLD  = 2'd3
  } state_t;

  typedef enum logic [1:0] {
    NONE = 2'd0,
    DOWN = 2'd1,
    UP   = 2'd2
  } direction_t;

  if (START_CODE < FLOOR_CODE || START_CODE > 31) begin : start_check
    $error("START_CODE must lie between FLOOR_CODE and 31");
  end

  // reset synchronisers
  logic [1:0] power_sync;
  logic [1:0] wake_sync;
  logic       powered;
  logic       wake_n;
  logic       awake;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) power_sync <= 2'b00;
    else        power_sync <= {power_sync[0], 1'b1};
  end

  assign powered = power_sync[1];
  assign wake_n  = en & rst_n;

  always_ff @(posedge clk or negedge wake_n) begin
    if (!wake_n) wake_sync <= 2'b00;
    else         wake_sync <= {wake_sync[0], 1'b1};
  end

  assign awake = wake_sync[1];

  // det synchroniser
  logic [1:0] det_sync;
  logic       det_s;

  always_ff @(posedge clk or negedge awake) begin
    if (!awake) det_sync <= 2'b00;
    else        det_sync <= {det_sync[0], det};
  end

  assign det_s = det_sync[1];

  // walk registers
  state_t                 state;
  direction_t             direction;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0]             trip_count;

  // retained code
  logic [4:0] kept;
  logic       kept_valid;

  // end of a dwell
  logic       dwell_done;
  logic       above_floor;
  logic       step_down;
  logic       step_up;
  logic       stop;
  logic [4:0] next_code;

  // A walk holds where it turns or meets a limit. Down and then DET low steps
  // back up one code first, while up and then DET high stays where it is.
  assign dwell_done  = state == DWELL && count == COUNT_WIDTH'(DWELL_CYCLES - 1);
  assign above_floor = code > 5'(FLOOR_CODE);
  assign step_down   = det_s && direction != UP && above_floor;
  assign step_up     = !det_s && code != TOP_CODE;
  assign stop        = det_s ? !step_down : (direction == DOWN || code == TOP_CODE);
  assign next_code   = step_down ? code - 1'b1 : step_up ? code + 1'b1 : code;

  always_ff @(posedge clk or negedge awake) begin
    if (!awake) begin
      state      <= BLANK;
      direction  <= NONE;
      count      <= '0;
      trip_count <= '0;
      code       <= TOP_CODE;
      ready      <= 1'b0;
      settled    <= 1'b0;
      squarer_en <= 1'b0;
    end else begin
      case (state)
        BLANK: begin
          if (count == COUNT_WIDTH'(BLANK_CYCLES - 1)) begin
            state <= BOOST;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end
        end

        BOOST: begin
          if (!det_s) begin
            trip_count <= '0;
          end else begin
            squarer_en <= 1'b1;
            if (trip_count == 2'(TRIP_SAMPLES - 1)) begin
              state <= DWELL;
              ready <= 1'b1;
              code  <= kept_valid ? kept : 5'(START_CODE);
            end else begin
              trip_count <= trip_count + 1'b1;
            end
          end
        end

        DWELL: begin
          if (dwell_done) begin
            count <= '0;
            code  <= next_code;
            if (stop) begin
              state   <= HOLD;
              settled <= 1'b1;
            end else if (step_down) begin
              direction <= DOWN;
            end else begin
              direction <= UP;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        HOLD: ;
      endcase
    end
  end

  // The held code survives EN low, so only RST_N clears it.
  always_ff @(posedge clk or negedge powered) begin
    if (!powered) begin
      kept       <= '0;
      kept_valid <= 1'b0;
    end else if (dwell_done && stop) begin
      kept       <= next_code;
      kept_valid <= 1'b1;
    end
  end

endmodule
