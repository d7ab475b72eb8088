* FILL supply current at the corner supply
xfill VDD VSS FILL
vdd VDD 0 {vdd}
vss VSS 0 0

.control
op
let idd_na = -i(vdd) * 1e9
print idd_na
.endc
.end
