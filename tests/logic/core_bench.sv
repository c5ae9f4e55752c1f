// Testbench top: the logic driving the behavioural view of the analog core.
`timescale 1ns / 1ps

module core_bench (
    input  logic       p1,
    input  logic       p2,
    input  logic       rst_n,
    input  real        vin,                // differential input, V
    output logic [9:0] code,
    output logic       valid,
    output logic       cal_done
);

  localparam real VCM = 0.6;
  localparam real VREF = 0.64;             // differential reference, V

  wire        vdd, vss;
  logic       sel_in, zero_a, zero_b, force_a, force_b, force_val, da, dbq;
  logic [43:0] weight;
  logic [15:0] record;
  logic [2:0]  record_kind;

  gilt_radix_logic logic_core (
      .p1, .rst_n, .pd(1'b0), .cal_start(1'b0), .da, .dbq, .trim(44'd0), .use_trim(1'b0),
      .sel_in, .zero_a, .zero_b, .force_a, .force_b, .force_val,
      .weight, .cal_done, .code, .valid, .record, .record_kind
  );

  adc_core core (
      .vdd, .vss, .vinp(VCM + vin / 2.0), .vinn(VCM - vin / 2.0),
      .vrefp(VCM + VREF / 2.0), .vrefn(VCM - VREF / 2.0), .vcm(VCM),
      .p1, .p2, .sel_in, .zero_a, .zero_b, .force_a, .force_b, .force_val,
      .da, .dbq, .pd(1'b0)
  );

endmodule
