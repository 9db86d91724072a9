# sapix_buf_4: X = A (drive 4)
# stages {nf w_n w_p} (fingers, w per finger of the NMOS and of the PMOS; lv MOS L = 0.13 um)
row::ichain sapix_buf_4 {{2 0.74 0.96} {4 0.74 0.96}} A X
