# sapix_tielo: L_LO = 0 (NMOS held on by a diode-connected PMOS)
row::tie sapix_tielo lo
