alap step response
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

* 1.0 to 1.3 V and back, 0.5 ns edges, 60 ns apart
vin probe_src 0 pwl(0 1.0 10n 1.0 10.5n 1.3 70n 1.3 70.5n 1.0)

.control
tran 20p 130n
wrdata step_in.txt v(probe_src)
wrdata step_out.txt v(out)
.endc
.end
