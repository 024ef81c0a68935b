// MUTEX2_1 testbench: close requests, both orders, and both hand-overs
`timescale 1ns / 1ps

module mutex_tb;
  reg r1 = 0, r2 = 0;
  wire g1, g2;
  integer skew, both_grants = 0, grants1 = 0, grants2 = 0, lost = 0, trials = 0;

  MUTEX2_1 dut (.R1(r1), .R2(r2), .G1(g1), .G2(g2));

  // Both grants high at once
  always @(g1 or g2)
    if (g1 === 1'b1 && g2 === 1'b1) begin
      both_grants = both_grants + 1;
      $display("error: both grants high at %t", $time);
    end

  // Exactly one grant once both requests have settled, and the other after a hand-over
  task trial(input integer first, input integer apart_ps);
    begin
      trials = trials + 1;
      if (first == 1) begin
        r1 = 1; #(apart_ps / 1000.0) r2 = 1;
      end else begin
        r2 = 1; #(apart_ps / 1000.0) r1 = 1;
      end
      #3;
      if ((g1 === 1'b1) == (g2 === 1'b1)) begin
        lost = lost + 1;
        $display("error: grants %b %b after requests %0d ps apart", g1, g2, apart_ps);
      end
      if (g1 === 1'b1) grants1 = grants1 + 1;
      if (g2 === 1'b1) grants2 = grants2 + 1;

      // Hand over, then release
      if (g1 === 1'b1) r1 = 0; else r2 = 0;
      #3;
      if (!(g1 === 1'b1 ^ g2 === 1'b1)) begin
        lost = lost + 1;
        $display("error: grants %b %b after the hand-over", g1, g2);
      end
      r1 = 0; r2 = 0;
      #3;
    end
  endtask

  // Requests 50 to 330 ps apart, each order
  initial begin
    #2;
    for (skew = 50; skew <= 330; skew = skew + 40) begin
      trial(1, skew);
      trial(2, skew);
    end
    $display("trials = %0d", trials);
    $display("first_granted1 = %0d", grants1);
    $display("first_granted2 = %0d", grants2);
    $display("both_grants = %0d", both_grants);
    $display("lost = %0d", lost);
    if (both_grants == 0 && lost == 0 && grants1 == trials / 2 && grants2 == trials / 2)
      $display("result = pass");
    else
      $display("result = fail");
    $finish;
  end
endmodule
