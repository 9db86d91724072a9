# wire RC for estimates before extraction: per-layer values of the kit's technology LEF
# (RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST) at the layers' default widths; signal nets on
# Metal3, clock nets on Metal4 (the sign-off uses OpenRCX with the kit's rules: RCX_RULES)
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
