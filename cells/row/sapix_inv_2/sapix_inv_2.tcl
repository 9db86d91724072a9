# sapix_inv_2: Y = !A (drive 2)
# stages {nf w_n w_p} (fingers, w per finger of the NMOS and of the PMOS; lv MOS L = 0.13 um)
row::ichain sapix_inv_2 {{2 0.74 0.96}} A Y
