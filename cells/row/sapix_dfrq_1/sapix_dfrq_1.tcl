# sapix_dfrq_1: D flip-flop, rising edge, asynchronous active-low reset (drive 1), drawn dense
# (tcl/rowseq.tcl): a transmission-gate master-slave flip-flop with the reset in the feedback.
#   cn = !CLK                                  (I0, the one clock inverter)
#   master, open while CLK = 0: D -> m         (T1: NMOS gate cn, PMOS gate CLK)
#     mb = NAND(m, RN)                         (G1)
#     m  = !mb while CLK = 1                   (F1, clocked inverter)
#   slave, open while CLK = 1: mb -> s         (T2: NMOS gate CLK, PMOS gate cn)
#     sb = !s                                  (G2)
#     s  = NAND(sb, RN) while CLK = 0          (FB: clocked NAND; its RN PMOS is not clocked)
#   Q = !s                                     (Q inverter)
# RN = 0 forces mb = 1 and s = 1, so Q = 0 whatever CLK does; Q stays 0 after RN rises until
# the next rising CLK edge. CLK -> Q is CLK (T2's NMOS) or cn (T2's PMOS) -> s -> Q.
# Diffusion chains (columns | gates |), NMOS / PMOS:
#   I0  VSS |CLK| cn            VDD |CLK| cn
#   T1  D |cn| m                D |CLK| m
#   F1G1 m |CLK| x2 |mb| VSS |m| x1 |RN| mb      m |cn| x3 |mb| VDD |m| mb |RN| VDD
#   T2  mb |CLK| s  (0.74)      mb |cn| s
#   FB  VSS |RN| x5 |cn| x4 |sb| s               VDD |RN| s |CLK| x6 |sb| VDD
#   G2Q sb |s| VSS |s| Q (0.78) sb |s| VDD |s| Q (0.84)
# Built by rs::dff (tcl/rowseq.tcl), shared with sapix_tfrq_1 and sapix_rcb_1.
# Wiring: Metal1 and poly, except CLK and RN. Common gates (CLK of I0, mb, m, RN, sb, s) are
# Metal1 verticals between the NMOS and PMOS gate pads; m reaches G1's gate on a poly track
# under the NMOS (through G1's NMOS gate finger); mb and s are joined across T2's PMOS on a
# poly track above the PMOS; s reaches G2 and the Q inverter on the poly track under the
# NMOS; cn runs on a poly track across the middle band. CLK runs on two Metal2 tracks
# (y 2.00 for the NMOS pads, 3.00 for the PMOS pads) and RN on one (y 2.50), joined to their
# Metal1 pins by Via1.
sx::begin sapix_dfrq_1
rs::dff d
