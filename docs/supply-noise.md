# Supply noise of the row cells (tt: mos_tt, 1.20 V, 25 C, klayout-pex netlists)

Method: one transient per cell, 250 MHz stimulus (4 ns period), 50 ps linear PWL edges, every output loaded with 10 fF. 4 periods are run (step and maximum step 2 ps); I(VDD), the current drawn from VDD, is measured over the last 2 (8-16 ns): p-p = max - min, peak dI/dt = max |deriv(I(VDD))| on I(VDD) linearized to the 2 ps grid (the ideal PWL corners make a current step, so this figure depends on the grid), mean = average, energy per cycle = VDD * integral of I(VDD) over the window / 2 (it includes charging the loads). Combinational cells: the first arc's input toggles, the other inputs held where the arc's output follows it. Flip-flops: clocked at 250 MHz, clear active for the first 0.5 ns, data set at the clock fall so that Q toggles every cycle. Latch: preset and clear pulses (1 ns) alternating, one of each per period. Cells with no inputs: no stimulus (static).

| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---:|---:|---:|---:|
| sapix_and2_1 | A 250 MHz, B=1 | 189.2 | 7.785 | 6.44 | 30.90 |
| sapix_buf_1 | A 250 MHz | 226.7 | 10.345 | 5.96 | 28.60 |
| sapix_buf_2 | A 250 MHz | 352.2 | 12.645 | 7.56 | 36.29 |
| sapix_buf_4 | A 250 MHz | 632.8 | 24.854 | 11.47 | 55.06 |
| sapix_buf_8 | A 250 MHz | 770.1 | 25.301 | 18.03 | 86.52 |
| sapix_csb_1 | CLK 250 MHz, CI=1, SH=0, SI=0, !RN 0.5 ns | 336.5 | 21.010 | 24.66 | 118.33 |
| sapix_dfrq_1 | CLK 250 MHz, D toggling, !RN 0.5 ns | 295.6 | 18.740 | 7.87 | 37.79 |
| sapix_fill_1 | static | 0 | 1.8e-17 | 8.68e-13 | 4.16e-12 |
| sapix_fill_2 | static | 0 | 2.17e-13 | -1.6e-17 | 4.43e-16 |
| sapix_fill_4 | static | 0 | 2.17e-13 | -4.11e-16 | -1.45e-15 |
| sapix_ha_1 | A 250 MHz, B=0 | 252.0 | 19.364 | 7.11 | 34.16 |
| sapix_hlatr_1 | HIT, !RN 1 ns pulses alternating, 250 MHz | 142.7 | 6.397 | 6.82 | 32.73 |
| sapix_inv_1 | A 250 MHz | 247.8 | 9.300 | 3.88 | 18.63 |
| sapix_inv_2 | A 250 MHz | 490.5 | 17.272 | 4.35 | 20.89 |
| sapix_inv_4 | A 250 MHz | 948.7 | 35.090 | 5.46 | 26.24 |
| sapix_lfsr_1 | CLK 250 MHz, A toggling, B=0, !RN 0.5 ns | 332.9 | 22.951 | 8.59 | 41.21 |
| sapix_mux2_1 | A0 250 MHz, A1=0, S=0 | 186.6 | 10.681 | 6.82 | 32.73 |
| sapix_rcb_1 | CLK 250 MHz, !RN 0.5 ns | 294.9 | 18.702 | 11.34 | 54.41 |
| sapix_scb_1 | CLK 250 MHz, CI=1, !RN 0.5 ns | 277.3 | 17.969 | 11.95 | 57.35 |
| sapix_tap | static | 0 | 2.17e-13 | -1.6e-17 | 4.43e-16 |
| sapix_tfrq_1 | CLK 250 MHz, !RN 0.5 ns | 295.0 | 18.785 | 8.94 | 42.94 |
| sapix_tiehi | static | 3e-12 | 8.83e-14 | 7.17e-06 | 3.44e-05 |
| sapix_tielo | static | 2e-11 | 4.29e-12 | 1.63e-05 | 7.85e-05 |
