// Two clients through a mutex into a four-stage Muller pipeline
module arbiter_pipeline (
  input  req1,
  output ack1,
  input  req2,
  output ack2,
  input  rst,
  input  sink_ready,
  output sink_req,
  output sink_ack,
  output sink_id
);
  wire grant1, grant2;
  wire take1, take2;
  wire in_req;
  wire stage1, stage2, stage3, stage4;
  wire stage2_n, stage3_n, stage4_n, sink_ack_n;
  wire rst_n;
  wire id1, id2, id3, id4;

  // Arbitration
  MUTEX2_1 u_mutex (.R1(req1), .R2(req2), .G1(grant1), .G2(grant2));

  // A grant enters the pipeline only once the other client's acknowledge has returned to zero
  sg13g2_nor2b_1 u_take1 (.A(ack2), .B_N(grant1), .Y(take1));
  sg13g2_nor2b_1 u_take2 (.A(ack1), .B_N(grant2), .Y(take2));
  sg13g2_or2_1 u_merge (.A(take1), .B(take2), .X(in_req));

  // Client acknowledges
  C2_1 u_ack1 (.A(take1), .B(stage1), .Y(ack1));
  C2_1 u_ack2 (.A(take2), .B(stage1), .Y(ack2));

  // Pipeline stages
  C2R_1 u_stage1 (.A(in_req), .B(stage2_n), .R(rst), .Y(stage1));
  C2R_1 u_stage2 (.A(stage1), .B(stage3_n), .R(rst), .Y(stage2));
  C2R_1 u_stage3 (.A(stage2), .B(stage4_n), .R(rst), .Y(stage3));
  C2R_1 u_stage4 (.A(stage3), .B(sink_ack_n), .R(rst), .Y(stage4));

  sg13g2_inv_1 u_stage2_n (.A(stage2), .Y(stage2_n));
  sg13g2_inv_1 u_stage3_n (.A(stage3), .Y(stage3_n));
  sg13g2_inv_1 u_stage4_n (.A(stage4), .Y(stage4_n));
  sg13g2_inv_1 u_sink_ack_n (.A(sink_ack), .Y(sink_ack_n));

  // Sink
  ACP2_1 u_sink (.A(stage4), .B(sink_ready), .Y(sink_ack));
  assign sink_req = stage4;

  // Client number of each token, latched while its stage is high
  sg13g2_inv_1 u_rst_n (.A(rst), .Y(rst_n));
  sg13g2_dllrq_1 u_id1 (.D(take2), .GATE_N(stage1), .RESET_B(rst_n), .Q(id1));
  sg13g2_dllrq_1 u_id2 (.D(id1), .GATE_N(stage2), .RESET_B(rst_n), .Q(id2));
  sg13g2_dllrq_1 u_id3 (.D(id2), .GATE_N(stage3), .RESET_B(rst_n), .Q(id3));
  sg13g2_dllrq_1 u_id4 (.D(id3), .GATE_N(stage4), .RESET_B(rst_n), .Q(id4));
  assign sink_id = id4;
endmodule
