# Yosys synthesis onto the SAPIX row Liberty (run by yosys -c synth.tcl)
# env: DESIGN, RTL, LIB, OUT
yosys -import
set design $::env(DESIGN)
set lib $::env(LIB)
read_liberty -lib $lib
read_verilog $::env(RTL)
hierarchy -check -top $design
synth -top $design -flatten
dfflibmap -liberty $lib
abc -liberty $lib
setundef -zero
hilomap -hicell sapix_tiehi L_HI -locell sapix_tielo L_LO
splitnets -ports
opt_clean -purge
# output ports driven by another port's net: buffer them so the netlist has no assigns
insbuf -buf sapix_buf_1 A X
opt_clean -purge
check -assert
tee -o $::env(OUT).stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
