// Comparator decision on the FSA phase during CAL, for the logic testbenches

`timescale 1ns / 1ns

module fsa_phase_model #(
  parameter int DECIDE_NS = 217
) (
  input  logic       clk,
  input  logic [4:0] word,
  input  logic       inj,
  input  logic       pol,
  input  logic       cmp_en,
  output logic       cmp
);

  // f0 falls as the word rises, so below the target the resonator is tuned high and the injected
  // square wave's zero crossing comes ahead of td. The inverted injection inverts the output, and
  // offset_lsb is the comparator's offset referred to the word.
  real target_lsb = 16.0;
  real offset_lsb = 0.0;
  bit  scramble = 0;
  int  seed = 7;

  function automatic logic decide(logic [4:0] trial, logic inverted);
    real phase;
    phase = target_lsb - real'(trial);
    if (inverted)
      phase = -phase;
    return (phase + offset_lsb) > 0.0;
  endfunction

  // The comparator latches td after the chop edge and holds its output until the next decision.
  // With scramble set it toggles at random outside the decisions instead, which catches a logic
  // that reads it without cmp_en.
  initial cmp = 1'b0;
  always @(posedge clk) begin
    #(DECIDE_NS);
    if (inj && cmp_en)
      cmp = decide(word, pol);
    else if (scramble)
      cmp = $random(seed) & 1;
  end

endmodule
