# sapix_buf_4: X = A (drive 4)
# stages {nf_n w_n nf_p w_p} (w per finger, lv MOS L = 0.13 um)
row::chain sapix_buf_4 {{2 0.74 4 0.56} {4 0.74 8 0.56}} A X
