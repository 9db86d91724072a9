# Yosys synthesis onto the SAPIX row Liberty (run by yosys -c synth.tcl)
# env: DESIGN, RTL, LIB, OUT; optional CELLS_TIEHI, CELLS_TIELO, CELLS_BUF (cell and pins:
# the same script maps onto the kit's Liberty for flow/blocks.tcl)
yosys -import
set design $::env(DESIGN)
set lib $::env(LIB)
proc cells {name default} { expr {[info exists ::env($name)] ? $::env($name) : $default} }
lassign [cells CELLS_TIEHI {sapix_tiehi L_HI}] hic hip
lassign [cells CELLS_TIELO {sapix_tielo L_LO}] loc lop
lassign [cells CELLS_BUF {sapix_buf_1 A X}] bufc bufi bufo
read_liberty -lib $lib
read_verilog $::env(RTL)
hierarchy -check -top $design
synth -top $design -flatten
dfflibmap -liberty $lib
abc -liberty $lib
setundef -zero
hilomap -hicell $hic $hip -locell $loc $lop
splitnets -ports
opt_clean -purge
# output ports driven by another port's net: buffer them so the netlist has no assigns
insbuf -buf $bufc $bufi $bufo
opt_clean -purge
check -assert
tee -o $::env(OUT).stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
