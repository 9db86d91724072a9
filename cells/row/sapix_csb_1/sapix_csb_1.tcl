# sapix_csb_1: count/shift bit, rising edge, asynchronous active-low reset (drive 1).
# The six-NAND D flip-flop of sapix_dfrq_1 with D = SH ? SI : (Q ^ CI), plus the carry-out
# CO = Q & CI. SH = 1 shifts SI in; SH = 0 counts (toggles when CI is high):
#   A  = NAND(B, D4)          B  = NAND(A, RN, CLK)     C = NAND(CLK, D4, B)
#   D4 = NAND(C, RN, D)       QN = NAND(C, RN, Q)       Q = NAND(QN, B)
#   XN = NAND(Q, CI)          XP = NAND(Q, XN)          XQ = NAND(CI, XN)
#   T  = NAND(XP, XQ) = Q ^ CI                          CO = !XN = Q & CI
#   SB = !SH                  MB = NAND(SB, T)          MA = NAND(SH, SI)
#   D  = NAND(MB, MA) = SH ? SI : T
# RN = 0 clears Q (and so CO) whatever CLK does.
# Gate order and input order chosen for four middle-band Metal2 tracks (rg::cell).
sx::begin sapix_csb_1
set r [rg::cell {
    {G2 n3 {RN CLK A} B 1}
    {G1 n2 {D4 B} A 1}
    {G3 n3 {CLK D4 B} C}
    {G4 n3 {RN C D} D4 1}
    {G6 n3 {RN C Q} QN}
    {G5 n2 {QN B} Q}
    {G15 n2 {MB MA} D 1}
    {G14 n2 {SI SH} MA 1}
    {G12 inv {SH} SB}
    {G13 n2 {SB T} MB 1}
    {G10 n2 {XQ XP} T 1}
    {G8 n2 {Q XN} XP 1}
    {G9 n2 {XN CI} XQ 1}
    {G7 n2 {CI Q} XN}
    {G11 inv {XN} CO}
} {CLK RN CI SH SI}]
rg::finish [rg::cellpins $r {CLK RN CI SH SI} {Q CO}]
