.include alap_ana.spice
.include ../build/logic/alap_ctrl.spice

.subckt alap PROBE VREF IBIAS OUT VDD VDD_CORE VSS CLK RST_N EN TEST READY
xctrl CLK RST_N EN TEST bias_en_c wake_c sel_probe_c sel_tap_c div_en_c READY VDD_CORE VSS alap_ctrl
xana PROBE VREF IBIAS OUT VDD VDD_CORE VSS bias_en_c wake_c sel_probe_c sel_tap_c div_en_c alap_ana

* control wires to the shifters
XCW1 bias_en_c VSS cparasitic c=10f
XCW2 wake_c VSS cparasitic c=10f
XCW3 sel_probe_c VSS cparasitic c=10f
XCW4 sel_tap_c VSS cparasitic c=10f
XCW5 div_en_c VSS cparasitic c=10f
.ends alap
