// Accesses to the BIST's macro model while asleep, with TEST overriding SLEEP.
`timescale 1ns/1ps

module macro_model_sleep_tb;

  logic        clk = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic        ren = 1'b0;
  logic        wen = 1'b0;
  logic        sleep = 1'b0;
  logic        test = 1'b0;
  logic [15:0] dout;
  int          failures = 0;

  always #10 clk = ~clk;

  limnand_macro_model macro (
    .CLK(clk), .ADDR(addr), .DIN(din), .REN(ren), .WEN(wen), .SLEEP(sleep),
    .TRIM(5'd15), .TEST(test), .BIST_CODE(5'd15), .PASS_MASK(32'hffffffff), .DOUT(dout)
  );

  // ONE CYCLE
  // Inputs change at the falling edge, and DOUT is sampled just before the next one.
  task automatic cycle(input logic read, input logic write, input logic [3:0] word, input logic [15:0] data);
    @(negedge clk);
    ren = read;
    wen = write;
    addr = word;
    din = data;
    @(posedge clk);
    #9;
  endtask

  task automatic set_mode(input logic asleep, input logic test_mode);
    @(negedge clk);
    sleep = asleep;
    test = test_mode;
    ren = 1'b0;
    wen = 1'b0;
    @(posedge clk);
    #9;
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(1'b0, 1'b0, 4'd0, 16'd0);
  endtask

  task automatic expect_dout(input string name, input logic [15:0] want);
    if (dout !== want) begin
      failures++;
      $display("%s: DOUT %h, expected %h", name, dout, want);
    end
  endtask

  initial begin
    // AWAKE
    idle(9);
    cycle(1'b0, 1'b1, 4'd3, 16'h1234);
    cycle(1'b1, 1'b0, 4'd3, 16'd0);
    expect_dout("read awake", 16'h1234);

    // ASLEEP
    set_mode(1'b1, 1'b0);
    cycle(1'b0, 1'b1, 4'd3, 16'hbeef);
    cycle(1'b1, 1'b0, 4'd7, 16'd0);
    expect_dout("read asleep", 16'h1234);

    // TEST OVERRIDES SLEEP
    set_mode(1'b1, 1'b1);
    idle(8);
    cycle(1'b0, 1'b1, 4'd5, 16'h5a5a);
    cycle(1'b1, 1'b0, 4'd5, 16'd0);
    expect_dout("read in test mode", 16'h5a5a);
    set_mode(1'b1, 1'b0);

    // WAKE-UP
    // A read in the first 8 cycles is spoiled, one after them is whole.
    set_mode(1'b0, 1'b0);
    cycle(1'b1, 1'b0, 4'd3, 16'd0);
    if (dout === 16'h1234) begin
      failures++;
      $display("read right after the wake-up: not spoiled");
    end
    idle(8);
    cycle(1'b1, 1'b0, 4'd3, 16'd0);
    expect_dout("read 8 cycles after the wake-up", 16'h1234);

    if (macro.unsettled_accesses != 1) begin
      failures++;
      $display("unsettled accesses %0d, expected 1", macro.unsettled_accesses);
    end
    $display("failures = %0d", failures);
    $display("end of run");
    $finish;
  end

endmodule
