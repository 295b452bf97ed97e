// Reset test of chopref_ctrl: no output may be unknown once reset has acted

`timescale 1ns / 1ns

module chopref_ctrl_reset_tb;

  localparam int PERIOD_NS = 10000;
  localparam int RUNS      = 20;
  localparam int CYCLES    = 150;
  localparam int SHOWN     = 20;

  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       cmp = 1'bx;
  logic       cal_ovr = 1'bx;
  logic [4:0] cal_in = 5'bx;
  logic [4:0] word;
  logic       hold, float, eq, inj, pol, cmp_en, ready, cal_err;

  int samples;
  int unknowns;
  int seed = 3;

  chopref_ctrl dut (
    .clk, .rst_n, .cmp, .cal_ovr, .cal_in,
    .word, .hold, .float, .eq, .inj, .pol, .cmp_en, .ready, .cal_err
  );

  task automatic check(string when);
    logic [12:0] outputs = {word, hold, float, eq, inj, pol, cmp_en, ready, cal_err};
    samples++;
    if ($isunknown(outputs)) begin
      unknowns++;
      if (unknowns <= SHOWN)
        $display("UNKNOWN %s: word hold float eq inj pol cmp_en ready cal_err = %b", when, outputs);
    end
  endtask

  // Every input unknown, then reset with the clock still unknown and then running.
  task automatic reset_unknown(int run);
    clk = 1'bx;
    cmp = 1'bx;
    cal_ovr = 1'bx;
    cal_in = 5'bx;
    rst_n = 1'bx;
    #(PERIOD_NS);
    rst_n = 1'b0;
    #1 check($sformatf("run %0d, reset with every input unknown", run));
    repeat (3) begin
      clk = 1'b0;
      #(PERIOD_NS / 2) clk = 1'b1;
      #(PERIOD_NS / 2) check($sformatf("run %0d, in reset with the clock running", run));
    end
  endtask

  // Random inputs after reset, cal_ovr among them, with reset released at a random point.
  task automatic run_random(int run);
    clk = 1'b0;
    cmp = $random(seed);
    cal_ovr = $random(seed);
    cal_in = $random(seed);
    #($urandom(seed) % PERIOD_NS);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      #(PERIOD_NS / 2) clk = 1'b1;
      #1 check($sformatf("run %0d, cycle %0d after reset", run, cycle));
      #(PERIOD_NS / 4) cmp = $random(seed);
      if (cycle % 37 == 36) begin
        cal_ovr = $random(seed);
        cal_in = $random(seed);
      end
      #(PERIOD_NS / 4 - 1) clk = 1'b0;
    end
  endtask

  initial begin
    for (int run = 0; run < RUNS; run++) begin
      reset_unknown(run);
      run_random(run);
    end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
