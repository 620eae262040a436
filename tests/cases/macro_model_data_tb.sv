// Reads of the BIST's macro model at passing and failing codes, in test mode.
`timescale 1ns/1ps

module macro_model_data_tb;

  logic        clk = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic        ren = 1'b0;
  logic        wen = 1'b0;
  logic [4:0]  code = 5'd15;
  logic [31:0] mask;
  logic [15:0] dout;

  always #10 clk = ~clk;

  limnand_macro_model macro (
    .CLK(clk), .ADDR(addr), .DIN(din), .REN(ren), .WEN(wen), .SLEEP(1'b0),
    .TRIM(5'd15), .TEST(1'b1), .BIST_CODE(code), .PASS_MASK(mask), .DOUT(dout)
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

  task automatic set_code(input logic [4:0] value);
    @(negedge clk);
    code = value;
    ren = 1'b0;
    wen = 1'b0;
    repeat (9) @(posedge clk);
  endtask

  // Prints what a word written with the given data reads back at the given code.
  task automatic probe(input logic [4:0] value, input logic [3:0] word, input logic [15:0] data);
    set_code(value);
    cycle(1'b0, 1'b1, word, data);
    cycle(1'b1, 1'b0, word, 16'd0);
    $display("read code %0d word %0d wrote %h got %h", value, word, data, dout);
  endtask

  // One pass over every code, the checkerboard and its inverse written and read back
  // in every word but the one given (16 for none).
  task automatic sweep(input int skipped);
    logic [15:0] pattern;

    macro.clear_coverage();
    for (int value = 0; value < 32; value++) begin
      set_code(value[4:0]);
      for (int half = 0; half < 2; half++)
        for (int word = 0; word < 16; word++) begin
          if (word == skipped)
            continue;
          pattern = word[0] ^ half[0] ? 16'h5555 : 16'haaaa;
          cycle(1'b0, 1'b1, word[3:0], pattern);
          cycle(1'b1, 1'b0, word[3:0], 16'd0);
        end
    end
    $display("coverage skipped %0d misses %0d", skipped, macro.coverage_misses());
  endtask

  initial begin
    if (!$value$plusargs("mask=%h", mask)) begin
      $display("error: no +mask given");
      $finish;
    end
    if ($test$plusargs("sweep")) begin
      sweep(16);
      sweep(5);
    end else begin
      for (int value = 0; value < 32; value++)
        for (int word = 0; word < 16; word++) begin
          probe(value[4:0], word[3:0], 16'hffff);
          probe(value[4:0], word[3:0], 16'h0000);
          probe(value[4:0], word[3:0], 16'haaaa);
          probe(value[4:0], word[3:0], 16'h5555);
        end
    end
    $display("end of run");
    $finish;
  end

endmodule
