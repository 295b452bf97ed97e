// chopref_ctrl packed into one input and one output vector for ngspice d_cosim (Icarus, ivlng)

`timescale 1ns / 1ns

// d_cosim maps its bracketed node lists MSB first, so the instance lists read
//   inputs:  cal_in4 cal_in3 cal_in2 cal_in1 cal_in0 cal_ovr cmp rst_n clk
//   outputs: word4 word3 word2 word1 word0 hold float eq inj pol cmp_en ready cal_err
module chopref_cosim (
  input  wire [8:0]  pins_in,
  output wire [12:0] pins_out
);

  wire [4:0]  word;
  wire        hold, float, eq, inj, pol, cmp_en, ready, cal_err;
  logic [8:0] pins_held;

  // ivlng sets pins_in to 0 before any process waits on it, so nothing would move rst_n from x to 0
  // and the asynchronous reset would wait for the first clock edge. The nonblocking start value lands
  // after every process is waiting, so reset acts at time 0.
  initial pins_held <= '0;

  // An adc_bridge reports x while its input crosses the band between in_low and in_high, and 0-x-1
  // would count as two clock edges. Each input keeps its last 0 or 1 instead, like a Schmitt trigger.
  always @(pins_in)
    for (int i = 0; i < 9; i++)
      if (pins_in[i] === 1'b0 || pins_in[i] === 1'b1)
        pins_held[i] = pins_in[i];

  chopref_ctrl ctrl (
    .clk     (pins_held[0]),
    .rst_n   (pins_held[1]),
    .cmp     (pins_held[2]),
    .cal_ovr (pins_held[3]),
    .cal_in  (pins_held[8:4]),
    .word    (word),
    .hold    (hold),
    .float   (float),
    .eq      (eq),
    .inj     (inj),
    .pol     (pol),
    .cmp_en  (cmp_en),
    .ready   (ready),
    .cal_err (cal_err)
  );

  assign pins_out = {word, hold, float, eq, inj, pol, cmp_en, ready, cal_err};

endmodule
