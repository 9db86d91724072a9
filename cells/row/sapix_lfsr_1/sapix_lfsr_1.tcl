# sapix_lfsr_1: LFSR bit, rising edge, asynchronous active-low reset (drive 1), drawn dense as
# one cell: the transmission-gate XOR D = A ^ B (rs::xor2, tcl/rowseq.tcl) feeding the
# master of the flip-flop of sapix_dfrq_1 (rs::dff):
#   An = !A, Bn = !B;  D = B while A = 0, Bn while A = 1  (two transmission gates)
#   cn = !CLK; master (CLK = 0): D -> m; mb = NAND(m, RN); m = !mb while CLK = 1;
#   slave (CLK = 1): mb -> s; sb = !s; s = NAND(sb, RN) while CLK = 0; Q = !s.
# RN = 0 clears Q whatever CLK does.
sx::begin sapix_lfsr_1
rs::dff lfsr
