// C2R_1: two-input Muller C-element with reset (kocgen). Hand-written behavioural model.
// While R is 0, Y rises when A and B are both 1, falls when both are 0, and holds otherwise.
// R at 1 forces Y to 0.
// The specify delays are written by `make specify` (char/specify.py) from the typical Liberty,
// each the table value at input slew 0.0966 ns and load 0.0234 pF, the slowest over its states.
`timescale 1ns / 1ps

`celldefine
module C2R_1 (A, B, R, Y);
  input A, B, R;
  output Y;

  C2R_1_state u_state (Y, A, B, R);

  specify
    (A => Y) = (0.2245, 0.2280);
    (B => Y) = (0.2164, 0.2172);
    (R => Y) = (0.2483, 0.1910);
  endspecify
endmodule
`endcelldefine

primitive C2R_1_state (Y, A, B, R);
  output Y;
  reg Y;
  input A, B, R;
  table
  //  A  B  R : Y : Y+
      ?  ?  1 : ? : 0 ;
      0  0  0 : ? : 0 ;
      1  1  0 : ? : 1 ;
      0  1  0 : ? : - ;
      1  0  0 : ? : - ;
      0  x  0 : 0 : 0 ;
      x  0  0 : 0 : 0 ;
      1  x  0 : 1 : 1 ;
      x  1  0 : 1 : 1 ;
      0  ?  x : 0 : 0 ;
      ?  0  x : 0 : 0 ;
  endtable
endprimitive
