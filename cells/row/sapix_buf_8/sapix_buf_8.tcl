# sapix_buf_8: X = A (drive 8), clock buffer
# Two inverter stages: a 2-finger first stage drives an 8-finger output stage
# stages {nf w_n w_p} (fingers, w per finger of the NMOS and of the PMOS; lv MOS L = 0.13 um), widths as sapix_buf_4
row::ichain sapix_buf_8 {{2 0.74 0.96} {8 0.74 0.96}} A X
