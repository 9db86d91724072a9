# sapix_inv_1: Y = !A (drive 1)
# stages {nf_n w_n nf_p w_p} (w per finger, lv MOS L = 0.13 um)
row::chain sapix_inv_1 {{1 0.74 2 0.56}} A Y
