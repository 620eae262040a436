`timescale 1ns/1ps

module limnand_macro_model #(
  parameter real ACCESS_NS = 5.0,
  parameter real HOLD_NS   = 1.0,
  parameter real SETTLE_NS = 160.0           // 8 cycles of 20 ns
) (
  input  logic        CLK,
  input  logic [3:0]  ADDR,
  input  logic [15:0] DIN,
  input  logic        REN,
  input  logic        WEN,
  input  logic        SLEEP,
  input  logic [4:0]  TRIM,
  input  logic        TEST,
  input  logic [4:0]  BIST_CODE,
  input  logic [31:0] PASS_MASK,             // bit k set: reads at code k are good
  output logic [15:0] DOUT
);

  logic [15:0] memory [0:15];
  logic [15:0] word;
  logic [4:0]  dac_code;
  logic        enabled;                      // DAC on and accesses taken
  logic        hold_broken;
  logic        reading;                      // the last edge latched a read
  realtime     last_rise;
  realtime     last_change;
  realtime     code_change;

  // EVENT COUNTS, READ BY THE BENCHES
  int hold_violations;
  int unsettled_accesses;

  // PATTERN RECORD
  // One entry a code and word: checkerboard written, checkerboard read back, inverse
  // written, inverse read back, all with TEST high.
  localparam int WROTE_CHECKER = 0;
  localparam int READ_CHECKER  = 1;
  localparam int WROTE_INVERSE = 2;
  localparam int READ_INVERSE  = 3;

  logic [3:0] coverage [0:511];

  // CELLS THAT ONLY THE INVERSE EXPOSES
  localparam int         EXPOSED_BIT       = 4;
  localparam logic [3:0] LOW_EXPOSED_WORD  = 4'd6;   // holds 1 at bit 4 only in the inverse
  localparam logic [3:0] HIGH_EXPOSED_WORD = 4'd9;   // holds 0 at bit 4 only in the inverse

  assign dac_code = TEST ? BIST_CODE : TRIM;
  assign enabled = TEST || !SLEEP;

  initial begin
    DOUT = 16'd0;
    hold_broken = 1'b0;
    reading = 1'b0;
    last_rise = -1000.0;
    last_change = -1000.0;
    code_change = -1000.0;
    hold_violations = 0;
    unsettled_accesses = 0;
    clear_coverage();
  end

  // CHECKERBOARD OF THE ARRAY
  // Even words hold AAAA and odd words 5555, so neighbours differ along rows and columns.
  function automatic logic [15:0] checkerboard(input logic [3:0] address);
    return address[0] ? 16'h5555 : 16'haaaa;
  endfunction

  function automatic void clear_coverage();
    for (int entry = 0; entry < 512; entry++)
      coverage[entry] = 4'b0000;
  endfunction

  // Code and word pairs that lack a write or a read back of either pattern, each
  // pattern counted apart.
  function automatic int coverage_misses();
    int misses;

    misses = 0;
    for (int entry = 0; entry < 512; entry++) begin
      if (coverage[entry][WROTE_CHECKER] !== 1'b1 || coverage[entry][READ_CHECKER] !== 1'b1)
        misses++;
      if (coverage[entry][WROTE_INVERSE] !== 1'b1 || coverage[entry][READ_INVERSE] !== 1'b1)
        misses++;
    end
    return misses;
  endfunction

  task automatic record(input logic [3:0] address, input logic [15:0] data, input int checker_flag,
                        input int inverse_flag);
    if (TEST !== 1'b1 || ^{BIST_CODE, address} === 1'bx)
      return;
    if (data === checkerboard(address))
      coverage[{BIST_CODE, address}][checker_flag] = 1'b1;
    else if (data === ~checkerboard(address))
      coverage[{BIST_CODE, address}][inverse_flag] = 1'b1;
  endtask

  // FAILURE BY DATA
  // Below the passing window VREF is too high and a stored 1 reads 0, above it VREF is
  // too low and a stored 0 reads 1. A hole takes the side of the nearer half of the
  // window, and with no passing code the lower 16 codes take the low side. The failing
  // code next to a passing one loses one cell, which holds the failing value only in the
  // inverse pattern, so that a sequencer without the inverse passes that code. Further out
  // the column of the code's low 4 bits fails in every word, so that a compare blind to
  // any bit passes some failing code.
  function automatic logic [15:0] read_back(input logic [15:0] stored, input logic [3:0] address,
                                             input logic [4:0] code, input logic [31:0] mask);
    int  low, high, distance;
    bit  any, low_side;
    logic [15:0] lost;

    if (^code === 1'bx)
      return 16'hxxxx;
    if (mask[code] === 1'b1)
      return stored;

    any = 0;
    low = 0;
    high = 31;
    for (int k = 0; k < 32; k++)
      if (mask[k] === 1'b1) begin
        if (!any)
          low = k;
        high = k;
        any = 1;
      end
    low_side = 2 * code < low + high;

    distance = 32;
    for (int k = 0; k < 32; k++)
      if (mask[k] === 1'b1 && (k > code ? k - code : code - k) < distance)
        distance = k > code ? k - code : code - k;

    lost = 16'd0;
    if (distance == 1) begin
      if (address == (low_side ? LOW_EXPOSED_WORD : HIGH_EXPOSED_WORD))
        lost[EXPOSED_BIT] = 1'b1;
    end else begin
      lost[code[3:0]] = 1'b1;
    end

    return low_side ? stored & ~lost : stored | lost;
  endfunction

  // REFERENCE SETTLING
  // Waking restarts the reference from VDD, so it counts as a code change.
  always @(dac_code or enabled)
    code_change = $realtime;

  // HOLD WINDOW
  // An edge and an input change in the same time step can run in either order, so the
  // change checks the last edge and the edge checks the last change. A late change also
  // spoils the read in flight.
  always @(ADDR or DIN or REN or WEN or SLEEP or TEST or BIST_CODE or TRIM) begin
    last_change = $realtime;
    if ($realtime - last_rise < HOLD_NS) begin
      hold_broken = 1'b1;
      hold_violations++;
      if (reading)
        DOUT <= #(last_rise + ACCESS_NS - $realtime) 16'hxxxx;
    end
  end

  // ACCESS
  always @(posedge CLK) begin
    if (last_change == $realtime && $realtime > 0) begin
      hold_broken = 1'b1;
      hold_violations++;
    end
    last_rise = $realtime;
    reading = 1'b0;

    if ((REN || WEN) && enabled && $realtime - code_change < SETTLE_NS)
      unsettled_accesses++;

    if (enabled === 1'b0) begin
      // asleep: no access, DOUT holds
    end else if (enabled !== 1'b1 && (REN !== 1'b0 || WEN !== 1'b0)) begin
      if (WEN !== 1'b0)
        memory[ADDR] = 16'hxxxx;
      DOUT <= #(ACCESS_NS) 16'hxxxx;
    end else if (WEN === 1'b1) begin
      memory[ADDR] = DIN;
      record(ADDR, DIN, WROTE_CHECKER, WROTE_INVERSE);
    end else if (REN === 1'b1) begin
      reading = 1'b1;
      record(ADDR, memory[ADDR], READ_CHECKER, READ_INVERSE);
      word = read_back(memory[ADDR], ADDR, dac_code, PASS_MASK);
      if ($realtime - code_change < SETTLE_NS)
        word = word ^ (16'h8000 >> ADDR);
      if (hold_broken)
        word = 16'hxxxx;
      hold_broken = 1'b0;
      DOUT <= #(ACCESS_NS) word;
    end else if (REN !== 1'b0 || WEN !== 1'b0) begin
      DOUT <= #(ACCESS_NS) 16'hxxxx;
    end
  end

endmodule
