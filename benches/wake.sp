alap wake-up from power-down and entry into test mode, with the controller
.include ../cells/alap.spice
.include sg13g2_stdcell.spice
.include fixture.spice
.param vdd=3.3 vdd_core=1.2
* power up from zero, so the run needs no operating point in power-down
.param supply_from=0 supply_rise=20n

* 50 MHz clock, rising edges at 10 ns + k 20 ns
vclk clk_src 0 pulse(0 {vdd_core} 9.9n 0.2n 0.2n 9.8n 20n)
vrst rst_src 0 pwl(0 0 40n 0 40.2n {vdd_core})
* en rises just after a clock edge, the worst phase for the synchroniser
ven en_src 0 pwl(0 0 110.3n 0 110.5n {vdd_core})
vtest test_src 0 pwl(0 0 620n 0 620.2n {vdd_core})
xbclk clk clk_src vdd_core 0 sg13g2_buf_2
xbrst rst_n rst_src vdd_core 0 sg13g2_buf_2
xben en en_src vdd_core 0 sg13g2_buf_2
xbtest test test_src vdd_core 0 sg13g2_buf_2
cready ready 0 10f

vin probe_src 0 dc 1.3
xdut probe vref ibias out vdd vdd_core 0 clk rst_n en test ready alap

.save v(out) v(vdd) v(en) v(test) v(xdut.xana.xmac.wake)
.control
tran 0.2n 1000n
meas tran out_final avg v(out) from=560n to=600n
meas tran out_tap avg v(out) from=960n to=1000n
meas tran supply_tap avg v(vdd) from=960n to=1000n
let settled_error_pct = abs(out_final - (2*1.3 - 0.75))/(2*1.3 - 0.75)*100
let predicted = 2*0.35*supply_tap - 0.75
let tap_error_pct = abs(out_tap - predicted)/predicted*100
print settled_error_pct tap_error_pct
wrdata wake_out.txt v(out) v(en) v(test) v(xdut.xana.xmac.wake)
.endc
.end
