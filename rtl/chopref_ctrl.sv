// Power-up sequencer and two-pass SAR that tunes the FSA resonance to the chop clock.
// A cycle counter, reset to 2 by rst_n, steps through RUN0, CAL and RUN, and every mode output is
// registered so that it changes only on the rising edge of clk. During CAL each bit is tried for four
// cycles and the comparator is read at the end of the fourth. The second pass inverts the injection and
// the sense of cmp, and the word becomes the rounded mean of both passes so that the comparator offset cancels.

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

  // The comparator fires in the last cycle of each bit
  localparam logic [1:0] DECIDE_STEP = 2'(CYCLES_PER_BIT - 1);

  localparam logic [4:0] MID_WORD = 5'b10000;

  logic [6:0] cycle;
  logic [6:0] next_cycle;
  logic [1:0] bit_step;
  logic [4:0] trial;
  logic [4:0] bit_mask;
  logic [4:0] first_word;
  logic [4:0] kept;
  logic [4:0] mean_word;
  logic       pass_done;
  logic       cal_err_reg;

  assign next_cycle = (cycle == READY_CYCLE) ? cycle : cycle + 7'd1;

  // Decision of the bit under test
  assign kept      = (cmp ^ pol) ? trial : (trial & ~bit_mask);
  assign pass_done = cmp_en && bit_mask[0];
  assign mean_word = 5'((6'(first_word) + 6'(kept) + 6'd1) >> 1);

  // Sequence counter and mode outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle    <= RESET_CYCLE;
      bit_step <= 2'd0;
      hold     <= 1'b0;
      float    <= 1'b0;
      eq       <= 1'b0;
      inj      <= 1'b0;
      pol      <= 1'b0;
      cmp_en   <= 1'b0;
      ready    <= 1'b0;
    end else begin
      cycle    <= next_cycle;
      hold     <= (next_cycle >= CAL_START) && (next_cycle < CAL_END);
      eq       <= (next_cycle == CAL_START);
      float    <= (next_cycle >= SEARCH_START) && (next_cycle < CAL_END);
      inj      <= (next_cycle >= SEARCH_START) && (next_cycle < CAL_END);
      pol      <= (next_cycle >= SECOND_PASS) && (next_cycle < SEARCH_END);
      ready    <= (next_cycle >= READY_CYCLE);
      bit_step <= (next_cycle > SEARCH_START) ? bit_step + 2'd1 : 2'd0;
      cmp_en   <= (next_cycle > SEARCH_START) && (next_cycle < SEARCH_END)
                  && (bit_step + 2'd1 == DECIDE_STEP);
    end
  end

  // Successive approximation
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trial       <= MID_WORD;
      bit_mask    <= MID_WORD;
      first_word  <= MID_WORD;
      cal_err_reg <= 1'b0;
    end else if (next_cycle == SEARCH_START) begin
      trial    <= MID_WORD;
      bit_mask <= MID_WORD;
    end else if (pass_done && !pol) begin
      first_word <= kept;
      trial      <= MID_WORD;
      bit_mask   <= MID_WORD;
      if ((kept == 5'b00000 || kept == 5'b11111) && !cal_ovr)
        cal_err_reg <= 1'b1;
    end else if (pass_done) begin
      trial    <= mean_word;
      bit_mask <= 5'b00000;
      if ((kept == 5'b00000 || kept == 5'b11111) && !cal_ovr)
        cal_err_reg <= 1'b1;
    end else if (cmp_en) begin
      trial    <= kept | (bit_mask >> 1);
      bit_mask <= bit_mask >> 1;
    end
  end

  assign word    = cal_ovr ? cal_in : trial;
  assign cal_err = cal_err_reg;

endmodule
