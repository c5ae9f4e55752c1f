// Frame sequencer of the two-stage algorithmic converter: phase slots, calibration frames and the decision record.
`timescale 1ns / 1ns

module sequencer (
    input  logic        p1,
    input  logic        rst_n,
    output logic        awake_clock,   // p1 for the rest of the logic, stopped in power-down
    input  logic        pd,
    input  logic        cal_start,
    input  logic        da,            // comparator A, latched at the last p1 falling edge
    input  logic        dbq,           // comparator B, captured in ctrl on p2 rising
    output logic        sel_in,        // stage A takes stage B's output (acts in p1, through a p2 latch)
    output logic        zero_a,        // stage A samples vcm (acts in p1, through a p2 latch)
    output logic        zero_b,        // stage B samples vcm (acts in p2, through a p1 latch)
    output logic        force_a,       // stage A uses force_val (acts in p2, through a p1 latch)
    output logic        force_b,       // stage B uses force_val (acts in p1, through a p2 latch)
    output logic        force_val,
    output logic [15:0] decisions,     // d1 in bit 15, 1 means +1
    output logic [2:0]  frame_kind,
    output logic        valid,
    output logic [2:0]  slot,          // p1 period of the frame, k = 2 * slot
    output logic [2:0]  kind,          // kind of the frame in progress
    output logic        cal_rise,      // synchronised cal_start has risen
    output logic        hold           // synchronised pd
);

  // FRAME KINDS
  localparam logic [2:0] NORMAL = 3'd0;
  localparam logic [2:0] CAL_AP = 3'd1;
  localparam logic [2:0] CAL_AN = 3'd2;
  localparam logic [2:0] CAL_BP = 3'd3;
  localparam logic [2:0] CAL_BN = 3'd4;
  localparam logic [2:0] IDLE   = 3'd7;

  logic [2:0]  next_kind;
  logic [2:0]  ended_kind;
  logic [15:0] current;                // d1 in bit 15, until slot 1 of the next frame
  logic        cal_request;
  logic        cal_meta;               // cal_start comes from outside the p1 domain
  logic        cal_sync;
  logic        cal_last;
  logic        pd_meta;                // pd comes from outside the p1 domain
  logic        held;                   // hold one period later
  logic        cut;                    // power-down drops a calibration frame

  logic [2:0]  now;
  logic [2:0]  kind_now;
  logic [2:0]  upcoming;

  function automatic logic is_cal_a(input logic [2:0] k);
    return k == CAL_AP || k == CAL_AN;
  endfunction

  function automatic logic is_cal_b(input logic [2:0] k);
    return k == CAL_BP || k == CAL_BN;
  endfunction

  function automatic logic positive(input logic [2:0] k);
    return k == CAL_AP || k == CAL_BP;
  endfunction

  // NEXT FRAME
  // The kind of the next frame is settled at slot 7, when its k = 0 controls are written.
  // In power-down the slots run on, every frame is idle and a frame in progress is dropped.
  always_comb begin
    cal_rise = cal_sync && !cal_last;
    now = slot + 3'd1;
    kind_now = hold ? IDLE : (now == 3'd0) ? next_kind : kind;
    cut = hold && (is_cal_a(kind) || is_cal_b(kind)
                   || (now == 3'd0 && next_kind != NORMAL && next_kind != IDLE)
                   || (now == 3'd1 && ended_kind != NORMAL && ended_kind != IDLE));
    case (kind_now)
      CAL_AP:  upcoming = CAL_AN;
      CAL_AN:  upcoming = CAL_BP;
      CAL_BP:  upcoming = CAL_BN;
      default: upcoming = cal_request ? CAL_AP : NORMAL;
    endcase
  end

  // POWER-DOWN
  // Only the synchronisers and the slots run on p1 itself. The rest of the logic is clocked
  // once with hold high, which idles it and sets the controls low, and then stops until pd falls.
  always_ff @(posedge p1 or negedge rst_n) begin
    if (!rst_n) begin
      slot     <= 3'd7;
      pd_meta  <= 1'b0;
      hold     <= 1'b0;
      held     <= 1'b0;
      cal_meta <= 1'b0;
      cal_sync <= 1'b0;
      cal_last <= 1'b0;
    end else begin
      slot     <= now;
      pd_meta  <= pd;
      hold     <= pd_meta;
      held     <= hold;
      cal_meta <= cal_start;
      cal_sync <= cal_meta;
      cal_last <= cal_sync;
    end
  end

  // A request in power-down clocks the logic once more, so that it is kept and clears cal_done
  // as it would outside power-down.
  clock_gate awake_gate (.clock(p1), .enable(!(hold && held) || cal_rise), .gated(awake_clock));

  // SEQUENCE
  // A reset leaves the state of slot 7 with a calibration next, so the first frame after reset
  // is the first calibration frame and its k = 0 controls are already on the pins.
  always_ff @(posedge awake_clock or negedge rst_n) begin
    if (!rst_n) begin
      kind        <= IDLE;
      next_kind   <= CAL_AP;
      ended_kind  <= IDLE;
      current     <= '0;
      cal_request <= 1'b0;
      sel_in      <= 1'b0;
      zero_a      <= 1'b1;
      zero_b      <= 1'b0;
      force_a     <= 1'b0;
      force_b     <= 1'b0;
      force_val   <= 1'b0;
      decisions   <= '0;
      frame_kind  <= IDLE;
      valid       <= 1'b0;
    end else begin
      kind <= kind_now;

      // controls, all low in power-down
      zero_b  <= (now == 3'd0) && is_cal_b(kind_now);
      force_a <= (now == 3'd0) && is_cal_a(kind_now);
      force_b <= (now == 3'd0) && is_cal_b(kind_now);
      if (hold) force_val <= 1'b0;
      else if (now == 3'd0) force_val <= positive(kind_now);
      sel_in  <= !hold && (now != 3'd7);
      zero_a  <= !hold && (now == 3'd7) && (upcoming != NORMAL);

      // A request is taken on the rising edge of cal_start, so a long pulse asks once. One that
      // rises on the edge that schedules a calibration is served by that calibration. A
      // calibration that power-down cuts short asks again, and starts over from A+.
      // Power-down leaves no frame scheduled, so the first frame after it is idle unless its
      // slot 7 came after hold fell.
      if (hold) next_kind <= IDLE;
      else if (now == 3'd7) next_kind <= upcoming;
      if (!hold && now == 3'd7 && upcoming == CAL_AP) cal_request <= 1'b0;
      else if (cal_rise || cut) cal_request <= 1'b1;

      // decisions
      // da carries d(2 slot - 1) and dbq d(2 slot - 2), so a frame completes at slot 1 of the next.
      valid <= 1'b0;
      case (now)
        3'd0: begin
          current[2:1] <= {dbq, da};
          ended_kind   <= kind;
        end
        3'd1: begin
          decisions <= {current[15:1], dbq};
          if (is_cal_a(ended_kind)) decisions[15] <= positive(ended_kind);
          if (is_cal_b(ended_kind)) decisions[14] <= positive(ended_kind);
          frame_kind  <= ended_kind;
          valid       <= (ended_kind != IDLE) && !hold;
          current[15] <= da;
        end
        default: begin
          current[16 - (2 * now - 1)] <= da;
          current[16 - (2 * now - 2)] <= dbq;
        end
      endcase

      // nothing left to present after power-down
      if (hold) ended_kind <= IDLE;
    end
  end

endmodule
