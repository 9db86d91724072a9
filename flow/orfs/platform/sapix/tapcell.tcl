# taps only (the library has no endcap cell): sapix_tap every 25 um
tapcell -distance 25 -tapcell_master $::env(TAP_CELL_NAME)
