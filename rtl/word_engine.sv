// Shared shift-and-add engine that prepares the weights of each new word and measures the radices and offset.
`timescale 1ns / 1ns

module word_engine #(
    parameter logic [43:0] RESET_WORD = 44'h8e3_98e3_9000
) (
    input  logic        p1,
    input  logic        rst_n,
    input  logic        hold,              // power-down keeps every register
    input  logic [43:0] selected,          // trim or the measured word
    input  logic [15:0] cal_a_plus,
    input  logic [15:0] cal_a_minus,
    input  logic [15:0] cal_b_plus,
    input  logic [15:0] cal_b_minus,
    input  logic        measure_start,
    input  logic        measure_abort,
    input  logic        taken,
    output logic        prepared,
    output logic [43:0] word,              // word of the prepared weights
    output logic        weight_write,
    output logic [3:0]  weight_index,      // k - 1
    output logic [19:0] weight_value,      // 2^-10 LSB, rounded
    output logic        measured,
    output logic [43:0] measured_word
);

  localparam logic [23:0] INITIAL_INVERSE = 24'd9320676;    // 1/1.8 in Q0.24
  localparam logic [25:0] ONE             = 26'd16777216;   // Q2.24
  localparam logic [15:0] INVERSE_LIMIT   = 16'd40960;      // radix 1.6 in the code weights
  localparam logic [3:0]  LAST_PASS       = 4'd11;          // 12 passes

  // floor(2^53 / (15 S)) is floor(floor(2^53 / 15) / S), whose dividend bits are 1 at 4 i + 1.
  // The division starts from bits 49 to 26 and brings in bits 25 to 0.
  localparam logic [27:0] SCALE_REMAINDER   = 28'h0888888;
  localparam logic [27:0] INVERSE_REMAINDER = 28'h1000000;  // 2^48 / r, bits 47 to 24

  // OPERATIONS
  localparam logic [2:0] SCALE_CHAIN    = 3'd0;
  localparam logic [2:0] SCALE_DIVIDE   = 3'd1;
  localparam logic [2:0] WEIGHT_CHAIN   = 3'd2;
  localparam logic [2:0] RADIX_CHAIN    = 3'd3;
  localparam logic [2:0] INVERSE_DIVIDE = 3'd4;
  localparam logic [2:0] OFFSET_CHAIN   = 3'd5;
  localparam logic [2:0] RESULT         = 3'd6;

  // CONTROL
  logic        preparing;
  logic        measuring;
  logic [1:0]  stage;                      // operation within the job
  logic [1:0]  step;                       // radix A, radix B, scale and offset
  logic [3:0]  pass;
  logic [3:0]  index;                      // k - 1 in a chain
  logic [4:0]  cycle;

  // DATAPATH
  logic [25:0]        multiplicand;        // chain weight
  logic [27:0]        accumulator;         // partial product or remainder
  logic [25:0]        factor;              // inverse radix bits or quotient
  logic signed [29:0] total;
  logic [23:0]        estimate_a;          // inverse radices, Q0.24
  logic [23:0]        estimate_b;

  logic        restart;
  logic        run;
  logic [2:0]  operation;
  logic        chain;
  logic        dividing;
  logic        wide;                       // 24-bit inverse radices
  logic        opening;                    // first cycle of a chain index
  logic [1:0]  first;                      // k - 1 of the first term
  logic        counted;                    // index has reached the first term
  logic        multiplying;
  logic        last_cycle;
  logic        done;                       // last cycle of an operation
  logic [15:0] nonzero;
  logic [15:0] negative;
  logic        used;
  logic        minus;
  logic [15:0] field;
  logic [15:0] limited;
  logic [23:0] inverse;
  logic        digit;

  logic [25:0] weight;
  logic [29:0] addend;
  logic [29:0] augend;
  logic [25:0] partial;
  logic [29:0] sum;                        // the one adder of terms, products and rounding

  logic [27:0] remainder;
  logic [28:0] doubled;
  logic [29:0] difference;
  logic        quotient_bit;
  logic [25:0] quotient;
  logic        radix_inside;
  logic [15:0] offset_steps;
  logic        offset_fits;

  logic        engine_clock;
  logic        total_clock;
  logic        estimate_a_clock;
  logic        estimate_b_clock;
  logic        word_clock;

  function automatic logic [23:0] rounded(input logic [23:0] estimate);
    logic [16:0] sum;
    sum = estimate[23:8] + estimate[7];
    return sum[16] ? 24'hffff00 : {sum[15:0], 8'd0};
  endfunction

  assign restart = !hold && (selected != word);
  assign run = !hold && (preparing || measuring);

  // JOB AND OPERATION
  // A word change goes first. A measurement resumes afterwards from the start of its step,
  // because the preparation takes over the datapath.
  always_comb begin
    if (preparing) begin
      case (stage)
        2'd0:    operation = SCALE_CHAIN;
        2'd1:    operation = SCALE_DIVIDE;
        default: operation = WEIGHT_CHAIN;
      endcase
    end else if (step != 2'd2) begin
      operation = (stage == 2'd0) ? RADIX_CHAIN : INVERSE_DIVIDE;
    end else begin
      case (stage)
        2'd0:    operation = SCALE_CHAIN;
        2'd1:    operation = SCALE_DIVIDE;
        2'd2:    operation = OFFSET_CHAIN;
        default: operation = RESULT;
      endcase
    end
  end

  assign chain = (operation == SCALE_CHAIN || operation == WEIGHT_CHAIN
                  || operation == RADIX_CHAIN || operation == OFFSET_CHAIN);
  assign dividing = (operation == SCALE_DIVIDE || operation == INVERSE_DIVIDE);
  assign wide = (operation == RADIX_CHAIN);
  assign opening = chain && cycle == 5'd0;

  // COEFFICIENTS
  always_comb begin
    first = 2'd0;
    nonzero = 16'hffff;
    negative = 16'h0000;
    case (operation)
      RADIX_CHAIN: begin
        // (D(-1) - D(+1)) / 2 takes -1, 0 or +1 from each decision
        first = (step == 2'd0) ? 2'd1 : 2'd2;
        nonzero = (step == 2'd0) ? cal_a_plus ^ cal_a_minus : cal_b_plus ^ cal_b_minus;
        negative = (step == 2'd0) ? cal_a_plus & ~cal_a_minus : cal_b_plus & ~cal_b_minus;
      end
      OFFSET_CHAIN: begin
        nonzero = ~(cal_a_plus ^ cal_a_minus);
        negative = ~cal_a_plus & ~cal_a_minus;
      end
      default: ;
    endcase
  end

  assign counted = (index >= {2'd0, first});
  assign used = counted && nonzero[4'd15 - index];
  assign minus = negative[4'd15 - index];

  // INVERSE RADICES
  // stage A after an odd decision, stage B after an even one
  assign field = preparing ? (index[0] ? word[27:12] : word[43:28])
                           : (index[0] ? estimate_b[23:8] : estimate_a[23:8]);
  assign limited = (field > INVERSE_LIMIT) ? INVERSE_LIMIT : field;
  assign inverse = wide ? (index[0] ? estimate_b : estimate_a) : {8'd0, limited};

  // CHAIN
  // The term of an index is added in its first cycle. Its weight times the inverse radix, one bit
  // a cycle from the least significant, gives the weight of the next index.
  assign multiplying = counted && index != 4'd15;
  assign last_cycle = chain ? (!multiplying || cycle == (wide ? 5'd23 : 5'd15))
                     : dividing ? (cycle == ((operation == INVERSE_DIVIDE) ? 5'd23 : 5'd25))
                     : 1'b1;
  assign weight = (index == 4'd0 && cycle == 5'd0)
                  ? ((operation == SCALE_CHAIN || operation == RADIX_CHAIN) ? ONE : factor)
                  : multiplicand;
  assign digit = (cycle == 5'd0) ? inverse[0] : factor[0];

  always_comb begin
    if (operation == RESULT) begin
      augend = total;
      addend = 30'd8192;                   // offset in quarter LSB, rounded half up
    end else if (opening && operation == WEIGHT_CHAIN) begin
      augend = 30'd32;                     // weights rounded to 2^-10 LSB
      addend = {4'd0, weight};
    end else if (opening) begin
      augend = (index == 4'd0) ? 30'd0 : total;
      addend = !used ? 30'd0 : minus ? -{4'd0, weight} : {4'd0, weight};
    end else begin
      augend = {4'd0, partial};
      addend = digit ? {4'd0, multiplicand} : 30'd0;
    end
  end
  assign partial = accumulator[25:0];
  assign sum = augend + addend;

  assign weight_write = run && operation == WEIGHT_CHAIN && cycle == 5'd0;
  assign weight_index = index;
  assign weight_value = sum[25:6];

  // DIVIDER
  // one restoring step a cycle, the quotient shifted into factor
  assign remainder = (cycle != 5'd0) ? accumulator[27:0]
                     : (operation == SCALE_DIVIDE) ? SCALE_REMAINDER : INVERSE_REMAINDER;
  assign doubled = {remainder, operation == SCALE_DIVIDE && cycle[1:0] == 2'd0};
  assign difference = {1'b0, doubled} - {2'd0, total[27:0]};
  assign quotient_bit = !difference[29];
  assign quotient = {factor[24:0], quotient_bit};
  assign radix_inside = (total > 30'sd16777216) && (total < 30'sd33554432);

  // RESULT
  assign offset_steps = sum[29:14];
  assign offset_fits = ($signed(offset_steps) >= -16'sd2048) && ($signed(offset_steps) <= 16'sd2047);
  assign done = run && last_cycle && (!chain || index == 4'd15);
  assign measured = run && !preparing && operation == RESULT && offset_fits
                    && !measure_abort && !measure_start;
  assign measured_word = {estimate_a[23:8], estimate_b[23:8], offset_steps[11:0]};

  // CLOCKS
  clock_gate engine_gate (.clock(p1), .enable(run || restart || measure_start || measure_abort),
                          .gated(engine_clock));
  clock_gate total_gate (.clock(p1), .enable(run && opening), .gated(total_clock));
  clock_gate estimate_a_gate (.clock(p1), .gated(estimate_a_clock),
      .enable(measure_start || (done && operation == INVERSE_DIVIDE && (step == 2'd0 || pass == LAST_PASS))));
  clock_gate estimate_b_gate (.clock(p1), .gated(estimate_b_clock),
      .enable(measure_start || (done && operation == INVERSE_DIVIDE && step == 2'd1)));
  clock_gate word_gate (.clock(p1), .enable(restart), .gated(word_clock));

  always_ff @(posedge word_clock or negedge rst_n) begin
    if (!rst_n) word <= RESET_WORD;
    else word <= selected;
  end

  // ESTIMATES
  // Each pass measures r_A with the last r_B and then r_B with the new r_A.
  always_ff @(posedge estimate_a_clock) begin
    if (measure_start) estimate_a <= INITIAL_INVERSE;
    else if (step == 2'd0) estimate_a <= quotient[23:0];
    else estimate_a <= rounded(estimate_a);
  end

  always_ff @(posedge estimate_b_clock) begin
    if (measure_start) estimate_b <= INITIAL_INVERSE;
    else if (pass == LAST_PASS) estimate_b <= rounded(quotient[23:0]);
    else estimate_b <= quotient[23:0];
  end

  always_ff @(posedge total_clock) total <= sum;

  // JOBS
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      preparing <= 1'b0;
      prepared  <= 1'b0;
      measuring <= 1'b0;
    end else begin
      if (taken) prepared <= 1'b0;

      if (restart) begin
        preparing <= 1'b1;
        prepared  <= 1'b0;
      end else if (done && operation == WEIGHT_CHAIN) begin
        preparing <= 1'b0;
        prepared  <= 1'b1;
      end

      // a radix estimate outside (1, 2) ends the measurement without a word
      if (measure_abort) measuring <= 1'b0;
      else if (measure_start) measuring <= 1'b1;
      else if (run && !preparing && operation == INVERSE_DIVIDE && cycle == 5'd0 && !radix_inside)
        measuring <= 1'b0;
      else if (run && !preparing && operation == RESULT) measuring <= 1'b0;
    end
  end

  // DATAPATH
  always_ff @(posedge engine_clock) begin
    if (run && chain) begin
      if (cycle == 5'd0) begin
        multiplicand <= weight;
        accumulator  <= digit ? {3'd0, weight[25:1]} : 28'd0;
        factor       <= {2'd0, inverse[23:1]};
      end else begin
        accumulator <= {2'd0, sum[26:1]};
        factor      <= factor >> 1;
        if (last_cycle) multiplicand <= sum[26:1];
      end
    end else if (run && dividing) begin
      accumulator <= quotient_bit ? difference[27:0] : doubled[27:0];
      factor      <= quotient;
    end
  end

  // COUNTERS
  always_ff @(posedge engine_clock or negedge rst_n) begin
    if (!rst_n) begin
      stage <= '0;
      step  <= '0;
      pass  <= '0;
      index <= '0;
      cycle <= '0;
    end else begin
      if (run) begin
        cycle <= last_cycle ? 5'd0 : cycle + 5'd1;
        if (chain && last_cycle) index <= index + 4'd1;

        if (done) begin
          index <= '0;
          stage <= stage + 2'd1;
          if (operation == WEIGHT_CHAIN || operation == INVERSE_DIVIDE) stage <= '0;
          if (operation == INVERSE_DIVIDE) begin
            if (step == 2'd0) begin
              step <= 2'd1;
            end else if (pass == LAST_PASS) begin
              step <= 2'd2;
            end else begin
              step <= 2'd0;
              pass <= pass + 4'd1;
            end
          end
        end
      end

      if (measure_abort || measure_start) begin
        step <= '0;
        pass <= '0;
      end
      if (restart || ((measure_abort || measure_start) && !preparing)) begin
        stage <= '0;
        index <= '0;
        cycle <= '0;
      end
    end
  end

endmodule
