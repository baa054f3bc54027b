alap input-referred noise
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

vin probe_src 0 dc 1.15 ac 1

.control
noise v(out) vin lin 1 10meg 10meg
setplot noise1
let input_nv = inoise_spectrum*1e9
print input_nv
.endc
.end
