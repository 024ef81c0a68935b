// arbiter_pipeline testbench
// Define MUTEX as the hierarchical name of the MUTEX2_1 instance, for example dut.u_mutex.
`timescale 1ns / 1ps

module arbiter_pipeline_tb;
  localparam integer ROUNDS = 40;
  localparam integer CLOSE_ROUNDS = 22;
  localparam integer TOKENS = 2 * ROUNDS;

  reg req1 = 0, req2 = 0, rst = 1, sink_ready = 0;
  wire ack1, ack2, sink_req, sink_ack, sink_id;

  arbiter_pipeline dut (
    .req1(req1), .ack1(ack1), .req2(req2), .ack2(ack2), .rst(rst),
    .sink_ready(sink_ready), .sink_req(sink_req), .sink_ack(sink_ack), .sink_id(sink_id)
  );

  integer seed = 7;
  integer order [0:TOKENS-1];
  integer entered = 0, arrived = 0;
  integer order_errors = 0, both_grants = 0, ack_errors = 0;
  integer rises1 = 0, rises2 = 0, done1 = 0, done2 = 0;
  integer round, offset1, offset2;
  reg finished = 0;

  // Record the order in which tokens enter
  always @(posedge ack1) begin
    rises1 = rises1 + 1;
    if (entered < TOKENS) order[entered] = 1;
    entered = entered + 1;
  end
  always @(posedge ack2) begin
    rises2 = rises2 + 1;
    if (entered < TOKENS) order[entered] = 2;
    entered = entered + 1;
  end

  // Check each token at the sink against that order
  always @(posedge sink_ack) begin
    if (arrived >= entered || arrived >= TOKENS) begin
      order_errors = order_errors + 1;
      $display("error: token %0d arrived before it entered", arrived);
    end else if (sink_id !== (order[arrived] == 2)) begin
      order_errors = order_errors + 1;
      $display("error: token %0d came from client %0d, sink_id = %b at %t", arrived, order[arrived], sink_id, $time);
    end
    arrived = arrived + 1;
  end

  // Both grants high at once
  always @(`MUTEX.G1 or `MUTEX.G2)
    if (`MUTEX.G1 === 1'b1 && `MUTEX.G2 === 1'b1) begin
      both_grants = both_grants + 1;
      $display("error: both grants high at %t", $time);
    end

  // The sink holds off now and then
  always begin
    #(0.5 + ($unsigned($random(seed)) % 4000) / 1000.0) sink_ready = 1;
    #(2.0 + ($unsigned($random(seed)) % 8000) / 1000.0) sink_ready = 0;
  end

  // One four-phase handshake of a client
  task automatic handshake(input integer client);
    begin
      if (client == 1) req1 = 1; else req2 = 1;
      wait ((client == 1 ? ack1 : ack2) === 1'b1);
      #0.3;
      if (client == 1) req1 = 0; else req2 = 0;
      wait ((client == 1 ? ack1 : ack2) === 1'b0);
      if (client == 1) done1 = done1 + 1; else done2 = done2 + 1;
    end
  endtask

  // Rounds: first both orders of requests 50 to 300 ps apart, then seeded random offsets
  initial begin
    #5 rst = 0;
    #2;
    for (round = 0; round < ROUNDS; round = round + 1) begin
      if (round < CLOSE_ROUNDS) begin
        offset1 = (round % 2) ? 50 + 25 * (round / 2) : 0;
        offset2 = (round % 2) ? 0 : 50 + 25 * (round / 2);
      end else begin
        offset1 = $unsigned($random(seed)) % 3000;
        offset2 = $unsigned($random(seed)) % 3000;
      end
      fork
        begin #(offset1 / 1000.0) handshake(1); end
        begin #(offset2 / 1000.0) handshake(2); end
      join
      #1;
    end
    wait (arrived >= TOKENS || $time > 100000);
    #5 finished = 1;
  end

  // Report
  initial begin
    wait (finished === 1'b1 || $time > 100000);
    #0;
    if (rises1 != done1 || rises2 != done2) ack_errors = 1;
    $display("handshakes1 = %0d", done1);
    $display("handshakes2 = %0d", done2);
    $display("tokens_entered = %0d", entered);
    $display("tokens_arrived = %0d", arrived);
    $display("order_errors = %0d", order_errors);
    $display("both_grants = %0d", both_grants);
    $display("ack_errors = %0d", ack_errors);
    if (done1 == ROUNDS && done2 == ROUNDS && entered == TOKENS && arrived == TOKENS
        && order_errors == 0 && both_grants == 0 && ack_errors == 0)
      $display("result = pass");
    else
      $display("result = fail");
    $finish;
  end

  // Stop a deadlocked run
  initial begin
    #100000;
    $display("error: no progress by 100000 ns");
    finished = 1;
  end
endmodule
