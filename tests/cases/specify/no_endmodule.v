`timescale 1ns / 1ps
`celldefine
module zarth_inv_1 (A, Y, VDD, VSS);
  input A;
  output Y;
  inout VDD;
  inout VSS;

  not (Y, A);
`endcelldefine
