`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD_NS = 20.0;

  // INPUTS, ALL DRIVEN
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  sys_addr = 4'd5;
  logic [15:0] sys_din = 16'h1234;
  logic        sys_ren = 1'b1;
  logic        sys_wen = 1'b0;
  logic [15:0] dout = 16'hc3c3;

  // OUTPUTS
  logic [3:0]  addr;
  logic [15:0] din;
  logic        ren;
  logic        wen;
  logic        test;
  logic [4:0]  bist_code;
  logic        done;
  logic [4:0]  code_low;
  logic [4:0]  code_high;
  logic [4:0]  code_mid;
  logic        clipped;
  logic        hole;
  logic        none;

  int          unknowns = 0;
  logic [12:0] seen = 13'd0;

  always #(PERIOD_NS / 2) clk = ~clk;

  limnand_bist bist (
    .clk, .rst_n, .start,
    .sys_addr, .sys_din, .sys_ren, .sys_wen,
    .addr, .din, .ren, .wen, .test, .bist_code, .dout,
    .done, .code_low, .code_high, .code_mid, .clipped, .hole, .none
  );

  // An output counts once, however many of its bits or checks are unknown.
  task automatic check(input string when);
    logic [12:0] bad;

    bad = {^addr === 1'bx, ^din === 1'bx, ^ren === 1'bx, ^wen === 1'bx, ^test === 1'bx,
           ^bist_code === 1'bx, ^done === 1'bx, ^code_low === 1'bx, ^code_high === 1'bx,
           ^code_mid === 1'bx, ^clipped === 1'bx, ^hole === 1'bx, ^none === 1'bx};
    $display("%s: addr %b din %h ren %b wen %b test %b bist_code %b done %b low %b high %b mid %b clipped %b hole %b none %b",
             when, addr, din, ren, wen, test, bist_code, done, code_low, code_high, code_mid,
             clipped, hole, none);
    seen = seen | bad;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    #1;
    check("in reset");

    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check("after reset");

    unknowns = $countones(seen);
    $display("unknowns = %0d", unknowns);
    $display("end of run");
    $finish;
  end

endmodule
