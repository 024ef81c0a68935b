// Two C2R_1 stages in a handshake loop, written as ORFS writes a final netlist
module loop_netlist (req,
    done,
    rst);
 input req;
 output done;
 input rst;

 wire stage1;
 wire stage2;
 wire stage2_n;
 wire net1;

 sg13g2_buf_1 input1 (.A(req),
    .X(net1));
 C2R_1 u_stage1 (.A(net1),
    .B(stage2_n),
    .R(rst),
    .Y(stage1));
 C2R_1 u_stage2 (.A(stage1),
    .B(done),
    .R(rst),
    .Y(stage2));
 sg13g2_inv_1 u_stage2_n (.A(stage2),
    .Y(stage2_n));
 sg13g2_inv_1 u_done (.A(stage2),
    .Y(done));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
