// A small netlist of row cells for the SDF test (flow/vtiming.tcl): OpenSTA writes its SDF
// from the typical Liberty, Icarus annotates it onto lib/verilog/sapix.v.
module sdf_block (CLK, RN, D, S, A, Q, Y, H);
  input CLK, RN, D, S, A;
  output Q, Y, H;
  wire n1, n2, q0;
  sapix_inv_1 u1 (.Y(n1), .A(D));
  sapix_mux2_1 u2 (.X(n2), .A0(n1), .A1(A), .S(S));
  sapix_dfrq_1 u3 (.Q(q0), .CLK(CLK), .D(n2), .RN(RN));
  sapix_buf_2 u4 (.X(Q), .A(q0));
  sapix_hlatr_1 u5 (.Q(H), .HIT(A), .RN(RN));
  sapix_and2_1 u6 (.X(Y), .A(q0), .B(H));
endmodule
