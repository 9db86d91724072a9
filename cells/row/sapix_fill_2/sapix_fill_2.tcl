# sapix_fill_2: filler, 2 sites
row::empty sapix_fill_2 0.96 {CORE SPACER}
