// Trim search that sweeps the reference code of the Limnand macro and returns the middle of the passing window.
module limnand_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,

  // SYSTEM SIDE
  input  logic [3:0]  sys_addr,
  input  logic [15:0] sys_din,
  input  logic        sys_ren,
  input  logic        sys_wen,

  // MACRO SIDE
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic        ren,
  output logic        wen,
  output logic        test,
  output logic [4:0]  bist_code,
  input  logic [15:0] dout,

  // RESULT
  output logic        done,
  output logic [4:0]  code_low,
  output logic [4:0]  code_high,
  output logic [4:0]  code_mid,
  output logic        clipped,
  output logic        hole,
  output logic        none
);

  localparam logic [5:0]  WAIT_LAST = 6'd7;      // 8 idle cycles for VREF
  localparam logic [15:0] CHECKER   = 16'hAAAA;

  // SEQUENCE
  logic       start_prev;
  logic       active;                            // macro taken over
  logic       running;                           // accesses left to issue
  logic       waiting;
  logic [5:0] count;
  logic [4:0] code;
  logic       begin_pass;

  assign begin_pass = start && !start_prev && !active;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start_prev <= 1'b0;
      running    <= 1'b0;
      waiting    <= 1'b0;
      count      <= 6'd0;
      code       <= 5'd0;
    end else begin
      start_prev <= start;
      if (begin_pass) begin
        running <= 1'b1;
        waiting <= 1'b1;
        count   <= 6'd0;
        code    <= 5'd0;
      end else if (running) begin
        if (waiting) begin
          if (count == WAIT_LAST) begin
            waiting <= 1'b0;
            count   <= 6'd0;
          end else begin
            count <= count + 6'd1;
          end
        end else begin
          count <= count + 6'd1;
          if (count == 6'd63) begin
            waiting <= 1'b1;
            if (code == 5'd31)
              running <= 1'b0;
            else
              code <= code + 5'd1;
          end
        end
      end
    end
  end

  // COMMAND OF THE CYCLE
  // Within a code, count[5:4] steps through write, read, inverse write, inverse read.
  logic        accessing;
  logic        reading;
  logic [15:0] pattern;
  logic        last_read;

  assign accessing = running && !waiting;
  assign reading   = count[4];
  assign pattern   = (count[0] ^ count[5]) ? ~CHECKER : CHECKER;
  assign last_read = accessing && count == 6'd63;

  // FALLING-EDGE LAUNCH
  // The macro latches at the rising edge and needs 0.6 ns of hold, so every macro input
  // changes half a cycle away from it.
  logic [3:0]  bist_addr;
  logic [15:0] bist_din;
  logic        bist_ren;
  logic        bist_wen;
  logic        bist_last;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test      <= 1'b0;
      bist_code <= 5'd0;
      bist_addr <= 4'd0;
      bist_din  <= 16'd0;
      bist_ren  <= 1'b0;
      bist_wen  <= 1'b0;
      bist_last <= 1'b0;
    end else begin
      test      <= active;
      bist_code <= code;
      bist_addr <= count[3:0];
      bist_din  <= pattern;
      bist_ren  <= accessing && reading;
      bist_wen  <= accessing && !reading;
      bist_last <= last_read;
    end
  end

  // TAKEOVER MUX
  assign addr = test ? bist_addr : sys_addr;
  assign din  = test ? bist_din  : sys_din;
  assign ren  = test ? bist_ren  : sys_ren;
  assign wen  = test ? bist_wen  : sys_wen;

  // READ IN FLIGHT
  // A read latched at one rising edge is checked at the next, when its DOUT has arrived.
  logic        check_read;
  logic        check_last;
  logic [15:0] check_expect;
  logic [4:0]  check_code;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      check_read   <= 1'b0;
      check_last   <= 1'b0;
      check_expect <= 16'd0;
      check_code   <= 5'd0;
    end else begin
      check_read   <= bist_ren;
      check_last   <= bist_last;
      check_expect <= bist_din;
      check_code   <= bist_code;
    end
  end

  // COMPARE
  // Written as an if so that an unknown DOUT counts as a mismatch in simulation.
  logic word_good;

  always_comb begin
    word_good = 1'b0;
    if (dout == check_expect)
      word_good = 1'b1;
  end

  // WINDOW
  logic       code_bad;
  logic       found;
  logic       gap;
  logic       code_good;
  logic       found_next;
  logic [4:0] low_next;
  logic [4:0] high_next;
  logic [5:0] sum;

  assign code_good  = word_good && !code_bad;
  assign found_next = found || code_good;
  assign low_next   = (code_good && !found) ? check_code : code_low;
  assign high_next  = code_good ? check_code : code_high;
  assign sum        = {1'b0, low_next} + {1'b0, high_next};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      active    <= 1'b0;
      code_bad  <= 1'b0;
      found     <= 1'b0;
      gap       <= 1'b0;
      done      <= 1'b0;
      code_low  <= 5'd0;
      code_high <= 5'd0;
      code_mid  <= 5'd0;
      clipped   <= 1'b0;
      hole      <= 1'b0;
      none      <= 1'b0;
    end else if (begin_pass) begin
      active    <= 1'b1;
      code_bad  <= 1'b0;
      found     <= 1'b0;
      gap       <= 1'b0;
      done      <= 1'b0;
      code_low  <= 5'd0;
      code_high <= 5'd0;
      code_mid  <= 5'd0;
      clipped   <= 1'b0;
      hole      <= 1'b0;
      none      <= 1'b0;
    end else if (check_read) begin
      if (!check_last) begin
        if (!word_good)
          code_bad <= 1'b1;
      end else begin
        code_bad  <= 1'b0;
        code_low  <= low_next;
        code_high <= high_next;
        found     <= found_next;
        if (code_good) begin
          gap <= 1'b0;
          if (gap)
            hole <= 1'b1;
        end else if (found) begin
          gap <= 1'b1;
        end

        if (check_code == 5'd31) begin
          active   <= 1'b0;
          done     <= 1'b1;
          code_mid <= found_next ? sum[5:1] : 5'd0;
          clipped  <= found_next && (low_next == 5'd0 || high_next == 5'd31);
          none     <= !found_next;
        end
      end
    end
  end

endmodule
