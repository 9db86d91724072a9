// SAPIX demonstrator, placed-and-routed top (issue 7): the 8-pixel counter column
// (rtl/column.v) with the released link blocks as hard macros (LEF lib/lef/<b>.lef):
//   lsup     the level up-shifter: A = the column's retimed SOUT through one sapix_buf_8
//            (1.2 V levels), Y = the same stream at VDDA (2.5 V) levels into UOD1's IP
//   uod1     the serial output driver: IP from lsup's Y (IP drives UOD1's hv predriver
//            inverter and its edge capacitor Mcx, about 0.5 pF), OUT to the line
//   vref     Vref generator (VT, VREF, VSS)
//   loadctl  load-control pair (VT, VDD = VDDA, V1, V2; for the UIB, which is not released)
// Supplies: VDD/VSS (core, 1.2 V) of the row cells come from the power grid; the link
// blocks take VSS (same ground), VDDA (their 2.5 V VDD pin; lsup's VDDA pin) and VT (line
// supply), and lsup also the core VDD, drawn as special wires by demo/column/pnr/design.tcl. SOUT stays a port (digital monitor).
`timescale 1ns/1ps
module sapix_column_top (
  input  wire       CLK,
  input  wire       RN,
  input  wire       EN,
  input  wire       SH,
  input  wire [7:0] HIT,
  output wire       SOUT,
  output wire       OUT,
  output wire       VREF,
  output wire       V1,
  output wire       V2,
  inout  wire       VT,
  inout  wire       VDDA
);
  wire a_ls, ip;
  sapix_column u_col (.CLK(CLK), .RN(RN), .EN(EN), .SH(SH), .HIT(HIT), .SOUT(SOUT));
  (* keep *) sapix_buf_8 u_ipbuf (.A(SOUT), .X(a_ls));
  (* keep *) lsup    u_lsup    (.A(a_ls), .Y(ip), .VDDA(VDDA));
  (* keep *) uod1    u_uod1    (.IP(ip), .OUT(OUT), .VT(VT), .VDD(VDDA));
  (* keep *) vref    u_vref    (.VT(VT), .VREF(VREF));
  (* keep *) loadctl u_loadctl (.VT(VT), .VDD(VDDA), .V1(V1), .V2(V2));
endmodule
