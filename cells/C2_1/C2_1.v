// C2_1: two-input Muller C-element (kocgen). Hand-written behavioural model.
// Y rises when A and B are both 1, falls when both are 0, and holds otherwise.
// The specify delays are written by `make specify` (char/specify.py) from the typical Liberty,
// each the table value at input slew 0.0966 ns and load 0.0234 pF, the slowest over its states.
`timescale 1ns / 1ps

`celldefine
module C2_1 (A, B, Y);
  input A, B;
  output Y;

  C2_1_state u_state (Y, A, B);

  specify
    (A => Y) = (0.1810, 0.2076);
    (B => Y) = (0.1734, 0.1987);
  endspecify
endmodule
`endcelldefine

primitive C2_1_state (Y, A, B);
  output Y;
  reg Y;
  input A, B;
  table
  //  A  B : Y : Y+
      0  0 : ? : 0 ;
      1  1 : ? : 1 ;
      0  1 : ? : - ;
      1  0 : ? : - ;
      0  x : 0 : 0 ;
      x  0 : 0 : 0 ;
      1  x : 1 : 1 ;
      x  1 : 1 : 1 ;
  endtable
endprimitive
