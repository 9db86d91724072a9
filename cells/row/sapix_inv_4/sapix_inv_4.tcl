# sapix_inv_4: Y = !A (drive 4)
# stages {nf_n w_n nf_p w_p} (w per finger, lv MOS L = 0.13 um)
row::chain sapix_inv_4 {{4 0.74 8 0.56}} A Y
