# sapix_tfrq_1: toggle flip-flop, rising edge, asynchronous active-low reset (drive 1), drawn
# dense: the transmission-gate master-slave flip-flop of sapix_dfrq_1 (rs::dff, tcl/rowseq.tcl)
# with its master's input taken from the slave node s = !Q instead of a D pin:
#   cn = !CLK; master (CLK = 0): s -> m; mb = NAND(m, RN); m = !mb while CLK = 1;
#   slave (CLK = 1): mb -> s; sb = !s; s = NAND(sb, RN) while CLK = 0; Q = !s.
# Q toggles on every rising CLK edge; RN = 0 clears Q whatever CLK does, and Q stays 0 after RN
# rises until the next rising CLK edge. s reaches the master's input on one Metal2 track along
# the PMOS contact row (besides the CLK and RN tracks of the family).
sx::begin sapix_tfrq_1
rs::dff t
