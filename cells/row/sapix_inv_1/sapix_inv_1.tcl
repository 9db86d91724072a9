# sapix_inv_1: Y = !A (drive 1)
# stages {nf w_n w_p} (fingers, w per finger of the NMOS and of the PMOS; lv MOS L = 0.13 um)
row::ichain sapix_inv_1 {{1 0.74 0.96}} A Y
