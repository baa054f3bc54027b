.include alap_core.spice
.include alap_bias.spice
.include alap_insel.spice
.include alap_diamond.spice
.include alap_fbnet.spice
.include alap_lshift.spice

.subckt alap_ana PROBE VREF IBIAS OUT VDD VDD_CORE VSS BIAS_EN_C WAKE_C SEL_PROBE_C SEL_TAP_C DIV_EN_C

* level shifters
xls1 BIAS_EN_C bias_en bias_enb VDD VDD_CORE VSS alap_lshift
xls2 WAKE_C wake wakeb VDD VDD_CORE VSS alap_lshift
xls3 SEL_PROBE_C sel_probe sel_probeb VDD VDD_CORE VSS alap_lshift
xls4 SEL_TAP_C sel_tap sel_tapb VDD VDD_CORE VSS alap_lshift
xls5 DIV_EN_C div_en div_enb VDD VDD_CORE VSS alap_lshift

* signal path
xbias IBIAS VDD VSS bias_en bias_enb wake wakeb nbias pbias ncas pcas vrn vrp alap_bias
xinsel PROBE y VDD VSS sel_probe sel_probeb sel_tap sel_tapb div_en bias_enb alap_insel
xcore y x x z VDD VSS nbias pbias ncas pcas vrn vrp bias_en bias_enb bnz bnz bnx bnx bpz bpz bpx bpx alap_core
xdia z OUT VDD VSS nbias pbias bias_en bias_enb alap_diamond
xfb OUT x VREF VSS alap_fbnet

* wire loads between blocks
XCW1 y VSS cparasitic c=20f
XCW2 x VSS cparasitic c=20f
XCW3 z VSS cparasitic c=20f
XCW4 OUT VSS cparasitic c=30f
XCW5 nbias VSS cparasitic c=40f
XCW6 pbias VSS cparasitic c=40f
XCW7 ncas VSS cparasitic c=20f
XCW8 pcas VSS cparasitic c=20f
XCW9 vrn VSS cparasitic c=15f
XCW10 vrp VSS cparasitic c=15f
.ends alap_ana
