alap test mode, probe pin at both ends of its range
.include ../cells/alap_ana.spice
.include sg13g2_stdcell.spice
.include fixture.spice
.include controls.spice
.param vdd=3.3 vdd_core=1.2

vcben cben 0 {vdd_core}
vcwake cwake 0 0
vcsp csp 0 0
vcst cst 0 {vdd_core}
vcdiv cdiv 0 {vdd_core}

vin probe_src 0 dc 1.0

.control
dc vin 1.0 1.3 0.3
let predicted = 2*0.35*v(vdd) - 0.75
let miss = abs(v(out) - predicted)/predicted
meas dc miss_max max miss
let test_error_pct = miss_max*100
print test_error_pct
.endc
.end
