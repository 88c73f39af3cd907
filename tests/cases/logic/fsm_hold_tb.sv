// fsm_hold at its preload, then a warm wake, RST_N low and a cold wake

`timescale 1ns / 1ps

module fsm_hold_tb #(
    parameter int HOLD_CODE = -1
);
  logic       clk = 1'b0;
  logic       en = 1'b1;
  logic       rst_n = 1'b1;
  logic       det = 1'b0;
  logic [4:0] code_flip;
  logic       ready_n;
  logic       settled_n;
  logic       squarer_en_n;

  fsm_hold #(.HOLD_CODE(HOLD_CODE)) hold (.*);

  always #500 clk = ~clk;

  task automatic show(string label);
    $display("%s code_flip=%b ready_n=%b settled_n=%b squarer_en_n=%b", label, code_flip, ready_n, settled_n,
             squarer_en_n);
  endtask

  initial begin
    #1 show("start");

    // HOLD ignores DET
    repeat (40) begin
      @(negedge clk) det = ~det;
    end
    show("held");

    // EN low keeps the preloaded code for a warm wake
    @(negedge clk) en = 1'b0;
    #1 show("asleep");
    @(negedge clk) en = 1'b1;
    det = 1'b1;
    repeat (400) @(negedge clk);
    show("warm");

    @(negedge clk) rst_n = 1'b0;
    #1 show("reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (400) @(negedge clk);
    show("cold");
    $finish;
  end
endmodule
