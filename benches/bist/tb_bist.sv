`timescale 1ns/1ps

module tb_bist;

  localparam int PASS_CYCLES = 2305;         // 2304 macro cycles and the last sample

  bist_rig rig ();

  int failures = 0;

  // EXPECTED ANSWER
  // Worked out from the mask alone, without the sequencer's registers or arithmetic.
  task automatic check_case(input string name, input logic [31:0] mask);
    int  low, high, mid, cycles, hold_count, unsettled_count, coverage_misses;
    bit  any, hole, clipped, takeover_good, miss;

    any = 0;
    low = 0;
    high = 0;
    hole = 0;
    for (int k = 0; k < 32; k++)
      if (mask[k]) begin
        if (!any)
          low = k;
        high = k;
        any = 1;
      end
    for (int k = low; k <= high; k++)
      if (any && !mask[k])
        hole = 1;
    mid = any ? (low + high) / 2 : 0;
    clipped = any && (low == 0 || high == 31);

    rig.run_pass(mask, cycles, hold_count, unsettled_count, coverage_misses, takeover_good);

    miss = rig.done !== 1'b1 || rig.code_low !== low[4:0] || rig.code_high !== high[4:0] ||
           rig.code_mid !== mid[4:0] || rig.clipped !== clipped || rig.hole !== hole ||
           rig.none !== !any || cycles != PASS_CYCLES || hold_count != 0 ||
           unsettled_count != 0 || coverage_misses != 0 || !takeover_good;
    if (miss)
      failures++;

    $display("%-10s mask %h: low %0d high %0d code %0d clipped %0d hole %0d none %0d done %0d, expected %0d %0d %0d %0d %0d %0d; cycles %0d hold %0d unsettled %0d coverage %0d takeover %0d  %s",
             name, mask, rig.code_low, rig.code_high, rig.code_mid, rig.clipped, rig.hole,
             rig.none, rig.done, low, high, mid, clipped, hole, !any, cycles, hold_count,
             unsettled_count, coverage_misses, takeover_good, miss ? "MISS" : "ok");
  endtask

  // CASES
  initial begin
    check_case("inside", 32'h007f_fe00);     // 9 to 22
    check_case("low_end", 32'h0000_1fff);    // 0 to 12
    check_case("high_end", 32'hfff0_0000);   // 20 to 31
    check_case("single", 32'h0002_0000);     // 17
    check_case("hole", 32'h03ff_bfe0);       // 5 to 25 without 14
    check_case("none", 32'h0000_0000);
    check_case("overflow", 32'hffff_fffe);   // 1 to 31, a 6-bit sum
    check_case("all", 32'hffff_ffff);
    check_case("top_only", 32'h8000_0000);
    check_case("bottom", 32'h0000_0001);

    $display("failures = %0d", failures);
    $display("end of run");
    $finish;
  end

endmodule
