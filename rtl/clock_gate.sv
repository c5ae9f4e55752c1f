// Clock gate on p1: the gated clock rises only in periods whose enable was high before p1 rose.
`timescale 1ns / 1ns

module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 latch (.CLK(clock), .GATE(enable), .GCLK(gated));
`else
  logic open;

  always_latch begin
    if (!clock) open = enable;
  end
  assign gated = clock & open;
`endif

endmodule
