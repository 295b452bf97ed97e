`timescale 1ns / 1ns
module logic (input wire a, output wire y);
  assign y = !a;
endmodule
