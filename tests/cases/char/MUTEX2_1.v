// MUTEX2_1 model for the specify filler's tests
`timescale 1ns / 1ps

module MUTEX2_1 (R1, R2, G1, G2);
  input R1, R2;
  output G1, G2;

  assign G1 = R1 & ~G2;
  assign G2 = R2 & ~G1;

  specify
    (R1 => G1) = (0.0, 0.0);
    (R2 => G2) = (0.0, 0.0);
    (R1 => G2) = (0.0, 0.0);
    (R2 => G1) = (0.0, 0.0);
  endspecify
endmodule
