// Testbench of the routed netlist whose switching activity sets the logic's power at typical.
`timescale 1ns / 1ps

module power_bench;

  localparam int SETTLE_PERIODS = 10000;   // reset, calibration and radix measurement
  localparam int RECORD_PERIODS = 1600;    // 200 frames
  localparam int HOLD_PERIODS = 8;         // pd through its synchronising flip-flops

  logic        p1 = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal_start = 1'b0;
  logic        da = 1'b0;
  logic        dbq = 1'b0;
  logic [43:0] trim = 44'h8e1_08e7_6003;   // radices 1.802 and 1.797, offset +0.75 LSB
  logic        use_trim = 1'b1;

  logic        sel_in;
  logic        zero_a;
  logic        zero_b;
  logic        force_a;
  logic        force_b;
  logic        force_val;
  logic [43:0] weight;
  logic        cal_done;
  logic [9:0]  code;
  logic        valid;
  logic [15:0] record;
  logic [2:0]  record_kind;

  bit          power_down;
  string       dump;
  int          codes = 0;
  int          seed = 20250;
  int          edges = 0;                  // p1 edges since the one under reset
  logic [15:0] frame_bits;                 // d1 in bit 15
  logic [15:0] last_bits;

  // calibration frames of a converter at 25 C (radices 1.81 and 1.79), then random records
  localparam logic [63:0] CALIBRATION = {16'b1000100110110100, 16'b0111011010011001,
                                          16'b0100010011100011, 16'b0011101100010110};

  gilt_radix_logic dut (.*);

  // p1 at 4 MHz, high for 115 ns as in the convert run
  always begin
    p1 = 1'b1;
    #115 p1 = 1'b0;
    #135;
  end

  // decisions in p2 as the comparators give them: da carries d(2 slot - 1) and dbq d(2 slot - 2),
  // so d15, d14 and d16 of a frame arrive in slots 0 and 1 of the next
  always @(negedge p1) begin
    if (rst_n && !pd) begin
      case (edges % 8)
        0: begin
          last_bits = frame_bits;
          frame_bits = (edges < 32) ? CALIBRATION[63 - 2 * edges -: 16] : 16'($random(seed));
          da <= last_bits[1];
          dbq <= last_bits[2];
        end
        1: begin
          da <= frame_bits[15];
          dbq <= last_bits[0];
        end
        default: begin
          da <= frame_bits[17 - 2 * (edges % 8)];
          dbq <= frame_bits[18 - 2 * (edges % 8)];
        end
      endcase
    end
    if (rst_n) edges++;
  end

  always @(posedge p1) if (valid) codes++;

  initial begin
    power_down = $test$plusargs("power_down");
    if (!$value$plusargs("vcd=%s", dump)) $fatal(1, "no +vcd=FILE given");

    // RESET
    // rst_n falls between edges, is held across a p1 edge and released in p2.
    #10 rst_n = 1'b0;
    @(posedge p1);
    @(negedge p1) rst_n = 1'b1;

    repeat (SETTLE_PERIODS) @(posedge p1);
    if (cal_done !== 1'b1) $fatal(1, "no measured word after %0d periods", SETTLE_PERIODS);
    if (power_down) begin
      @(negedge p1) pd = 1'b1;
      repeat (HOLD_PERIODS) @(posedge p1);
    end

    // ACTIVITY
    $dumpfile(dump);
    $dumpvars(0, dut);
    codes = 0;
    repeat (RECORD_PERIODS) @(posedge p1);
    #1;
    $dumpflush;
    if (power_down ? codes != 0 : codes != RECORD_PERIODS / 8)
      $fatal(1, "%0d codes in %0d periods", codes, RECORD_PERIODS);
    if (weight !== 44'h8d7_28f0_6005) $fatal(1, "measured word %h", weight);
    $display("power bench: %0d periods recorded, %0d codes, pd %0d", RECORD_PERIODS, codes, power_down);
    $finish;
  end

endmodule
