# tracks on the SAPIX pin grid: 0.48 um with x offset 0.24 (pins at 0.24 + k 0.48), 0.42 um
# vertical pitch (12 tracks a 5.04 um row); TopMetal as in the kit's tech LEF
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $l -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 2.28 -y_offset 1.64 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.00 -x_pitch 4.00 -y_offset 2.00 -y_pitch 4.00
