`timescale 1ns/1ps

module tb_window;

  bist_rig rig ();

  logic [31:0] mask;
  int          cycles, hold_count, unsettled_count, coverage_misses;
  bit          takeover_good;

  initial begin
    if (!$value$plusargs("mask=%h", mask)) begin
      $display("error: no +mask given");
      $finish;
    end

    rig.run_pass(mask, cycles, hold_count, unsettled_count, coverage_misses, takeover_good);

    $display("window low=%0d high=%0d code=%0d clipped=%0d hole=%0d none=%0d done=%0d cycles=%0d hold=%0d unsettled=%0d coverage=%0d takeover=%0d",
             rig.code_low, rig.code_high, rig.code_mid, rig.clipped, rig.hole, rig.none,
             rig.done, cycles, hold_count, unsettled_count, coverage_misses, takeover_good);
    $display("end of run");
    $finish;
  end

endmodule
