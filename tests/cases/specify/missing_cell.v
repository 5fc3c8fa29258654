`timescale 1ns / 1ps
`celldefine
module zarth_buf_1 (A, X, VDD, VSS);
  input A;
  output X;
  inout VDD;
  inout VSS;

  buf (X, A);
endmodule
`endcelldefine
