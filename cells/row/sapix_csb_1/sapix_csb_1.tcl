# sapix_csb_1: count/shift bit, rising edge, asynchronous active-low reset (drive 1), drawn
# dense as one cell (tcl/rowseq.tcl): the flip-flop of sapix_dfrq_1 (rs::dff), the
# transmission-gate XOR T = Q ^ CI right of the Q pin (rs::xor2), the carry-out
# CO = Q & CI = NOR(!Q, !CI) (rs::nor2co) and the transmission-gate multiplexer
# D = SH ? SI : T (rs::mux2sh) whose output goes back to the master's input.
# SH = 1 shifts SI in; SH = 0 counts (Q toggles when CI is high). RN = 0 clears Q (and so CO)
# whatever CLK does.
sx::begin sapix_csb_1
rs::dff csb
