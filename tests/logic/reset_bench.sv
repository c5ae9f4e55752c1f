// Reset test of the logic: no output may be unknown at any p1 edge once reset has been asserted.
`timescale 1ns / 1ns

module reset_bench;

  localparam int FRAMES = 80;
  localparam int OUTPUTS = 12;

  logic        p1 = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal_start = 1'b0;
  logic        da = 1'b0;
  logic        dbq = 1'b0;
  logic [43:0] trim = 44'h8c1_9102_3ff8;
  logic        use_trim = 1'b0;
  logic [15:0] pattern = 16'hace1;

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

  logic [OUTPUTS-1:0] unknown = '0;
  int                 edges = 0;
  int                 count;

  gilt_radix_logic dut (.*);

  always #125 p1 = ~p1;

  // decisions from a fixed LFSR, changed in p2 as the comparators do
  always @(negedge p1) begin
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
    da <= pattern[0];
    dbq <= pattern[7];
  end

  task automatic look();
    logic [OUTPUTS-1:0] now;
    now = {^sel_in, ^zero_a, ^zero_b, ^force_a, ^force_b, ^force_val,
           ^weight, ^cal_done, ^code, ^valid, ^record, ^record_kind};
    for (int i = 0; i < OUTPUTS; i++)
      if (now[i] === 1'bx) unknown[i] = 1'b1;
  endtask

  initial begin
    // RESET
    // rst_n falls between edges, is held across a p1 edge and released in p2.
    #10 rst_n = 1'b0;
    #1 look();
    @(posedge p1) #1 look();
    @(negedge p1) rst_n = 1'b1;

    // EDGES
    repeat (FRAMES * 8) begin
      @(posedge p1);
      #1 look();
      edges++;
      if (edges == 200) use_trim = 1'b1;
      if (edges == 260) cal_start = 1'b1;
      if (edges == 300) cal_start = 1'b0;
      if (edges == 330) pd = 1'b1;
      if (edges == 380) pd = 1'b0;

      // a third reset, inside power-down with the logic's clock stopped
      if (edges == 350) begin
        #20 rst_n = 1'b0;
        #1 look();
        @(negedge p1) rst_n = 1'b1;
      end
      if (edges == 420) use_trim = 1'b0;

      // a second reset, asserted inside p1 and released in p2
      if (edges == 500) begin
        #20 rst_n = 1'b0;
        #1 look();
        @(negedge p1) rst_n = 1'b1;
      end
    end

    count = 0;
    for (int i = 0; i < OUTPUTS; i++) count += unknown[i];
    if (count != 0) $display("unknown output mask %b, sel_in first", unknown);
    $display("reset test: %0d edges checked", edges);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
