alap dc transfer and gain error
.include ../cells/alap_ana.spice
.include sg13g2_stdcell.spice
.include fixture.spice
.include controls.spice
.param vdd=3.3 vdd_core=1.2

vcben cben 0 {vdd_core}
vcwake cwake 0 0
vcsp csp 0 {vdd_core}
vcst cst 0 0
vcdiv cdiv 0 0

vin probe_src 0 dc 1.15

.control
dc vin 0.95 1.35 0.05
let ideal = 2*v(probe_src) - 0.75
let miss = abs(v(out) - ideal)/ideal
meas dc out_lo find v(out) at=1.0
meas dc out_mid find v(out) at=1.15
meas dc out_hi find v(out) at=1.3
meas dc miss_lo find miss at=1.0
meas dc miss_mid find miss at=1.15
meas dc miss_hi find miss at=1.3
let slope = (out_hi - out_lo)/0.3
let gain_error_pct = abs(slope/2 - 1)*100
let transfer_error_pct = max(max(miss_lo, miss_mid), miss_hi)*100
print gain_error_pct transfer_error_pct
.endc
.end
