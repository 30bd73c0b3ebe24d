# ip/CELL.spice (ngspice: the kit's devices are subcircuit calls) to the CDL form that the kit's
# KLayout LVS deck reads: MOS as M lines, MIM as C lines; comments after '$' dropped.
s/[[:space:]]*\$.*$//
s/^X([^[:space:]]+)(([[:space:]]+[^[:space:]]+){4}[[:space:]]+sg13_lv_[np]mos)/M\1\2/
s/^X([^[:space:]]+)(([[:space:]]+[^[:space:]]+){2}[[:space:]]+cap_cmim)/C\1\2/
