# sapix_buf_2: X = A (drive 2)
# stages {nf w_n w_p} (fingers, w per finger of the NMOS and of the PMOS; lv MOS L = 0.13 um)
row::ichain sapix_buf_2 {{1 0.74 0.96} {2 0.74 0.96}} A X
