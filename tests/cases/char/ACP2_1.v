// ACP2_1 model for the specify filler's tests
`timescale 1ns / 1ps

module ACP2_1 (A, B, Y);
  input A, B;
  output reg Y;

  always @(A or B)
    if (!A) Y = 1'b0;
    else if (B) Y = 1'b1;

  specify
    (A => Y) = (0.0, 0.0);
    (B => Y) = (0.0, 0.0);
  endspecify
endmodule
