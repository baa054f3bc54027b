alap supply current after the core supply is removed while active
.include ../cells/alap_ana.spice
.include sg13g2_stdcell.spice
.include fixture.spice
.include controls.spice
.param vdd=3.3 vdd_core=1.2
.param core_off=1u

vcben cben 0 {vdd_core}
vcwake cwake 0 0
vcsp csp 0 {vdd_core}
vcst cst 0 0
vcdiv cdiv 0 0

vin probe_src 0 dc 1.15

.control
tran 1n 2.8u
let supply = -i(vdd)
meas tran supply_on avg supply from=0.8u to=0.95u
meas tran supply_off avg supply from=2.6u to=2.8u
meas tran core_after avg v(vdd_core) from=2.6u to=2.8u
let supply_before_ma = supply_on*1e3
let coreloss_ua = supply_off*1e6
print supply_before_ma coreloss_ua core_after
.endc
.end
