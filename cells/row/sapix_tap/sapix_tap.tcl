# sapix_tap: well and substrate tap (the ptap/ntap rings tied to the rails)
row::empty sapix_tap 0.96 {CORE WELLTAP}
