// SAPIX place-and-route test block (flow/pnr): buffered/inverted signal chains with
// different fanouts, constant outputs (tie cells via hilomap), onto the SAPIX row library only.
module pnr_block (
  input  wire        clk_in,     // "clock-like" input with a large fanout
  input  wire [7:0]  a,
  input  wire [3:0]  b,
  input  wire        en,
  output wire [7:0]  ya,         // ~a          (inverters, fanout 1)
  output wire [15:0] yf,         // ~en x16     (one inverter, fanout 16 -> sized up)
  output wire [3:0]  yb,         // b through explicit buffer chains
  output wire [3:0]  yc,         // b through explicit inverter chains
  output wire [7:0]  yk,         // constants
  output wire [7:0]  yt,         // clk_in tree
  output wire [3:0]  yg,         // a & b       (abc: and2)
  output wire [3:0]  ym,         // en ? b : a  (abc: mux2)
  output wire [3:0]  ys,         // half-adder sums of a[3:0], b
  output wire [3:0]  yh          // half-adder carries
);
  assign yg = a[3:0] & b;
  assign ym = en ? b : a[7:4];
  genvar j;
  generate for (j = 0; j < 4; j = j + 1) begin : hadd
    sapix_ha_1 uh (.A(a[j]), .B(b[j]), .SUM(ys[j]), .COUT(yh[j]));
  end endgenerate
  // behavioural part: abc maps these to sapix_inv_*
  assign ya = ~a;
  assign yf = {16{~en}};
  // constants: hilomap -> sapix_tiehi / sapix_tielo
  assign yk = 8'b1010_0110;

  // explicit chains (abc removes buffers, so buf_1/2/4 and the larger inverters are instantiated)
  wire [3:0] s1, s2, s3, s4, s5;
  genvar i;
  generate for (i = 0; i < 4; i = i + 1) begin : ch
    sapix_buf_1 ub1 (.A(b[i]),  .X(s1[i]));
    sapix_buf_2 ub2 (.A(s1[i]), .X(s2[i]));
    sapix_buf_4 ub4 (.A(s2[i]), .X(yb[i]));
    sapix_inv_1 ui1 (.A(b[i]),  .Y(s3[i]));
    sapix_inv_2 ui2 (.A(s3[i]), .Y(s4[i]));
    sapix_inv_4 ui4 (.A(s4[i]), .Y(s5[i]));
    sapix_inv_4 ui5 (.A(s5[i]), .Y(yc[i]));
  end endgenerate

  // a small buffer tree on clk_in: one buf_4 driving two buf_2, each driving two buf_1 ... x2
  wire t0; wire [1:0] t1; wire [3:0] t2;
  sapix_buf_4 ut0 (.A(clk_in), .X(t0));
  sapix_buf_2 ut1a (.A(t0), .X(t1[0]));
  sapix_buf_2 ut1b (.A(t0), .X(t1[1]));
  generate for (i = 0; i < 4; i = i + 1) begin : tr
    sapix_buf_1 ut2 (.A(t1[i/2]), .X(t2[i]));
    sapix_inv_1 uo0 (.A(t2[i]), .Y(yt[2*i]));
    sapix_inv_2 uo1 (.A(t2[i]), .Y(yt[2*i+1]));
  end endgenerate
endmodule
