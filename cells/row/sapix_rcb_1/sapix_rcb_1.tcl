# sapix_rcb_1: ripple-counter bit, rising edge, asynchronous active-low reset (drive 1), drawn
# dense: the toggle flip-flop of sapix_tfrq_1 (rs::dff, tcl/rowseq.tcl) plus an inverter
# CON = !Q right of the Q pin, its gate on Q. Q toggles on every rising CLK edge; CON rises when
# Q falls, so CON drives the CLK of the next bit and a chain of bits counts up in binary.
# RN = 0 clears Q (CON = 1).
sx::begin sapix_rcb_1
rs::dff rcb
