// Behavioural view of the analog core for digital simulation: two ideal stages of gain 1.8 and their comparators.
`timescale 1ns / 1ps

module adc_core (
    inout  wire  vdd,
    inout  wire  vss,
    input  real  vinp,
    input  real  vinn,
    input  real  vrefp,
    input  real  vrefn,
    input  real  vcm,
    input  wire  p1,
    input  wire  p2,
    input  wire  sel_in,
    input  wire  zero_a,
    input  wire  zero_b,
    input  wire  force_a,
    input  wire  force_b,
    input  wire  force_val,
    output logic da,
    output logic dbq,
    input  wire  pd
);

  localparam real GAIN = 1.8;
  localparam real STEP = 0.8;           // C_S / C_F of the reference

  // PHASES
  // In power-down ctrl holds both phases low, so nothing is sampled or decided.
  wire phase_1 = p1 && !pd;
  wire phase_2 = p2 && !pd;

  // CONTROL LATCHES
  // Stage A's input select and stage B's forcing act in p1, so they are written in p2, and the
  // other way round.
  logic sel_held, zero_a_held, force_b_held, value_b_held;
  logic zero_b_held, force_a_held, value_a_held;

  always_latch
    if (phase_2) begin
      sel_held     = sel_in;
      zero_a_held  = zero_a;
      force_b_held = force_b;
      value_b_held = force_val;
    end

  always_latch
    if (phase_1) begin
      zero_b_held  = zero_b;
      force_a_held = force_a;
      value_a_held = force_val;
    end

  // STAGES
  // Each stage samples in one phase, its comparator decides at the end of that phase, and it
  // amplifies in the other phase with its decision (or the forced value) on its DAC.
  real held_a, held_b;                  // differential inputs on the sampling capacitors, V
  real out_a, out_b;                    // differential residues, V
  logic db;

  function automatic real residue(input real held, input logic decision);
    return GAIN * held - (decision ? 1.0 : -1.0) * STEP * (vrefp - vrefn);
  endfunction

  initial begin
    held_a = 0.0;
    held_b = 0.0;
    out_a = 0.0;
    out_b = 0.0;
    da = 1'b0;
    db = 1'b0;
    dbq = 1'b0;
  end

  always @(posedge phase_1)
    out_b = residue(held_b, force_b_held ? value_b_held : db);

  always @(negedge phase_1) begin
    held_a = zero_a_held ? 0.0 : sel_held ? out_b : vinp - vinn;
    da <= held_a > 0.0;
  end

  always @(posedge phase_2) begin
    out_a = residue(held_a, force_a_held ? value_a_held : da);
    dbq <= db;
  end

  always @(negedge phase_2) begin
    held_b = zero_b_held ? 0.0 : out_a;
    db <= held_b > 0.0;
  end

endmodule
