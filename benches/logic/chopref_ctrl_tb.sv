// Self-checking testbench of chopref_ctrl around the FSA phase model

`timescale 1ns / 1ns

module chopref_ctrl_tb;

  localparam int PERIOD_NS    = 10000;
  localparam int RESET_CYCLE  = 2;
  localparam int CAL_START    = 40;
  localparam int SEARCH_START = 41;
  localparam int SECOND_PASS  = 61;
  localparam int SEARCH_END   = 81;
  localparam int CAL_END      = 82;
  localparam int READY_CYCLE  = 120;
  localparam int LAST_CYCLE   = 130;
  localparam int MID_WORD     = 16;
  localparam int SHOWN        = 20;

  bit         clk;
  logic       rst_n = 1'b0;
  logic       cal_ovr = 1'b0;
  logic [4:0] cal_in = '0;
  logic       cmp;
  logic [4:0] word;
  logic       hold, float, eq, inj, pol, cmp_en, ready, cal_err;

  int checks;
  int failures;
  int cycle;
  int seed = 1;

  chopref_ctrl dut (
    .clk, .rst_n, .cmp, .cal_ovr, .cal_in,
    .word, .hold, .float, .eq, .inj, .pol, .cmp_en, .ready, .cal_err
  );

  fsa_phase_model model (.clk, .word, .inj, .pol, .cmp_en, .cmp);

  initial forever begin
    clk = 1'b1;
    #(PERIOD_NS / 2) clk = 1'b0;
    #(PERIOD_NS / 2);
  end

  always @(posedge clk) cycle++;

  // reference
  // A search over a decision that holds below some point ends on the largest word that passes,
  // or on 00000 when none does.
  function automatic int first_pass(real target, real offset);
    int last = $ceil(target + offset) - 1;
    return last < 0 ? 0 : (last > 31 ? 31 : last);
  endfunction

  function automatic int second_pass(real target, real offset);
    int last = $floor(target - offset);
    return last < 0 ? 0 : (last > 31 ? 31 : last);
  endfunction

  // The trial of bit b keeps the result's higher bits and sets bit b.
  function automatic int trial_of(int result, int b);
    return (result >> (b + 1) << (b + 1)) | (1 << b);
  endfunction

  function automatic bit railed(int result);
    return result == 0 || result == 31;
  endfunction

  task automatic expect_bit(string name, logic actual, bit wanted, string run);
    checks++;
    if (actual !== wanted) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL %s cycle %0d: %s = %b, expected %b", run, cycle, name, actual, wanted);
    end
  endtask

  task automatic expect_word(logic [4:0] actual, int wanted, string run);
    checks++;
    if (actual !== 5'(wanted)) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL %s cycle %0d: word = %b, expected %05b", run, cycle, actual, 5'(wanted));
    end
  endtask

  // Reset in the low half of a cycle, released half a cycle later, so the counter restarts at
  // RESET_CYCLE and the next rising edge begins cycle 3.
  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    @(posedge clk);
    @(negedge clk);
    cycle = RESET_CYCLE;
    rst_n = 1'b1;
  endtask

  // Checks a quarter cycle after each rising edge.
  task automatic sample();
    @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  task automatic check_schedule(string run, bit search);
    expect_bit("hold", hold, search && cycle >= CAL_START && cycle < CAL_END, run);
    expect_bit("eq", eq, search && cycle == CAL_START, run);
    expect_bit("float", float, search && cycle >= SEARCH_START && cycle < CAL_END, run);
    expect_bit("inj", inj, search && cycle >= SEARCH_START && cycle < CAL_END, run);
    expect_bit("pol", pol, search && cycle >= SECOND_PASS && cycle < CAL_END, run);
    expect_bit("cmp_en", cmp_en,
               search && cycle >= SEARCH_START && cycle < SEARCH_END && (cycle - SEARCH_START) % 4 == 3, run);
    expect_bit("ready", ready, cycle >= READY_CYCLE, run);
  endtask

  task automatic calibrate(real target, real offset, bit scramble);
    int    first, second, mean, step, b;
    bit    error_first, error_both;
    string run;

    run = $sformatf("target %.2f offset %+.2f%s", target, offset, scramble ? " scrambled" : "");
    first = first_pass(target, offset);
    second = second_pass(target, offset);
    mean = (first + second + 1) / 2;
    error_first = railed(first);
    error_both = railed(first) || railed(second);

    cal_ovr = 1'b0;
    cal_in = 5'($random(seed));
    model.target_lsb = target;
    model.offset_lsb = offset;
    model.scramble = scramble;
    restart();

    while (cycle < LAST_CYCLE) begin
      sample();
      check_schedule(run, 1'b1);
      if (cycle < SEARCH_START) begin
        expect_word(word, MID_WORD, run);
      end else if (cycle < SEARCH_END) begin
        step = (cycle - SEARCH_START) / 4;
        b = 4 - step % 5;
        expect_word(word, trial_of(step < 5 ? first : second, b), run);
      end else begin
        expect_word(word, mean, run);
      end
      expect_bit("cal_err", cal_err, cycle >= SEARCH_END ? error_both : (cycle >= SECOND_PASS && error_first), run);
    end
  endtask

  task automatic hold_word(logic [4:0] value, logic [4:0] later);
    string run = $sformatf("cal_ovr with cal_in %05b then %05b", value, later);

    cal_ovr = 1'b1;
    cal_in = value;
    model.target_lsb = 16.0;
    model.offset_lsb = 0.0;
    model.scramble = 1'b1;
    restart();

    while (cycle < LAST_CYCLE) begin
      sample();
      check_schedule(run, 1'b0);
      expect_word(word, cycle > 90 ? later : value, run);
      expect_bit("cal_err", cal_err, 1'b0, run);
      if (cycle == 90)
        cal_in = later;
    end
  endtask

  // cases
  // No target plus or minus an offset falls on a whole word, where the comparator input is zero.
  real targets[12] = '{0.2, 0.9, 3.4, 7.15, 9.5, 12.75, 15.85, 21.6, 28.6, 30.2, 30.8, 31.6};
  real offsets[5] = '{-2.3, -0.45, 0.0, 0.35, 1.7};

  initial begin
    foreach (targets[t])
      foreach (offsets[o])
        calibrate(targets[t], offsets[o], (t + o) % 2 == 1);
    hold_word(5'b10000, 5'b01100);
    hold_word(5'b00000, 5'b11111);
    hold_word(5'b11111, 5'b00111);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
