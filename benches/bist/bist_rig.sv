`timescale 1ns/1ps

module bist_rig;

  localparam real PERIOD_NS  = 20.0;
  localparam int  PASS_LIMIT = 2600;         // cycles from start to done before giving up

  // SYSTEM SIDE
  // During a pass the system holds a write to word 9, which must not reach the macro.
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  sys_addr = 4'd9;
  logic [15:0] sys_din = 16'h0ff0;
  logic        sys_ren = 1'b0;
  logic        sys_wen = 1'b0;
  logic [4:0]  trim = 5'd15;
  logic [31:0] pass_mask = 32'd0;

  // MACRO SIDE
  logic [3:0]  addr;
  logic [15:0] din;
  logic        ren;
  logic        wen;
  logic        test;
  logic [4:0]  bist_code;
  logic [15:0] dout;

  // RESULT
  logic        done;
  logic [4:0]  code_low;
  logic [4:0]  code_high;
  logic [4:0]  code_mid;
  logic        clipped;
  logic        hole;
  logic        none;

  always #(PERIOD_NS / 2) clk = ~clk;

  limnand_bist bist (
    .clk, .rst_n, .start,
    .sys_addr, .sys_din, .sys_ren, .sys_wen,
    .addr, .din, .ren, .wen, .test, .bist_code, .dout,
    .done, .code_low, .code_high, .code_mid, .clipped, .hole, .none
  );

  limnand_macro_model macro (
    .CLK(clk), .ADDR(addr), .DIN(din), .REN(ren), .WEN(wen), .SLEEP(1'b0),
    .TRIM(trim), .TEST(test), .BIST_CODE(bist_code),
    .PASS_MASK(pass_mask), .DOUT(dout)
  );

  // RESET
  initial begin
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
  end

  // ONE PASS
  // Inputs change at the falling edge, away from the macro's hold window. The count is of
  // rising edges after the one that takes start, up to the one that raises done. The
  // coverage misses are the code and word pairs of the pass that lack a pattern written
  // and read back.
  task automatic run_pass(input logic [31:0] mask, output int cycles, output int hold_count,
                          output int unsettled_count, output int coverage_misses,
                          output bit takeover_good);
    int hold_before;
    int unsettled_before;

    wait (rst_n === 1'b1);
    @(negedge clk);
    pass_mask = mask;
    hold_before = macro.hold_violations;
    unsettled_before = macro.unsettled_accesses;
    macro.clear_coverage();
    start = 1'b1;
    @(posedge clk);
    @(negedge clk);
    start = 1'b0;
    sys_ren = 1'b1;
    sys_wen = 1'b1;

    cycles = 1;
    @(posedge clk);
    #1;
    while (done !== 1'b1 && cycles < PASS_LIMIT) begin
      @(posedge clk);
      #1;
      cycles++;
    end

    @(negedge clk);
    #1;
    takeover_good = test === 1'b0 && addr === sys_addr && din === sys_din &&
                    ren === sys_ren && wen === sys_wen;
    hold_count = macro.hold_violations - hold_before;
    unsettled_count = macro.unsettled_accesses - unsettled_before;
    coverage_misses = macro.coverage_misses();
    sys_ren = 1'b0;
    sys_wen = 1'b0;
  endtask

endmodule
