alap active and power-down supply current
.include ../cells/alap_ana.spice
.include sg13g2_stdcell.spice
.include fixture.spice
.include controls.spice
.param vdd=3.3 vdd_core=1.2

vcwake cwake 0 0
vcst cst 0 0
vcdiv cdiv 0 0

vin probe_src 0 dc 1.15
* bias_en and the probe select fall at 1.5 us, power-down is read from 2.6 us
vcben cben 0 pwl(0 {vdd_core} 1.5u {vdd_core} 1.502u 0)
vcsp csp 0 pwl(0 {vdd_core} 1.5u {vdd_core} 1.502u 0)

.control
tran 1n 2.8u
let load = (v(out) - v(term))/1k
let supply = -i(vdd)
meas tran supply_on avg supply from=1.2u to=1.4u
meas tran load_on avg load from=1.2u to=1.4u
meas tran supply_off avg supply from=2.6u to=2.8u
let active_ma = (supply_on - load_on)*1e3
let pd_ua = supply_off*1e6
print active_ma pd_ua
.endc
.end
