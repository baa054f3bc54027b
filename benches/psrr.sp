alap supply rejection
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
* the supply source of the fixture carries the ripple
.control
save out
alter @vdd[acmag]=1
ac dec 20 1e5 1e9
meas ac pad_db find vdb(out) at=1e6
meas ac pad_10mhz_db find vdb(out) at=1e7
meas ac pad_100mhz_db find vdb(out) at=1e8
let psrr_db = -pad_db
let psrr_10mhz_db = -pad_10mhz_db
let psrr_100mhz_db = -pad_100mhz_db
print psrr_db psrr_10mhz_db psrr_100mhz_db
wrdata psrr_out.txt vdb(out)
.endc
.end
