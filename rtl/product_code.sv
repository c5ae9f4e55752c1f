// Product code of each frame, summed from the weight registers while its decisions arrive.
`timescale 1ns / 1ns

module product_code #(
    parameter logic [43:0] RESET_WORD = 44'h8e3_98e3_9000
) (
    input  logic        p1,
    input  logic        rst_n,
    input  logic        hold,              // power-down
    input  logic [2:0]  slot,
    input  logic [2:0]  kind,
    input  logic        da,
    input  logic        dbq,
    input  logic        weight_write,      // a prepared weight is on weight_value
    input  logic [3:0]  weight_index,      // k - 1
    input  logic [19:0] weight_value,      // 2^-10 LSB
    input  logic        prepared,          // every weight of the prepared word is written
    input  logic [11:0] prepared_offset,   // quarter LSB
    output logic        taken,             // the prepared word goes into use at this edge
    output logic [9:0]  code
);

  localparam logic [2:0]  CAL_AP = 3'd1;
  localparam logic [2:0]  CAL_AN = 3'd2;
  localparam logic [2:0]  CAL_BP = 3'd3;
  localparam logic [2:0]  CAL_BN = 3'd4;
  localparam logic [63:0] SCALE_NUMERATOR = 64'h2222_2222_2222_2;   // floor(2^53 / 15)
  localparam logic [63:0] INVERSE_LIMIT   = 64'd40960;               // radix 1.6

  // Weights of a word as the word engine prepares them, for the reset values.
  function automatic logic [319:0] word_weights(input logic [43:0] word);
    logic [63:0] weight;
    logic [63:0] total;
    logic [63:0] inverse_a;
    logic [63:0] inverse_b;
    inverse_a = (word[43:28] > INVERSE_LIMIT) ? INVERSE_LIMIT : word[43:28];
    inverse_b = (word[27:12] > INVERSE_LIMIT) ? INVERSE_LIMIT : word[27:12];
    weight = 64'd1 << 24;
    total = '0;
    for (int i = 0; i < 16; i++) begin
      total += weight;
      weight = (weight * (i[0] ? inverse_b : inverse_a)) >> 16;
    end
    weight = SCALE_NUMERATOR / total;
    for (int i = 0; i < 16; i++) begin
      word_weights[20 * i +: 20] = 20'((weight + 64'd32) >> 6);
      weight = (weight * (i[0] ? inverse_b : inverse_a)) >> 16;
    end
  endfunction

  // Each register holds the largest weight of any word, whose inverse radices are limited to 1/1.6.
  function automatic int weight_width(input int k);
    case (k)
      0:       return 20;
      1:       return 18;
      2:       return 17;
      3:       return 16;
      4, 5:    return 15;
      6:       return 14;
      7, 8:    return 13;
      9:       return 12;
      10, 11:  return 11;
      12:      return 10;
      13, 14:  return 9;
      default: return 8;
    endcase
  endfunction

  localparam logic [319:0] RESET_WEIGHTS = word_weights(RESET_WORD);

  logic [2:0]  now;
  logic        starting;                   // d16 of the last frame and d1 of this one
  logic        use_clock;
  logic        sum_clock;

  // WEIGHT REGISTERS
  wire [319:0]  next_weights;             // prepared word, w1 in bits 19 to 0
  wire [319:0]  weights;                  // word in use
  logic [11:0] offset;                     // quarter LSB

  // RUNNING SUM
  logic signed [21:0] total;               // 2^-10 LSB
  logic               odd;                 // d(2 now - 1)
  logic               even;                // d(2 now - 2)
  logic [3:0]         odd_index;
  logic [3:0]         even_index;
  logic [19:0]        odd_weight;
  logic signed [21:0] even_term;
  logic signed [21:0] odd_term;
  logic signed [22:0] value;
  logic [9:0]         clipped;

  function automatic logic signed [21:0] signed_weight(input logic plus, input logic [19:0] magnitude);
    return plus ? $signed({2'b0, magnitude}) : -$signed({2'b0, magnitude});
  endfunction

  assign now = slot + 3'd1;
  assign starting = (now == 3'd1);
  assign taken = starting && prepared;

  for (genvar k = 0; k < 16; k++) begin : bank
    localparam int WIDTH = weight_width(k);
    localparam int LOW = 20 * k;
    localparam logic [3:0] INDEX = k;
    logic             write_clock;
    logic [WIDTH-1:0] next;
    logic [WIDTH-1:0] used;

    logic             write;

    assign write = weight_write && weight_index == INDEX;
    clock_gate write_gate (.clock(p1), .enable(write), .gated(write_clock));

    always_ff @(posedge write_clock) next <= weight_value[WIDTH-1:0];

    always_ff @(posedge use_clock or negedge rst_n) begin
      if (!rst_n) used <= RESET_WEIGHTS[LOW +: WIDTH];
      else used <= next;
    end

    assign next_weights[LOW +: 20] = {{(20 - WIDTH){1'b0}}, next};
    assign weights[LOW +: 20] = {{(20 - WIDTH){1'b0}}, used};
  end

  // A new word goes into use only where a frame starts, so every code has one word.
  clock_gate use_gate (.clock(p1), .enable(taken), .gated(use_clock));

  always_ff @(posedge use_clock or negedge rst_n) begin
    if (!rst_n) offset <= RESET_WORD[11:0];
    else offset <= prepared_offset;
  end

  // forced decisions, as the record shows them
  assign odd = (starting && (kind == CAL_AP || kind == CAL_AN)) ? (kind == CAL_AP) : da;
  assign even = (now == 3'd2 && (kind == CAL_BP || kind == CAL_BN)) ? (kind == CAL_BP) : dbq;

  // d(2 now - 1) is w(2 slot + 1), and d(2 now - 2) the one before it, w16 of the last frame at
  // slot 0. In power-down the sum and its operands stand still.
  assign odd_index = hold ? 4'd0 : {slot, 1'b0};
  assign even_index = odd_index - 4'd1;
  assign odd_weight = taken ? next_weights[19:0] : weights[20 * odd_index +: 20];
  assign odd_term = signed_weight(odd, odd_weight);
  assign even_term = signed_weight(even, weights[20 * even_index +: 20]);

  // code of the frame that ends with d16
  assign value = 23'sd524288 + total + even_term - $signed({{3{offset[11]}}, offset, 8'd0});
  assign clipped = (value < 0) ? 10'd0 : (value[21:20] != 2'b00) ? 10'd1023 : value[19:10];

  clock_gate sum_gate (.clock(p1), .enable(!hold), .gated(sum_clock));

  always_ff @(posedge sum_clock or negedge rst_n) begin
    if (!rst_n) begin
      total <= '0;
      code  <= '0;
    end else if (starting) begin
      code  <= clipped;
      total <= odd_term;
    end else begin
      total <= total + even_term + odd_term;
    end
  end

endmodule
