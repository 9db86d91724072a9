# sapix_fill_1: filler, 1 site
row::empty sapix_fill_1 0.48 {CORE SPACER}
