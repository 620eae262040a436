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
  end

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
    end else if (REN === 1'b1) begin
      reading = 1'b1;
      word = memory[ADDR];
      // One bit a code, so that a compare blind to any bit passes some failing code.
      if (PASS_MASK[dac_code] !== 1'b1)
        word = word ^ (16'd1 << dac_code[3:0]);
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
