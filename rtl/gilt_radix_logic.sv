// Logic of the algorithmic converter: sequencer, radix measurement, weight registers and product code.
`timescale 1ns / 1ns

module gilt_radix_logic #(
    parameter logic [43:0] RESET_WORD = 44'h8e3_98e3_9000   // word in use after reset
) (
    input  logic        p1,
    input  logic        rst_n,
    input  logic        pd,                // power-down
    input  logic        cal_start,
    input  logic        da,
    input  logic        dbq,
    input  logic [43:0] trim,
    input  logic        use_trim,
    output logic        sel_in,
    output logic        zero_a,
    output logic        zero_b,
    output logic        force_a,
    output logic        force_b,
    output logic        force_val,
    output logic [43:0] weight,            // measured word, nominal until the first measurement
    output logic        cal_done,
    output logic [9:0]  code,
    output logic        valid,
    output logic [15:0] record,            // d1 in bit 15, 1 means +1
    output logic [2:0]  record_kind
);

  localparam logic [2:0]  CAL_AP = 3'd1;
  localparam logic [2:0]  CAL_AN = 3'd2;
  localparam logic [2:0]  CAL_BP = 3'd3;
  localparam logic [2:0]  CAL_BN = 3'd4;
  localparam logic [43:0] NOMINAL_WORD = 44'h8e3_98e3_9000;

  logic [2:0]  slot;
  logic [2:0]  kind;
  logic        cal_rise;
  logic        hold;
  logic        clock;                      // p1, stopped in power-down

  logic [15:0] cal_a_plus;
  logic [15:0] cal_a_minus;
  logic [15:0] cal_b_plus;
  logic [15:0] cal_b_minus;
  logic        measure_start;
  logic        measured;
  logic [43:0] measured_word;

  logic        prepared;
  logic [43:0] prepared_word;
  logic        weight_write;
  logic [3:0]  weight_index;
  logic [19:0] weight_value;
  logic        taken;

  logic [3:0]  record_clocks;
  logic        weight_clock;

  sequencer sequencer (
      .p1, .rst_n, .awake_clock(clock), .pd, .cal_start, .da, .dbq,
      .sel_in, .zero_a, .zero_b, .force_a, .force_b, .force_val,
      .decisions(record), .frame_kind(record_kind), .valid,
      .slot, .kind, .cal_rise, .hold
  );

  word_engine #(.RESET_WORD(RESET_WORD)) word_engine (
      .p1(clock), .rst_n, .hold,
      .selected(use_trim ? trim : weight),
      .cal_a_plus, .cal_a_minus, .cal_b_plus, .cal_b_minus,
      .measure_start, .measure_abort(cal_rise), .taken,
      .prepared, .word(prepared_word), .weight_write, .weight_index, .weight_value,
      .measured, .measured_word
  );

  product_code #(.RESET_WORD(RESET_WORD)) product_code (
      .p1(clock), .rst_n, .hold, .slot, .kind, .da, .dbq,
      .weight_write, .weight_index, .weight_value,
      .prepared, .prepared_offset(prepared_word[11:0]),
      .taken, .code
  );

  // CALIBRATION RECORDS
  for (genvar i = 0; i < 4; i++) begin : records
    localparam logic [2:0] KIND = i + 1;
    logic write;

    assign write = valid && record_kind == KIND;
    clock_gate record_gate (.clock(clock), .enable(write), .gated(record_clocks[i]));
  end

  always_ff @(posedge record_clocks[0]) cal_a_plus <= record;
  always_ff @(posedge record_clocks[1]) cal_a_minus <= record;
  always_ff @(posedge record_clocks[2]) cal_b_plus <= record;
  always_ff @(posedge record_clocks[3]) cal_b_minus <= record;

  // MEASURED WORD
  // A request clears cal_done at once and drops a measurement in progress, whose records are old.
  clock_gate weight_gate (.clock(clock), .enable(measured && !cal_rise), .gated(weight_clock));

  always_ff @(posedge weight_clock or negedge rst_n) begin
    if (!rst_n) weight <= NOMINAL_WORD;
    else weight <= measured_word;
  end

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      measure_start <= 1'b0;
      cal_done      <= 1'b0;
    end else begin
      measure_start <= valid && record_kind == CAL_BN;
      if (cal_rise) cal_done <= 1'b0;
      else if (measured) cal_done <= 1'b1;
    end
  end

endmodule
