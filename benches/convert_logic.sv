// Transistor-run top: the logic with its trim word fixed and only the pins the benches drive or read.
`timescale 1ns / 1ns

module convert_logic #(
    parameter logic [43:0] TRIM = 44'h8e398e39000
) (
    input  logic        p1,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cal_start,
    input  logic        da,
    input  logic        dbq,
    output logic        sel_in,
    output logic        zero_a,
    output logic        zero_b,
    output logic        force_a,
    output logic        force_b,
    output logic        force_val,
    output logic [9:0]  code,
    output logic        valid,
    output logic [15:0] record,
    output logic [2:0]  record_kind
);

  logic [43:0] weight;
  logic        cal_done;

  // The word on the trim pins is also the word in use after reset. Preparing it takes 508
  // periods, and the first level frame starts 33 periods after reset.
  gilt_radix_logic #(.RESET_WORD(TRIM)) logic_core (
      .p1, .rst_n, .pd, .cal_start, .da, .dbq, .trim(TRIM), .use_trim(1'b1),
      .sel_in, .zero_a, .zero_b, .force_a, .force_b, .force_val,
      .weight, .cal_done, .code, .valid, .record, .record_kind
  );

endmodule
