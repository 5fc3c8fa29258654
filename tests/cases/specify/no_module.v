`timescale 1ns / 1ps
`celldefine
  not (Y, A);
endmodule
`endcelldefine
