alap closed-loop frequency response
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
ac dec 50 1e5 3e9
meas ac gain_db find vdb(out) at=1e5
meas ac peak_db max vdb(out)
let limit = gain_db - 3
meas ac bw when vdb(out)=limit fall=1
* the first fall 0.1 dB below the 100 kHz gain; a rise above it before that is not looked at here (peaking_db shows it)
let flat_limit = gain_db - 0.1
meas ac bw_flat when vdb(out)=flat_limit fall=1
let bw_mhz = bw/1e6
let bw_flat_mhz = bw_flat/1e6
let peaking_db = peak_db - gain_db
print bw_mhz bw_flat_mhz peaking_db
wrdata ac_out.txt vdb(out)
.endc
.end
