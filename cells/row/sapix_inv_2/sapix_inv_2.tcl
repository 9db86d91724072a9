# sapix_inv_2: Y = !A (drive 2)
# stages {nf_n w_n nf_p w_p} (w per finger, lv MOS L = 0.13 um)
row::chain sapix_inv_2 {{2 0.74 4 0.56}} A Y
