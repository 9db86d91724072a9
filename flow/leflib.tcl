#!/usr/bin/env tclsh
# Write the row library LEF: header, the 0.48 x 5.04 SITE, and every row cell's MACRO
# (from the per-cell LEF that flow/magic.tcl wrote).
#   usage: tclsh flow/leflib.tcl OUT.lef CELL.lef ...
set argv [lassign $argv out]
set fh [open $out w]
puts $fh "# SAPIX row library for IHP SG13G2: 5.04 um (12 x 0.42 um tracks), 0.48 um site"
puts $fh "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n"
puts $fh "SITE sapix_site\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE 0.480 BY 5.040 ;\nEND sapix_site\n"
foreach f $argv {
    set lf [open $f]; set t [read $lf]; close $lf
    if {![regexp {(MACRO\s+\S+.*?END\s+\S+)\s*\nEND LIBRARY} $t -> m]} { error "no MACRO in $f" }
    puts $fh "$m\n"
}
puts $fh "END LIBRARY"
close $fh
puts "lef library $out ([llength $argv] macros)"
