# sapix_fill_4: filler, 4 sites
row::empty sapix_fill_4 1.92 {CORE SPACER}
