`timescale 1ns / 1ps
`celldefine
module zarth_tap (VDD, VSS);
  inout VDD;
  inout VSS;
endmodule
`endcelldefine
