`timescale 1ns / 1ps
`celldefine
module zarth_inv_1 (A, VDD, VSS);
  input A;
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
