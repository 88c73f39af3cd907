// Calibration controller for the Pierce core's gm code, clocked by the 1 MHz CLK_AON.
// EN low resets it at once to full code with ready low, and its release and DET
// each pass two flip-flops. After a blanking time it boosts at code 31 until DET
// is seen high four times in a row, asserts ready, and walks the code down one
// step per dwell until DET drops, then steps back up one code and holds there.

`timescale 1ns / 1ps

module xo_cal_fsm #(
    parameter int DWELL_CYCLES = 8192,
    parameter int BLANK_CYCLES = 128,
    parameter int FLOOR_CODE   = 8
) (
    input  logic       clk,
    input  logic       en,
    input  logic       det,
    output logic [4:0] code,
    output logic       ready
);

  localparam int COUNT_MAX   = (DWELL_CYCLES > BLANK_CYCLES) ? DWELL_CYCLES : BLANK_CYCLES;
  localparam int COUNT_WIDTH = $clog2(COUNT_MAX + 1);
  localparam int TRIP_SAMPLES = 4;

  typedef enum logic [1:0] {
    BLANK = 2'd0,
    BOOST = 2'd1,
    DWELL = 2'd2,
    HOLD  = 2'd3
  } state_t;

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       rst_n;

  always_ff @(posedge clk or negedge en) begin
    if (!en) reset_sync <= 2'b00;
    else     reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // det synchroniser
  logic [1:0] det_sync;
  logic       det_s;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) det_sync <= 2'b00;
    else        det_sync <= {det_sync[0], det};
  end

  assign det_s = det_sync[1];

  // state, code and counters
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;
  logic [1:0]             trip_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= BLANK;
      count      <= '0;
      trip_count <= '0;
      code       <= 5'd31;
      ready      <= 1'b0;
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
          end else if (trip_count == 2'(TRIP_SAMPLES - 1)) begin
            ready <= 1'b1;
            count <= '0;
            if (code > 5'(FLOOR_CODE)) begin
              code  <= code - 1'b1;
              state <= DWELL;
            end else begin
              state <= HOLD;
            end
          end else begin
            trip_count <= trip_count + 1'b1;
          end
        end

        DWELL: begin
          if (count == COUNT_WIDTH'(DWELL_CYCLES - 1)) begin
            count <= '0;
            if (!det_s) begin
              code  <= code + 1'b1;
              state <= HOLD;
            end else if (code > 5'(FLOOR_CODE)) begin
              code <= code - 1'b1;
            end else begin
              state <= HOLD;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        HOLD: ;
      endcase
    end
  end

endmodule
