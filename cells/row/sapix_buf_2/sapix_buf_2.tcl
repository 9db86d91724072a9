# sapix_buf_2: X = A (drive 2)
# stages {nf_n w_n nf_p w_p} (w per finger, lv MOS L = 0.13 um)
row::chain sapix_buf_2 {{1 0.74 2 0.56} {2 0.74 4 0.56}} A X
