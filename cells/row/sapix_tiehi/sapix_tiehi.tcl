# sapix_tiehi: L_HI = 1 (PMOS held on by a diode-connected NMOS)
row::tie sapix_tiehi hi
