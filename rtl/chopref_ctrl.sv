// Power-up sequencer and two-pass SAR that tunes the FSA resonance to the chop clock.
// A cycle counter, reset to 2 by rst_n, steps through RUN0, CAL and RUN, and every output is a
// register, so it changes only on the rising edge of clk. Each bit is tried for four cycles and the
// comparator fires in the fourth. The second pass inverts the injection and the sense of cmp, and the
// word becomes the rounded mean of both passes, which cancels the comparator offset.

`timescale 1ns / 1ns

module chopref_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       cal_ovr,
  input  logic [4:0] cal_in,
  output logic [4:0] word,
  output logic       hold,
  output logic       float,
  output logic       eq,
  output logic       inj,
  output logic       pol,
  output logic       cmp_en,
  output logic       ready,
  output logic       cal_err
);

  // Sequence in clock cycles from the start of the supply ramp
  localparam int BITS           = 5;
  localparam int CYCLES_PER_BIT = 4;

  localparam logic [6:0] RESET_CYCLE  = 7'd2;
  localparam logic [6:0] CAL_START    = 7'd40;
  localparam logic [6:0] SEARCH_START = CAL_START + 7'd1;
  localparam logic [6:0] PASS_CYCLES  = 7'(BITS * CYCLES_PER_BIT);
  localparam logic [6:0] SECOND_PASS  = SEARCH_START + PASS_CYCLES;
  localparam logic [6:0] SEARCH_END   = SECOND_PASS + PASS_CYCLES;
  localparam logic [6:0] CAL_END      = 7'd82;
  localparam logic [6:0] READY_CYCLE  = 7'd120;

  localparam logic [1:0] DECIDE_STEP = 2'(CYCLES_PER_BIT - 1);
  localparam logic [4:0] MID_WORD    = 5'b10000;

  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic [6:0] search_offset;
  logic       calibrating;
  logic       searching;

  logic [4:0] trial;
  logic [4:0] trial_next;
  logic [4:0] bit_mask;
  logic [4:0] bit_mask_next;
  logic [4:0] first_word;
  logic [4:0] first_word_next;
  logic [4:0] kept;
  logic [4:0] mean_word;
  logic       pass_done;
  logic       pass_railed;
  logic       cal_err_next;

  // Schedule
  assign next_cycle    = (cycle == READY_CYCLE) ? cycle : cycle + 7'd1;
  assign search_offset = next_cycle - SEARCH_START;
  assign calibrating   = !cal_ovr && (next_cycle >= CAL_START) && (next_cycle < CAL_END);
  assign searching     = !cal_ovr && (next_cycle >= SEARCH_START) && (next_cycle < SEARCH_END);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= RESET_CYCLE;
      hold   <= 1'b0;
      float  <= 1'b0;
      eq     <= 1'b0;
      inj    <= 1'b0;
      pol    <= 1'b0;
      cmp_en <= 1'b0;
      ready  <= 1'b0;
    end else begin
      cycle  <= next_cycle;
      hold   <= calibrating;
      eq     <= calibrating && (next_cycle == CAL_START);
      float  <= calibrating && (next_cycle >= SEARCH_START);
      inj    <= calibrating && (next_cycle >= SEARCH_START);
      pol    <= calibrating && (next_cycle >= SECOND_PASS);
      cmp_en <= searching && (search_offset[1:0] == DECIDE_STEP);
      ready  <= (next_cycle >= READY_CYCLE);
    end
  end

  // Successive approximation
  // cmp_en and pol are the registered values of the cycle that is ending, so they
  // qualify the decision that the comparator latched during that cycle.
  assign kept        = (cmp ^ pol) ? trial : (trial & ~bit_mask);
  assign mean_word   = 5'((6'(first_word) + 6'(kept) + 6'd1) >> 1);
  assign pass_done   = cmp_en && bit_mask[0];
  assign pass_railed = (kept == 5'b00000) || (kept == 5'b11111);

  always_comb begin
    trial_next      = trial;
    bit_mask_next   = bit_mask;
    first_word_next = first_word;
    cal_err_next    = cal_err;

    if (searching && next_cycle == SEARCH_START) begin
      trial_next    = MID_WORD;
      bit_mask_next = MID_WORD;
    end else if (cmp_en && !pass_done) begin
      trial_next    = kept | (bit_mask >> 1);
      bit_mask_next = bit_mask >> 1;
    end else if (pass_done) begin
      if (!pol) begin
        first_word_next = kept;
        trial_next      = MID_WORD;
        bit_mask_next   = MID_WORD;
      end else begin
        trial_next    = mean_word;
        bit_mask_next = 5'b00000;
      end
      if (pass_railed)
        cal_err_next = 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial      <= MID_WORD;
      bit_mask   <= MID_WORD;
      first_word <= MID_WORD;
      cal_err    <= 1'b0;
      word       <= MID_WORD;
    end else begin
      trial      <= trial_next;
      bit_mask   <= bit_mask_next;
      first_word <= first_word_next;
      cal_err    <= cal_err_next;
      word       <= cal_ovr ? cal_in : trial_next;
    end
  end

endmodule
