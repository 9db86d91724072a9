# sapix_scb_1: synchronous counter bit, rising edge, asynchronous active-low reset (drive 1),
# drawn dense as one cell (tcl/rowseq.tcl): the flip-flop of sapix_dfrq_1 (rs::dff) with its
# master's input D = Q ^ CI from the transmission-gate XOR right of the Q pin (rs::xor2, Q on
# its first input), and the carry-out CO = Q & CI = NOR(!Q, !CI) right of the XOR (rs::nor2co).
#   cn = !CLK; master (CLK = 0): D -> m; mb = NAND(m, RN); m = !mb while CLK = 1;
#   slave (CLK = 1): mb -> s; sb = !s; s = NAND(sb, RN) while CLK = 0; Q = !s.
#   Qn = !Q, CIn = !CI; D = CI while Q = 0, CIn while Q = 1; CO = NOR(Qn, CIn).
# RN = 0 clears Q (and so CO) whatever CLK does.
sx::begin sapix_scb_1
rs::dff scb
