// MUTEX2_1: two-way mutual exclusion element (kocgen). Hand-written behavioural model.
// A grant rises while its request is 1 and the other grant is 0, and falls with its request.
// Requests that rise together are resolved by metastability, which this model cannot name:
// both grants would rise here, so the logic check never raises both requests in one step.
// The specify delays are written by `make specify` (char/specify.py) from the typical Liberty,
// each the table value at input slew 0.0966 ns and load 0.0234 pF, the slowest over its states.
`timescale 1ns / 1ps

`celldefine
module MUTEX2_1 (R1, R2, G1, G2);
  input R1, R2;
  output G1, G2;

  wire grant1, grant2;

  // Arbitrate on the undelayed grants, so that only the ports carry the specify delays
  MUTEX2_1_grant u_grant1 (grant1, R1, grant2);
  MUTEX2_1_grant u_grant2 (grant2, R2, grant1);
  buf (G1, grant1);
  buf (G2, grant2);

  specify
    (R1 => G1) = (0.3512, 0.1909);
    (R2 => G2) = (0.3439, 0.1824);
    (R1 => G2) = (0.4702, 0.4702);
    (R2 => G1) = (0.4652, 0.4652);
  endspecify
endmodule
`endcelldefine

primitive MUTEX2_1_grant (G, R, OTHER);
  output G;
  reg G;
  input R, OTHER;
  table
  //  R  OTHER : G : G+
      0  ?     : ? : 0 ;
      1  0     : ? : 1 ;
      1  1     : ? : - ;
      x  1     : 0 : 0 ;
      1  x     : 1 : 1 ;
  endtable
endprimitive
