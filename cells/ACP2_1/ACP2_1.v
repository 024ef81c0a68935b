// ACP2_1: asymmetric C-element, A common and B plus (kocgen). Hand-written behavioural model.
// Y rises when A and B are both 1 and falls when A is 0, whatever B is: Y+ = A.(B + Y).
// The specify delays are written by `make specify` (char/specify.py) from the typical Liberty,
// each the table value at input slew 0.0966 ns and load 0.0234 pF, the slowest over its states.
`timescale 1ns / 1ps

`celldefine
module ACP2_1 (A, B, Y);
  input A, B;
  output Y;

  ACP2_1_state u_state (Y, A, B);

  specify
    (A => Y) = (0.1785, 0.1602);
    (B => Y) = (0.1750, 0.1750);
  endspecify
endmodule
`endcelldefine

primitive ACP2_1_state (Y, A, B);
  output Y;
  reg Y;
  input A, B;
  table
  //  A  B : Y : Y+
      0  ? : ? : 0 ;
      1  1 : ? : 1 ;
      1  0 : ? : - ;
      x  0 : 0 : 0 ;
      1  x : 1 : 1 ;
  endtable
endprimitive
